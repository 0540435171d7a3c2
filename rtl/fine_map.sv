// Fine DAC codes for an 8.16 fine word and a proportional step.
`timescale 1ps/1ps

module fine_map (
  input  logic [23:0]       word,      // F = word[23:16], fraction word[15:0]
  input  logic [4:0]        ratio,     // N
  input  logic signed [5:0] step,      // proportional step in quarter counts, |step| <= 20
  output logic [30:0]       th,
  output logic [3:0]        m,
  output logic [4:0]        j,
  output logic [4:0]        u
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
  // m = round_half_up(k N / 8), and the correction N k - 8 m that the trim cells add back, by table
  logic signed [3:0] correction;

  always_comb
    case ({ratio, k})
      {5'd12, 3'd1}: {m, correction} = {4'd2, -4'sd4};
      {5'd12, 3'd2}: {m, correction} = {4'd3, 4'sd0};
      {5'd12, 3'd3}: {m, correction} = {4'd5, -4'sd4};
      {5'd12, 3'd4}: {m, correction} = {4'd6, 4'sd0};
      {5'd12, 3'd5}: {m, correction} = {4'd8, -4'sd4};
      {5'd12, 3'd6}: {m, correction} = {4'd9, 4'sd0};
      {5'd12, 3'd7}: {m, correction} = {4'd11, -4'sd4};
      {5'd14, 3'd1}: {m, correction} = {4'd2, -4'sd2};
      {5'd14, 3'd2}: {m, correction} = {4'd4, -4'sd4};
      {5'd14, 3'd3}: {m, correction} = {4'd5, 4'sd2};
      {5'd14, 3'd4}: {m, correction} = {4'd7, 4'sd0};
      {5'd14, 3'd5}: {m, correction} = {4'd9, -4'sd2};
      {5'd14, 3'd6}: {m, correction} = {4'd11, -4'sd4};
      {5'd14, 3'd7}: {m, correction} = {4'd12, 4'sd2};
      default:       {m, correction} = {{1'b0, k}, 4'sd0} << 1;
    endcase

  // PROPORTIONAL STEP
  // The quarter cell rests at N/2 and takes as much of the step as it can. The rest goes to the trim
  // cells in whole counts, at most 4 either way for |step| <= N/2 + 16.
  logic [4:0]        half, magnitude, excess;
  logic [2:0]        trim_count;
  logic signed [3:0] trim_step;

  assign half       = ratio >> 1;
  assign magnitude  = step < 0 ? 5'(-step) : 5'(step);
  assign excess     = magnitude > half ? magnitude - half : 5'd0;
  assign trim_count = 3'((excess + 5'd3) >> 2);
  assign trim_step  = step < 0 ? -$signed({1'b0, trim_count}) : $signed({1'b0, trim_count});
  assign u          = 5'($signed({2'b00, half}) + 7'(step) - 7'($signed({trim_step, 2'b00})));

  // TRIM CELLS
  // The offset of 8 keeps the sum positive for a rounding correction of -4 and a trim step of -4. The
  // sum then lies between 0 and 27 at every N, inside the clamp to [0, 2N], which is cut to 31 at N = 16
  // for the port's width.
  // floor(N fraction) from shifts and one add for each N
  logic [15:0]       fraction;
  logic [17:0]       times_three;
  logic [18:0]       times_seven;
  logic [3:0]        fraction_count;
  logic signed [7:0] trim;
  logic [4:0]        limit;

  assign fraction    = word[15:0];
  assign times_three = {1'b0, fraction, 1'b0} + {2'b00, fraction};
  assign times_seven = {fraction, 3'b000} - {3'b000, fraction};
  assign fraction_count = ratio == 5'd12 ? times_three[17:14]
                        : ratio == 5'd14 ? times_seven[18:15]
                        :                  fraction[15:12];
  assign limit = ratio > 5'd15 ? 5'd31 : {ratio[3:0], 1'b0};

  assign trim = 8'sd8 + $signed({4'b0000, fraction_count}) + 8'(correction) + 8'(trim_step);
  assign j = trim < 0                        ? 5'd0
           : trim > $signed({3'b000, limit}) ? limit
           :                                   trim[4:0];

endmodule
