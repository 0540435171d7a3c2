// Proportional-integral filter with an acquisition gear and a bang-bang tracking gear.
`timescale 1ps/1ps

module loop_filter (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               preset,      // load the integrator from preset_fine
  input  logic               tracking,
  input  logic [7:0]         preset_fine,
  input  logic signed [9:0]  theta,
  input  logic [3:0]         kp_m,        // acquisition gains in 1/256 LSB per T/32
  input  logic [3:0]         kp_e,
  input  logic [3:0]         ki_m,
  input  logic [3:0]         ki_e,
  input  logic [2:0]         p,           // tracking step in trim counts, 4 at most
  input  logic [3:0]         kit_m,       // tracking integral step in 2^-16 LSB
  input  logic [3:0]         kit_e,
  output logic [23:0]        word,        // 8.16 fine word
  output logic signed [3:0]  step,
  output logic               shift,
  output logic               settled
);

  localparam logic [23:0] WORD_MAX = '1;

  logic [23:0] integrator;                // 8.16
  logic [4:0]  count;
  logic [27:0] total;                     // sum of V while acquisition holds the window

  function automatic logic [23:0] saturate(input logic signed [41:0] value);
    if (value < 0)
      saturate = '0;
    else if (value > $signed({18'b0, WORD_MAX}))
      saturate = WORD_MAX;
    else
      saturate = value[23:0];
  endfunction

  // ACQUISITION GEAR
  logic signed [14:0] kp_product, ki_product;
  logic signed [41:0] kp_term, ki_term;
  logic [23:0]        acquire_word, acquire_next;

  assign kp_product = $signed({1'b0, kp_m}) * theta;
  assign ki_product = $signed({1'b0, ki_m}) * theta;

  assign kp_term = 42'(kp_product) <<< (kp_e + 5'd8);
  assign ki_term = 42'(ki_product) <<< (ki_e + 5'd8);
  assign acquire_word = saturate($signed({18'b0, integrator}) - kp_term);
  assign acquire_next = saturate($signed({18'b0, integrator}) - ki_term);

  // TRACKING GEAR
  // theta is never zero, so its sign bit alone gives the direction
  logic [18:0]  kit;
  logic [23:0]  track_next;
  logic [2:0]   proportional;

  assign kit = 19'(kit_m) << kit_e;
  assign proportional = p > 3'd4 ? 3'd4 : p;

  assign track_next = theta < 0 ? saturate($signed({18'b0, integrator}) + $signed({23'b0, kit}))
                                : saturate($signed({18'b0, integrator}) - $signed({23'b0, kit}));

  // WINDOWS
  logic [9:0] magnitude;
  logic       near_shift, near_lock;

  assign magnitude  = theta < 0 ? 10'(-theta) : 10'(theta);
  assign near_shift = magnitude <= 10'd1;
  assign near_lock  = magnitude <= 10'd1;
  assign shift      = !preset && !tracking && near_shift && count == 5'd15;
  assign settled    = !preset && tracking && near_lock && count == 5'd31;

  // OUTPUT WORD
  always_comb begin
    if (preset) begin
      word = {preset_fine, 16'h0000};
      step = '0;
    end else if (tracking) begin
      word = integrator;
      step = theta < 0 ? $signed({1'b0, proportional}) : -$signed({1'b0, proportional});
    end else begin
      word = acquire_word;
      step = '0;
    end
  end

  // STATE
  // At the gear shift the integrator takes the mean of the 16 values of V that held the window.
  logic [27:0] total_next;

  assign total_next = total + 28'(acquire_word);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      integrator <= '0;
      count      <= '0;
      total      <= '0;
    end else if (preset) begin
      integrator <= {preset_fine, 16'h0000};
      count      <= '0;
      total      <= '0;
    end else if (tracking) begin
      integrator <= track_next;
      count      <= near_lock ? (count == 5'd31 ? count : count + 5'd1) : 5'd0;
      total      <= '0;
    end else if (shift) begin
      integrator <= total_next[27:4];
      count      <= '0;
      total      <= '0;
    end else begin
      integrator <= acquire_next;
      count      <= near_shift ? count + 5'd1 : 5'd0;
      total      <= near_shift ? total_next : 28'd0;
    end

endmodule
