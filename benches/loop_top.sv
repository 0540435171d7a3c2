// Loop-bench wrapper that ties the logic's overrides to the bench's presets.
`timescale 1ps/1ps

module loop_top #(
  parameter int NSEL = 2,
  parameter int KP_M = 13,
  parameter int KP_E = 5,
  parameter int KI_M = 1,
  parameter int KI_E = 4,
  parameter int P = 4,
  parameter int KIT_M = 1,
  parameter int KIT_E = 10
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               open_loop,  // presets on the outputs until the loop is closed
  input  logic [16:0]        q,
  input  logic [5:0]         band_preset,
  input  logic [7:0]         fine_preset,
  output logic [5:0]         band,
  output logic [30:0]        th,
  output logic [3:0]         m,
  output logic [4:0]         j,
  output logic [1:0]         nsel,
  output logic               dco_en,
  output logic               bias_en,
  output logic               tracking,
  output logic               lock,
  output logic signed [9:0]  theta
);

  plevane_ctrl ctrl (
    .clk(clk), .rst_n(rst_n), .q(q), .nsel(2'(NSEL)),
    .ovr_en(1'b1), .open_loop(open_loop), .ovr_band(band_preset), .ovr_fine(fine_preset),
    .ovr_kp_m(4'(KP_M)), .ovr_kp_e(4'(KP_E)), .ovr_ki_m(4'(KI_M)), .ovr_ki_e(4'(KI_E)),
    .ovr_p(3'(P)), .ovr_kit_m(4'(KIT_M)), .ovr_kit_e(4'(KIT_E)),
    .band(band), .th(th), .m(m), .j(j), .nsel_out(nsel), .dco_en(dco_en), .bias_en(bias_en),
    .tracking(tracking), .lock(lock), .theta(theta)
  );

  // RUN LOG
  // One line a reference cycle in the simulator's log, to follow a long run while it goes.
  always @(posedge clk)
    if (rst_n && !open_loop) begin
      $display("cycle theta %0d tracking %0d band %0d units %0d m %0d j %0d", theta, tracking, band,
               $countones(th), m, j);
      $fflush;
    end

endmodule
