// Proportional-integral filter with an acquisition gear and a bang-bang tracking gear.
`timescale 1ps/1ps

module loop_filter (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,         // word and integrator from load_word
  input  logic [23:0]       load_word,
  input  logic              acquire,      // proportional-integral gear
  input  logic              track,        // bang-bang gear
  input  logic              accumulate,   // add the F applied last cycle to the total, else clear it
  input  logic              shift,        // integrator from the mean of the total and the F applied last
  input  logic signed [9:0] theta,
  input  logic [3:0]        kp_m,         // acquisition gains M * 2^E in 2^-12 LSB per T/32
  input  logic [3:0]        kp_e,
  input  logic [3:0]        ki_m,
  input  logic [3:0]        ki_e,
  input  logic [3:0]        kit_m,        // tracking integral step M * 2^E in 2^-16 LSB
  input  logic [3:0]        kit_e,
  input  logic [2:0]        boost,        // tracking integral step shifted up by this
  input  logic              wide,         // |theta| > 1 in the tracking gear: integral step 8 times larger
  output logic [23:0]       word,         // applied 8.16 fine word
  output logic [23:0]       integrator
);

  localparam logic [23:0] WORD_MAX = '1;
  localparam int          WIDTH = 34;

  // GAIN PRODUCTS
  // value - gain * theta by carry-save addition of the partial products. The five low bits of theta
  // come from the slot and are known early, so they are reduced with the value first, and the five high
  // bits, which wait for the cycle count, join only the last levels. gain is M << (E + 4), at most 23 bits.
  function automatic logic [2*WIDTH-1:0] compress(input logic [WIDTH-1:0] a, input logic [WIDTH-1:0] b,
                                                  input logic [WIDTH-1:0] c);
    return {(a & b | a & c | b & c) << 1, a ^ b ^ c};
  endfunction

  function automatic logic [WIDTH-1:0] less_product(input logic [23:0] value, input logic [15:0] bias,
                                                    input logic [22:0] gain, input logic [9:0] factor);
    logic [WIDTH-1:0] terms [12];
    logic [WIDTH-1:0] sum_a, carry_a, sum_b, carry_b, sum_c, carry_c, sum_d, carry_d;
    logic [WIDTH-1:0] sum_e, carry_e, sum_f, carry_f, sum_g, carry_g, sum_h, carry_h, sum_i, carry_i;
    logic [WIDTH-1:0] sum_j, carry_j;
    // Each subtracted term is inverted and its +1 collected in the constant, and the sign bit of
    // factor adds its term back.
    for (int index = 0; index < 9; index++)
      terms[index] = factor[index] ? ~(WIDTH'(gain) << index) : '1;
    terms[9]  = factor[9] ? WIDTH'(gain) << 9 : '0;
    terms[10] = WIDTH'(value);
    terms[11] = WIDTH'(bias) + WIDTH'(9);

    {carry_a, sum_a} = compress(terms[10], terms[0], terms[1]);
    {carry_b, sum_b} = compress(terms[2], terms[3], terms[4]);
    {carry_c, sum_c} = compress(sum_a, carry_a, terms[11]);
    {carry_d, sum_d} = compress(sum_b, carry_b, sum_c);
    {carry_e, sum_e} = compress(carry_c, sum_d, carry_d);
    {carry_f, sum_f} = compress(terms[5], terms[6], terms[7]);
    {carry_g, sum_g} = compress(terms[8], terms[9], sum_e);
    {carry_h, sum_h} = compress(sum_f, carry_f, carry_e);
    {carry_i, sum_i} = compress(sum_g, carry_g, sum_h);
    {carry_j, sum_j} = compress(sum_i, carry_i, carry_h);
    return sum_j + carry_j;
  endfunction

  function automatic logic [22:0] gain_of(input logic [3:0] mantissa, input logic [3:0] exponent);
    return 23'(mantissa) << (exponent + 4'd4);
  endfunction

  // ACQUISITION GEAR
  // The gear applies V rounded to a whole LSB, so the trim cells stay at their offset and the fine map
  // after this sum is only the thermometer and the PWM table. The integrator keeps its fraction. It
  // takes theta limited to +-8 (T/4), so a pull-in from a large phase error moves it little, while a
  // frequency error that holds the phase beyond T/4 is still integrated away.
  logic [WIDTH-1:0]  proportional, integral;
  logic signed [9:0] limited;
  logic [7:0]        acquire_fine;
  logic [23:0]       acquire_next;

  assign limited      = theta > 10'sd8 ? 10'sd8 : theta < -10'sd8 ? -10'sd8 : theta;
  assign proportional = less_product(integrator, 16'h8000, gain_of(kp_m, kp_e), theta);
  assign integral     = less_product(integrator, 16'h0000, gain_of(ki_m, ki_e), limited);

  assign acquire_fine = proportional[WIDTH-1] ? 8'd0 : proportional[WIDTH-2:24] != '0 ? 8'hFF
                      : proportional[23:16];
  assign acquire_next = integral[WIDTH-1] ? 24'd0 : integral[WIDTH-2:24] != '0 ? WORD_MAX : integral[23:0];

  // TRACKING GEAR
  // theta is never zero, so its sign bit alone gives the direction. Where theta lies outside the two bins
  // beside the lock point, the step is 8 times larger. Both sums come from registers, and theta selects.
  logic [23:0] kit, kit_wide;
  logic [24:0] raised, lowered, raised_wide, lowered_wide;
  logic [23:0] track_next, track_narrow, track_wide;

  assign kit      = (24'(kit_m) << kit_e) << boost;
  assign kit_wide = kit << 3;
  assign raised       = {1'b0, integrator} + 25'(kit);
  assign lowered      = {1'b0, integrator} - 25'(kit);
  assign raised_wide  = {1'b0, integrator} + 25'(kit_wide);
  assign lowered_wide = {1'b0, integrator} - 25'(kit_wide);
  assign track_narrow = theta < 0 ? (raised[24] ? WORD_MAX : raised[23:0]) : (lowered[24] ? 24'd0 : lowered[23:0]);
  assign track_wide   = theta < 0 ? (raised_wide[24] ? WORD_MAX : raised_wide[23:0])
                                  : (lowered_wide[24] ? 24'd0 : lowered_wide[23:0]);
  assign track_next   = wide ? track_wide : track_narrow;

  // OUTPUT WORD AND MEAN
  // The mean is taken over the F applied on the 16 cycles before the shift, from registers, so that the
  // sum is not added after the rounded V.
  logic [11:0] total, total_next;
  logic [7:0]  applied;
  logic [23:0] mean;

  assign word = load ? load_word : acquire ? {acquire_fine, 16'h0000} : integrator;
  assign total_next = total + 12'(applied);
  assign mean = {total_next, 12'h000};

  // STATE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      integrator <= '0;
      total      <= '0;
      applied    <= '0;
    end else begin
      applied <= word[23:16];
      if (load) begin
        integrator <= load_word;
        total      <= '0;
      end else if (acquire) begin
        integrator <= shift ? mean : acquire_next;
        total      <= accumulate && !shift ? total_next : 12'd0;
      end else begin
        integrator <= track ? track_next : integrator;
        total      <= '0;
      end
    end

endmodule
