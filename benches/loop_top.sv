// Loop-bench wrapper that holds the logic in override mode on the bench's presets.
`timescale 1ps/1ps

module loop_top #(
  parameter int          NSEL = 2,           // N = 12, 14, 16
  parameter logic [15:0] GAIN0 = 16'h68AD,   // acquisition gains as the GAIN0 register holds them
  parameter logic [15:0] GAIN1 = 16'h8810    // tracking gains as the GAIN1 register holds them
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               open_loop,  // presets on the outputs until the loop is closed
  input  logic [16:0]        q,
  input  logic [6:0]         band_preset,
  input  logic [7:0]         fine_preset,
  output logic [6:0]         band,
  output logic [30:0]        th,
  output logic [3:0]         m,
  output logic [4:0]         j,
  output logic [4:0]         u,
  output logic [1:0]         nsel,
  output logic               dco_en,
  output logic               bias_en,
  output logic               tracking,
  output logic               lock,
  output logic signed [9:0]  theta
);

  plevane_ctrl ctrl (
    .clk(clk), .rst_n(rst_n), .ready(1'b1), .q(q),
    .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(5'd0), .pwdata(16'd0), .prdata(), .pready(), .pslverr(),
    .band(band), .th(th), .m(m), .j(j), .u(u), .nsel(nsel), .dco_en(dco_en), .bias_en(bias_en), .lock(lock),
    .lol(), .cal_fail(), .tracking(tracking), .theta(theta)
  );

  // BACKDOOR
  // The bench gives the logic no clock edge out of reset before it closes the loop, so the register
  // fields are held from time zero instead of written. Values that a write would refuse stop the run.
  function automatic bit mantissa_ok(input logic [3:0] mantissa);
    return mantissa == 4'd0 || mantissa >= 4'd8;
  endfunction

  initial begin
    if (NSEL < 0 || NSEL > 2)
      $fatal(1, "loop_top: NSEL %0d is reserved", NSEL);
    if (!mantissa_ok(GAIN0[3:0]) || GAIN0[7:4] > 4'd11 || !mantissa_ok(GAIN0[11:8]) || GAIN0[15:12] > 4'd11)
      $fatal(1, "loop_top: GAIN0 %h out of range", GAIN0);
    if (GAIN1[7:6] != 2'd0 || !mantissa_ok(GAIN1[11:8]))
      $fatal(1, "loop_top: GAIN1 %h out of range", GAIN1);
    force ctrl.registers.en = 1'b1;
    force ctrl.registers.overrides = 1'b1;
    force ctrl.registers.open_loop = open_loop;
    force ctrl.registers.nsel = 2'(NSEL);
    force ctrl.registers.band_override = band_preset;
    force ctrl.registers.fine_override = fine_preset;
    force ctrl.registers.gain0_override = GAIN0;
    force ctrl.registers.gain1_override = GAIN1;
  end

  // RUN LOG
  // One line a reference cycle in the simulator's log, to follow a long run while it goes.
  always @(posedge clk)
    if (rst_n && !open_loop) begin
      $display("cycle theta %0d tracking %0d band %0d units %0d m %0d j %0d u %0d", theta, tracking, band,
               $countones(th), m, j, u);
      $fflush;
    end

endmodule
