// plevane_ctrl with its ports packed into two vectors, so the cocotb bench reaches them in one access each.
`timescale 1ps/1ps

module plevane_ctrl_bench (
  input  logic        clock_on,     // reference clock runs while high
  input  logic [42:0] stimulus,     // rst_n, ready, q, psel, penable, pwrite, paddr, pwdata
  output logic [91:0] response,     // prdata, pready, pslverr, band, th, m, j, u, nsel, dco_en, bias_en,
                                    // lock, lol, cal_fail, tracking, theta, state
  output logic        clk
);

  logic        rst_n, ready, psel, penable, pwrite, pready, pslverr;
  logic [16:0] q;
  logic [4:0]  paddr;
  logic [15:0] pwdata, prdata;
  logic [6:0]  band;
  logic [30:0] th;
  logic [3:0]  m;
  logic [4:0]  j, u;
  logic [1:0]  nsel;
  logic        dco_en, bias_en, lock, lol, cal_fail, tracking;
  logic [9:0]  theta;

  initial clk = 1'b0;
  always #10000 if (clock_on === 1'b1) clk = ~clk;

  assign {rst_n, ready, q, psel, penable, pwrite, paddr, pwdata} = stimulus;
  assign response = {prdata, pready, pslverr, band, th, m, j, u, nsel, dco_en, bias_en, lock, lol, cal_fail,
                     tracking, theta, dut.state};

  plevane_ctrl dut (
    .clk(clk), .rst_n(rst_n), .ready(ready), .q(q), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr), .band(band), .th(th),
    .m(m), .j(j), .u(u), .nsel(nsel), .dco_en(dco_en), .bias_en(bias_en), .lock(lock), .lol(lol),
    .cal_fail(cal_fail), .tracking(tracking), .theta(theta)
  );

endmodule
