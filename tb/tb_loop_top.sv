// Self-checking testbench of the loop bench's wrapper, driven as the transistor loop bench drives it.
`timescale 1ps/1ps

module tb_loop_top;

  localparam time PERIOD = 20000;
  localparam int  N = 12;

  logic              clk = 1'b0;
  logic              rst_n = 1'b1;
  logic              open_loop = 1'b1;
  logic [16:0]       q;
  logic [6:0]        band_preset = 7'd30;
  logic [7:0]        fine_preset = 8'd99;
  logic [6:0]        band;
  logic [30:0]       th;
  logic [3:0]        m;
  logic [4:0]        j, u;
  logic [1:0]        nsel;
  logic              dco_en, bias_en, tracking, lock;
  logic signed [9:0] theta;

  loop_top #(.NSEL(0)) top (.*);
  tb_plant plant (.clk(clk), .band(band), .th(th), .m(m), .j(j), .u(u), .nsel(nsel), .dco_en(dco_en), .q(q));

  int failures = 0;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %0t %s", $time, what);
    end
  endtask

  function automatic bit presets_shown(input logic [7:0] fine);
    return band == band_preset && nsel == 2'd0 && dco_en && bias_en && u == 5'(N / 2)
        && 32 * N * $countones(th) + 32 * int'(m) + 4 * int'(j) + int'(u) - 32 - N / 2 == 4 * N * int'(fine);
  endfunction

  int shift_cycle, lock_cycle;

  initial begin
    plant.uniform_table(450.0e6, 4.8e6);
    plant.scale = N * 50.0e6 / (plant.band_hz[30] * (1.0 + plant.lsb * (100.0 - 128.0)));
    plant.noise_ps = 3.0;

    // before any reset and with the reference held low, as from power-up
    #1 check(presets_shown(8'd99), "presets on the outputs before any reset or clock edge");

    // reset pulse with the reference held low
    #299 rst_n = 1'b0;
    #1 check(presets_shown(8'd99), "presets on the outputs in reset, with no clock edge");
    fine_preset = 8'd98;
    #1 check(presets_shown(8'd98), "outputs follow the preset with no clock edge");
    #698 rst_n = 1'b1;
    #1 check(presets_shown(8'd98), "presets after reset, with no clock edge");

    // two reference edges with the loop open, then the loop closed 5 ns after the second
    #(10 * PERIOD);
    repeat (2) begin
      clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 2);
    end
    #(PERIOD / 4) open_loop = 1'b0;
    #1 check(presets_shown(8'd98), "presets held between closing the loop and the next edge");
    fork
      forever begin
        clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
        #(PERIOD / 2);
      end
    join_none
    @(posedge clk);
    #2 check(presets_shown(8'd98) && !tracking, "first closed edge: acquisition gear on the presets");

    shift_cycle = -1;
    lock_cycle = -1;
    for (int cycle = 1; cycle <= 600 && lock_cycle < 0; cycle++) begin
      @(posedge clk);
      #2;
      if (tracking && shift_cycle < 0)
        shift_cycle = cycle;
      if (lock && lock_cycle < 0)
        lock_cycle = cycle;
    end
    check(shift_cycle > 0 && shift_cycle <= 200, $sformatf("gear shift at closed cycle %0d", shift_cycle));
    check(lock_cycle > shift_cycle, $sformatf("lock at closed cycle %0d", lock_cycle));
    check($abs(plant.now_hz / (N * 50.0e6) - 1.0) < 0.5 * plant.lsb,
          $sformatf("DCO at %0.4f MHz", plant.now_hz / 1.0e6));
    $display("loop_top at N %0d: gear shift %0d and lock %0d cycles after closing", N, shift_cycle, lock_cycle);

    if (failures != 0)
      $fatal(1, "tb_loop_top failed");
    $display("PASS tb_loop_top");
    $finish;
  end

endmodule
