// Fine DAC codes for an 8.16 fine word.
`timescale 1ps/1ps

module fine_map (
  input  logic [23:0]       word,      // F = word[23:16], fraction word[15:0]
  input  logic [4:0]        ratio,     // N
  input  logic signed [3:0] step,      // tracking step of -+p trim counts
  output logic [30:0]       th,
  output logic [3:0]        m,
  output logic [4:0]        j
);

  logic [4:0] units;
  logic [2:0] k;

  assign units = word[23:19];
  assign k     = word[18:16];

  // THERMOMETER
  always_comb
    for (int index = 0; index < 31; index++)
      th[index] = index < units;

  // PWM UNIT
  logic [6:0] pwm_product;

  assign pwm_product = 7'(k * ratio);
  assign m = 4'((pwm_product + 7'd4) >> 3);

  // TRIM CELLS
  // The offset of 8 keeps the sum positive for a rounding correction of -4 and a step of -4. The sum
  // lies between 0 and 27 at every N, inside the clamp to [0, 2N], which is cut to 31 at N = 16 for the
  // port's width.
  logic [20:0]       fraction_product;
  logic signed [7:0] trim;
  logic [4:0]        limit;

  assign fraction_product = word[15:0] * ratio;
  assign limit = ratio > 5'd15 ? 5'd31 : {ratio[3:0], 1'b0};

  assign trim = 8'sd8 + $signed({3'b000, fraction_product[20:16]})
              + $signed({1'b0, pwm_product}) - $signed({1'b0, m, 3'b000}) + 8'(step);
  assign j = trim < 0                       ? 5'd0
           : trim > $signed({3'b000, limit}) ? limit
           :                                   trim[4:0];

endmodule
