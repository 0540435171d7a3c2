// Loop logic with behavioural divider, TDC and DAC word, each replaceable by its transistor block.
`timescale 1ps/1ps

module scaffold_top #(
  parameter int BEHAV_DIV = 1,
  parameter int BEHAV_TDC = 1,
  parameter int TAU_S_PS = 78,
  parameter int BAND0_KHZ = 450000,
  parameter int BAND_STEP_KHZ = 9000,
  parameter int LSB_HZ = 175000,
  parameter int BAND = 32,
  parameter int FINE = 128,
  parameter int NSEL = 2,
  parameter logic [15:0] GAIN0 = 16'h68AD,
  parameter logic [15:0] GAIN1 = 16'h8810
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               open_loop,
  input  logic [7:0]         p,
  input  logic [16:0]        q_xtor,
  input  logic [3:0]         s4_xtor,
  input  logic               fb_xtor,
  output logic [15:0]        word,
  output logic [3:0]         s_behav,
  output logic [3:0]         s4_behav,
  output logic               tracking,
  output logic               lock,
  output logic signed [9:0]  theta
);

  logic [16:0] q, q_behav;
  logic [3:0]  s4;
  logic        fb, fb_behav;
  logic [6:0]  band;
  logic [30:0] th;
  logic [3:0]  m;
  logic [4:0]  j, u;
  logic [1:0]  nsel;

  // DIVIDER AND TDC
  scaffold_div div (.p0(p[0]), .p4(p[4]), .nsel(nsel), .s(s_behav), .s4(s4_behav), .fb(fb_behav));

  scaffold_tdc #(.TAU_S_PS(TAU_S_PS)) tdc (
    .ref_clk(clk), .p(p), .s(s_behav), .s4(s4_behav), .q(q_behav)
  );

  assign q  = BEHAV_TDC ? q_behav : q_xtor;
  assign s4 = BEHAV_DIV ? s4_behav : s4_xtor;
  assign fb = BEHAV_DIV ? fb_behav : fb_xtor;

  // LOGIC
  loop_top #(
    .NSEL(NSEL), .GAIN0(GAIN0), .GAIN1(GAIN1)
  ) logic_under_test (
    .clk(clk), .rst_n(rst_n), .open_loop(open_loop), .q(q),
    .band_preset(7'(BAND)), .fine_preset(8'(FINE)),
    .band(band), .th(th), .m(m), .j(j), .u(u), .nsel(nsel), .dco_en(), .bias_en(),
    .tracking(tracking), .lock(lock), .theta(theta)
  );

  // DAC WORD
  scaffold_dac_word #(
    .BAND0_KHZ(BAND0_KHZ), .BAND_STEP_KHZ(BAND_STEP_KHZ), .LSB_HZ(LSB_HZ)
  ) dac (.band(band), .th(th), .m(m), .j(j), .u(u), .s4(s4), .ld(fb), .word(word));

endmodule
