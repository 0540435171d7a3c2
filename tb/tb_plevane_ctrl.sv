// Self-checking testbench of plevane_ctrl, its decode and fine map, closed around a phase-domain plant.
`timescale 1ps/1ps

module tb_plevane_ctrl;

  localparam time PERIOD = 20000;
  localparam real F_REFERENCE = 50.0e6;

  // Register addresses
  localparam logic [4:0] CTRL = 5'h00, BAND = 5'h04, FINE = 5'h08, GAIN0 = 5'h0C, GAIN1 = 5'h10,
                         STATUS = 5'h14, KMEAS = 5'h18, PHERR = 5'h1C;
  // Sequencer states as STATUS reports them
  localparam int IDLE = 0, BIAS_WAIT = 1, SEARCH = 2, CHECK = 3, RATIO = 4, TRIM_UP = 5, TRIM_DOWN = 6,
                 DESIGN = 7, ACQUIRE = 8, TRACK = 9, HOP = 10, FAIL = 11, RELEASE = 12;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        ready = 1'b0;
  logic [16:0] q, q_plant, q_injected = '0;
  logic        inject = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [4:0]  paddr = '0;
  logic [15:0] pwdata = '0;

  logic [15:0]       prdata;
  logic              pready, pslverr;
  logic [6:0]        band;
  logic [30:0]       th;
  logic [3:0]        m;
  logic [4:0]        j, u;
  logic [1:0]        nsel;
  logic              dco_en, bias_en, lock, lol, cal_fail, tracking;
  logic signed [9:0] theta;

  assign q = inject ? q_injected : q_plant;

  plevane_ctrl dut (.*);
  tb_plant plant (.clk(clk), .band(band), .th(th), .m(m), .j(j), .u(u), .nsel(nsel), .dco_en(dco_en),
                  .q(q_plant));

  // The clock can be held low, as the loop bench holds the reference until just before it closes the loop.
  bit clock_on = 1'b1;

  always #(PERIOD / 2) clk = clock_on ? ~clk : 1'b0;

  int failures = 0;
  int checks = 0;

  // +first stops at the first failure, for runs on altered copies of the logic.
  task automatic fail(input string what);
    failures++;
    if (failures <= 60)
      $display("FAIL %0t %s", $time, what);
    if ($test$plusargs("first"))
      $fatal(1, "tb_plevane_ctrl stopped at its first failure");
  endtask

  // The message is only formatted on a failure, which keeps the sweeps fast.
  `define CHECK(condition, message) \
    do begin checks++; if (!(condition)) fail(message); end while (0)

  task automatic step(input int count = 1);
    repeat (count) @(posedge clk);
    #2;
  endtask

  function automatic int ratio_of(input logic [1:0] code);
    return code == 2'd0 ? 12 : code == 2'd1 ? 14 : 16;
  endfunction

  // UNKNOWN OUTPUTS
  // The outputs are gathered in one vector and tested by reduction, because $isunknown of a
  // concatenation reports unknowns that are not there in Icarus 13.
  logic [90:0] outputs;
  bit          watch_unknowns = 1'b0;
  int          unknowns = 0;

  assign outputs = {band, th, m, j, u, nsel, dco_en, bias_en, lock, lol, cal_fail, tracking, theta, prdata,
                    pready, pslverr};

  always @(negedge clk)
    if (watch_unknowns && ^outputs === 1'bx) begin
      unknowns++;
      `CHECK(1'b0, $sformatf("unknown output bit in %b", outputs));
    end

  // APB
  task automatic apb_write(input logic [4:0] address, input logic [15:0] data, input bit refused = 1'b0);
    @(negedge clk);
    {psel, penable, pwrite, paddr, pwdata} = {1'b1, 1'b0, 1'b1, address, data};
    @(negedge clk);
    penable = 1'b1;
    #(PERIOD / 4);
    `CHECK(pready === 1'b1, "pready in the access phase");
    `CHECK(pslverr === refused, $sformatf("PSLVERR %b for %h at %h, expected %b", pslverr, data, address, refused));
    @(posedge clk);
    #1 {psel, penable, pwrite} = 3'b000;
    #1;
  endtask

  task automatic apb_read(input logic [4:0] address, output logic [15:0] data);
    @(negedge clk);
    {psel, penable, pwrite, paddr} = {1'b1, 1'b0, 1'b0, address};
    @(negedge clk);
    penable = 1'b1;
    #(PERIOD / 4);
    data = prdata;
    `CHECK(pslverr === 1'b0, "PSLVERR on a read");
    @(posedge clk);
    #1 {psel, penable} = 2'b00;
    #1;
  endtask

  function automatic int state_of(input logic [15:0] status);
    return int'(status[11:8]);
  endfunction

  // TDC WORDS
  // A reference edge at tick (T/64) of divider state cycle, as the TDC would sample it. s steps on p0's
  // rising edge and s4 on p4's. The split flop sees p4 tau_s = T/16 later.
  function automatic logic [16:0] tdc_code(input int n, input int cycle, input int tick);
    return plant.tdc_code(n, cycle, tick);
  endfunction

  function automatic int wrap(input int value, input int n);
    int span;
    span = 32 * n;
    return ((value + 16 * n) % span + span) % span - 16 * n;
  endfunction

  function automatic int expected_theta(input int n, input int cycle, input int unit);
    int centre;
    if (unit >= 12 && unit < 16)
      centre = unit < 14 ? 13 : 15;
    else
      centre = (unit / 4) * 4 + 2;
    return wrap(32 * cycle + centre - (32 * (n / 2) + 14), n);
  endfunction

  function automatic logic [16:0] q_for(input int n, input int value);
    logic [16:0] found;
    bit          seen;
    int          cycle, unit;
    seen = 1'b0;
    for (int index = 0; index < 32 * n; index++) begin
      cycle = index / 32;
      unit = index % 32;
      if (!seen && expected_theta(n, cycle, unit) == value) begin
        found = tdc_code(n, cycle, 2 * unit + 1);
        seen = 1'b1;
      end
    end
    if (!seen)
      $fatal(1, "no TDC code gives theta %0d at N = %0d", value, n);
    return found;
  endfunction

  // FINE MAP BY ITS LINEAR MEAN
  // The DAC averages t units of 8 LSB, the PWM unit for m of N cycles, two trim cells of 1 LSB for j of
  // 2N cycle slots and the quarter cell for u of N cycles. In quarter counts (1/(4N) LSB) that is
  // 32 N t + 32 m + 4 j + u, and less the trims' offset of 8 and the quarter cell's rest of N/2, it must
  // equal the word's F and whole trim counts of its fraction, plus the step.
  function automatic int quarter_counts(input logic [30:0] units, input logic [3:0] pwm, input logic [4:0] trims,
                                        input logic [4:0] quarters, input int n);
    return 32 * n * $countones(units) + 32 * int'(pwm) + 4 * int'(trims) + int'(quarters) - 32 - n / 2;
  endfunction

  function automatic int expected_counts(input logic [23:0] word, input int n, input int trim_step);
    return 4 * n * int'(word[23:16]) + 4 * int'((longint'(word[15:0]) * n) >> 16) + trim_step;
  endfunction

  function automatic bit thermometer(input logic [30:0] units);
    return (units & (units + 31'd1)) == '0;
  endfunction

  // PLANT SET-UP
  // Bands 4.8 MHz apart, so a band is about 24 LSB of 200 kHz. The table is scaled so that the target
  // needs fine value code in band target_band.
  task automatic place_target(input int n, input int target_band, input real code);
    plant.uniform_table(450.0e6, 4.8e6);
    plant.scale = n * F_REFERENCE / (plant.band_hz[target_band] * (1.0 + plant.lsb * (code - 128.0)));
  endtask

  task automatic plant_defaults();
    plant.scale = 1.0;
    plant.drift = 1.0;
    plant.lsb = 0.00025;
    plant.jump_at = 1.0e9;
    plant.jump_lsb = 0.0;
    plant.noise_ps = 3.0;
    plant.uniform_table(450.0e6, 4.8e6);
  endtask

  function automatic real lock_code(input int n, input int code);
    return 128.0 + (n * F_REFERENCE / (plant.band_hz[code] * plant.scale * plant.drift) - 1.0) / plant.lsb;
  endfunction

  // The loop's K: theta's slope over 32 cycles on each side of a step of 128 LSB at F = 128 of a band.
  function automatic real plant_k(input int code);
    return 32.0 * 128.0 * 32.0 * plant.band_hz[code] * plant.scale * plant.drift * plant.lsb / F_REFERENCE;
  endfunction

  // Error of the DCO against N fref, in LSB.
  function automatic real frequency_error(input int n);
    return (plant.now_hz / (n * F_REFERENCE) - 1.0) / plant.lsb;
  endfunction

  // The DCO's frequency error averaged over 64 cycles, over which the tracking gear's steps of up to
  // 0.8 LSB either way average out.
  real mean_error;

  task automatic mean_frequency_error(input int n);
    mean_error = 0.0;
    for (int cycle = 0; cycle < 64; cycle++) begin
      step();
      mean_error += frequency_error(n) / 64.0;
    end
  endtask

  // SEQUENCE
  // Reset, the requested ratio written while ready is low, then ready unless ready_after is negative.
  time released;

  task automatic start(input logic [1:0] code, input int ready_after = 40, input real start_phase = 3.3);
    inject = 1'b0;
    ready = 1'b0;
    {psel, penable, pwrite} = 3'b000;
    rst_n = 1'b0;
    step(2);
    plant.phase = start_phase;
    plant.old_hz = 0.0;
    plant.captured = '0;
    rst_n = 1'b1;
    released = $time;
    step(3);
    apb_write(CTRL, {10'b0, 1'b0, 1'b0, 1'b0, code, 1'b1});
    if (ready_after >= 0) begin
      step(ready_after);
      ready = 1'b1;
    end
  endtask

  // Cycles until lock, cal_fail or the limit.
  task automatic run_until_settled(input int limit, output int count);
    count = 0;
    while (!lock && !cal_fail && count < limit) begin
      step();
      count++;
    end
  endtask

  logic [15:0] read_value;

  // CALIBRATION AT EACH RATIO
  task automatic test_calibration(input logic [1:0] code);
    int  n, count, lock_cycle, target_band, searched, locked_at;
    real k_true, kp, ki, error;
    logic [15:0] gains, measured;
    n = ratio_of(code);
    plant_defaults();
    target_band = n == 12 ? 30 : n == 14 ? 52 : 73;
    place_target(n, target_band, 140.0);
    plant.seed = 11 + n;
    start(code, 60, 5.7 + n);
    lock_cycle = 0;
    searched = -1;
    // The search runs at N = 16 and then sets the requested ratio.
    for (int cycle = 0; cycle < 700 && !lock && !cal_fail; cycle++) begin
      step();
      lock_cycle++;
      if (state_of(dut.status) == SEARCH)
        `CHECK(nsel == 2'd2 && dco_en && bias_en, $sformatf("N %0d: nsel %0d during the band search", n, nsel));
      if (state_of(dut.status) == TRIM_UP && searched < 0) begin
        searched = band;
        `CHECK(nsel == code, $sformatf("N %0d: nsel %0d in the gain trim", n, nsel));
      end
    end
    locked_at = int'(($time - released) / PERIOD);
    `CHECK(lock && !cal_fail, $sformatf("N %0d: lock %b cal_fail %b after %0d cycles", n, lock, cal_fail, lock_cycle));
    `CHECK(searched == target_band, $sformatf("N %0d: search ended in band %0d, expected %0d", n, searched,
                                              target_band));
    // ready 66 cycles after reset, and 10 us in all
    `CHECK(locked_at <= 500, $sformatf("N %0d: lock %0d cycles after reset", n, locked_at));

    // K and the gains designed from it
    k_true = plant_k(target_band);
    apb_read(KMEAS, measured);
    `CHECK($abs(real'($signed(measured)) / k_true - 1.0) < 0.04,
          $sformatf("N %0d: KMEAS %0d, plant %0.1f", n, $signed(measured), k_true));
    apb_read(GAIN0, gains);
    kp = gains[3:0] * (2.0 ** gains[7:4]) / 4096.0;
    ki = gains[11:8] * (2.0 ** gains[15:12]) / 4096.0;
    `CHECK($abs(kp * k_true / 4096.0 / 0.18 - 1.0) < 0.09,
          $sformatf("N %0d: Kp %0.3f LSB per T/32 for K %0.1f", n, kp, k_true));
    `CHECK(gains[3:0] >= 4'd8 && gains[11:8] == gains[3:0] && gains[15:12] == gains[7:4] - 4'd4,
          $sformatf("N %0d: GAIN0 %h is not Kp with Ki = Kp / 16", n, gains));

    // frequency and tracking after lock
    step(200);
    `CHECK(lock && tracking && !lol, $sformatf("N %0d: lock %b tracking %b lol %b 200 cycles after lock", n, lock,
                                               tracking, lol));
    mean_frequency_error(n);
    error = mean_error;
    `CHECK($abs(error) < 0.3, $sformatf("N %0d: DCO %0.3f LSB from N fref in tracking", n, error));
    apb_read(FINE, read_value);
    `CHECK(read_value == 16'd139 || read_value == 16'd140, $sformatf("N %0d: F %0d, lock code 140", n, read_value));
    apb_read(BAND, read_value);
    `CHECK(read_value == 16'(target_band), $sformatf("N %0d: BAND reads %0d", n, read_value));
    $display("calibration at N %0d: band %0d, KMEAS %0d (plant %0.1f), GAIN0 %h, lock %0d cycles after reset",
             n, target_band, $signed(measured), k_true, gains, locked_at);
  endtask


  // REGISTER BLOCK
  logic [15:0] snapshot [8];

  // Read through a local variable, because Icarus 13 passes an element of an unpacked array as an
  // output argument wrongly.
  task automatic read_all();
    logic [15:0] value;
    for (int index = 0; index < 8; index++) begin
      apb_read(5'(4 * index), value);
      snapshot[index] = value;
    end
  endtask

  // A refused write sets PSLVERR and the sticky flag and leaves every other register as it was.
  task automatic refused_write(input logic [4:0] address, input logic [15:0] data, input string what);
    logic [15:0] previous [8];
    read_all();
    for (int index = 0; index < 8; index++)
      previous[index] = snapshot[index];
    apb_write(address, data, 1'b1);
    read_all();
    for (int index = 0; index < 8; index++)
      if (index != 5 && index != 7)
        `CHECK(snapshot[index] == previous[index], $sformatf("%s: register %0d changed from %h to %h", what, index,
                                                             previous[index], snapshot[index]));
    `CHECK(snapshot[5][3] && (snapshot[5] & ~16'h0008) == (previous[5] & ~16'h0008),
          $sformatf("%s: STATUS %h after, %h before", what, snapshot[5], previous[5]));
    apb_write(STATUS, 16'h0008);
    apb_read(STATUS, read_value);
    `CHECK(!read_value[3], "refused flag cleared by writing 1");
  endtask

  task automatic test_registers();
    start(2'd2, -1);
    inject = 1'b1;
    q_injected = q_for(16, -84);
    step(2);
    read_all();
    `CHECK(snapshot[0] == 16'h0005, $sformatf("CTRL after reset %h", snapshot[0]));
    `CHECK(snapshot[1] == 16'd32 && snapshot[2] == 16'd128, $sformatf("BAND %0d FINE %0d before the search",
                                                                    snapshot[1], snapshot[2]));
    `CHECK(snapshot[3] == 16'h4B9B && snapshot[4] == 16'h6924, $sformatf("GAIN0 %h GAIN1 %h after reset",
                                                                      snapshot[3], snapshot[4]));
    `CHECK(snapshot[5] == 16'h0100 && snapshot[6] == 16'h0000, $sformatf("STATUS %h KMEAS %h", snapshot[5],
                                                                      snapshot[6]));
    `CHECK($signed(snapshot[7]) == -16'sd84, $sformatf("PHERR %h for a phase error of -84", snapshot[7]));
    inject = 1'b0;

    // fields out of range, reserved bits, read-only registers
    refused_write(CTRL, 16'h0007, "nsel 3");
    refused_write(CTRL, 16'h0045, "CTRL bit 6");
    refused_write(BAND, 16'd128, "band 128");
    refused_write(FINE, 16'd256, "fine 256");
    refused_write(GAIN0, 16'h4B95, "Kp mantissa 5");
    refused_write(GAIN0, 16'h4BCB, "Kp exponent 12");
    refused_write(GAIN0, 16'hCB9B, "Ki exponent 12");
    refused_write(GAIN0, 16'h479B, "Ki mantissa 7");
    refused_write(GAIN1, 16'h2C46, "GAIN1 bit 6");
    refused_write(GAIN1, 16'h2C86, "GAIN1 bit 7");
    refused_write(GAIN1, 16'h2306, "kit mantissa 3");
    refused_write(KMEAS, 16'h0001, "KMEAS");
    refused_write(PHERR, 16'h0001, "PHERR");
    refused_write(STATUS, 16'h0001, "STATUS bit 0");

    // accepted writes, and the flag held until it is cleared
    apb_write(CTRL, 16'h0047, 1'b1);
    apb_write(GAIN0, 16'h380C);
    apb_write(GAIN1, 16'hF810);
    apb_write(BAND, 16'd127);
    apb_write(FINE, 16'd255);
    apb_read(STATUS, read_value);
    `CHECK(read_value[3], "refused flag sticky across accepted writes");
    apb_write(STATUS, 16'h0008);
    apb_read(GAIN0, read_value);
    `CHECK(read_value == 16'h4B9B, "GAIN0 reads the present gains while overrides are off");

    // overrides on: the present gains are the overrides, and BIAS_WAIT shows the presets
    apb_write(CTRL, 16'h0025);
    step(2);
    read_all();
    `CHECK(snapshot[0] == 16'h0025, $sformatf("CTRL %h", snapshot[0]));
    `CHECK(snapshot[3] == 16'h380C && snapshot[4] == 16'hF810, $sformatf("override gains read %h %h", snapshot[3],
                                                                      snapshot[4]));
    `CHECK(snapshot[1] == 16'd127 && snapshot[2] == 16'd255 && band == 7'd127 && dco_en && bias_en,
          "presets on the outputs while BIAS_WAIT holds with overrides on");
    `CHECK(quarter_counts(th, m, j, u, 16) == expected_counts({8'd255, 16'd0}, 16, 0), "preset codes for F 255");
  endtask

  // SEARCH AT N = 16 FOR N = 12
  // With the band table 1.25 and 1.33 times its nominal, band 64 at F = 128 lies above 900 MHz, which a
  // search at N = 12 reads as near 300 MHz.
  task automatic test_aliasing(input real factor);
    int count;
    real found_hz;
    plant_defaults();
    plant.uniform_table(450.0e6 * factor, 4.8e6 * factor);
    start(2'd0, 40, 9.1);
    run_until_settled(700, count);
    step(100);
    found_hz = plant.now_hz;
    `CHECK(lock && !cal_fail && $abs(found_hz / 600.0e6 - 1.0) < 0.0005,
          $sformatf("table x%0.2f at N 12: lock %b, DCO at %0.1f MHz", factor, lock, found_hz / 1.0e6));
    $display("table x%0.2f at N 12: band %0d, DCO at %0.3f MHz, lock after %0d cycles", factor, band,
             found_hz / 1.0e6, count);
  endtask

  // END BANDS AND GAPS
  // Bands of 2 MHz keep the whole table between 400 and 1200 MHz, where the search at N = 16 reads the
  // frequency without ambiguity, with the target in band 0 or band 127.
  task automatic end_band(input int target_band, input real code, input bit reachable, input string what);
    int count;
    plant_defaults();
    plant.uniform_table(700.0e6, 2.0e6);
    plant.scale = 800.0e6 / (plant.band_hz[target_band] * (1.0 + plant.lsb * (code - 128.0)));
    start(2'd2, 40, 1.7);
    run_until_settled(700, count);
    if (reachable) begin
      step(100);
      mean_frequency_error(16);
      `CHECK(lock && !cal_fail && band == 7'(target_band) && $abs(mean_error) < 0.5,
            $sformatf("%s: lock %b cal_fail %b band %0d, DCO %0.2f LSB off", what, lock, cal_fail, band,
                      mean_error));
    end else begin
      `CHECK(cal_fail && !lock, $sformatf("%s: cal_fail %b lock %b", what, cal_fail, lock));
      apb_read(STATUS, read_value);
      `CHECK(read_value[2] && state_of(read_value) == FAIL && int'(dut.band_q) == target_band,
            $sformatf("%s: STATUS %h, band %0d", what, read_value, dut.band_q));
      step(300);
      `CHECK(!lock && cal_fail, $sformatf("%s: lock stays off after cal_fail", what));
    end
  endtask

  task automatic test_band_gap();
    int count;
    plant_defaults();
    place_target(16, 73, 140.0);
    // bands from 74 up 9 % higher: band 73 ends 3 % short of them, with the target in between
    for (int index = 74; index < 128; index++)
      plant.band_hz[index] *= 1.09;
    plant.scale = 800.0e6 / (plant.band_hz[73] * (1.0 + plant.lsb * 170.0));
    start(2'd2, 40, 2.9);
    run_until_settled(700, count);
    `CHECK(cal_fail && !lock && state_of(dut.status) == FAIL && dut.band_q == 7'd73,
          $sformatf("band gap: cal_fail %b lock %b band %0d", cal_fail, lock, dut.band_q));
  endtask

  // ACQUISITION TIME-OUT
  // The fine response jumps by 30 LSB at F = 135, and the target lies in the jump, so the acquisition
  // gear can neither settle nor shift gear.
  task automatic test_timeout();
    int count, acquire_cycles;
    plant_defaults();
    place_target(16, 73, 140.0);
    plant.jump_at = 135.0;
    plant.jump_lsb = 30.0;
    start(2'd2, 40, 4.1);
    acquire_cycles = 0;
    for (count = 0; count < 900 && !cal_fail && !lock; count++) begin
      step();
      if (state_of(dut.status) == ACQUIRE)
        acquire_cycles++;
    end
    `CHECK(cal_fail && !lock && acquire_cycles == 200,
          $sformatf("gap in the fine range: cal_fail %b lock %b after %0d acquisition cycles", cal_fail, lock,
                    acquire_cycles));
  endtask

  // K OUT OF RANGE
  task automatic gain_range(input real factor, input bit expect_lock);
    int count;
    logic [15:0] measured;
    plant_defaults();
    plant.lsb = 0.00025 * factor;
    place_target(14, 52, 140.0);
    start(2'd1, 40, 6.6);
    run_until_settled(700, count);
    apb_read(KMEAS, measured);
    `CHECK(lock == expect_lock && cal_fail == !expect_lock,
          $sformatf("fine LSB x%0.2f: lock %b cal_fail %b, KMEAS %0d for an expected 459", factor, lock, cal_fail,
                    $signed(measured)));
    `CHECK($abs(real'($signed(measured)) / plant_k(52) - 1.0) < 0.05,
          $sformatf("fine LSB x%0.2f: KMEAS %0d, plant %0.1f", factor, $signed(measured), plant_k(52)));
  endtask

  // RATIO CHANGE
  // The two TDC words after the ratio changes carry the old modulus. Words replaced by garbage there
  // leave KMEAS as it was.
  task automatic trim_with_garbage(input bit garbage, output logic [15:0] measured);
    int count;
    plant_defaults();
    plant.noise_ps = 0.0;
    place_target(12, 30, 140.0);
    start(2'd0, 40, 7.25);
    count = 0;
    while (state_of(dut.status) != RATIO && count < 400) begin
      step();
      count++;
    end
    if (garbage) begin
      inject = 1'b1;
      q_injected = 17'h1A5C3;
      step();
      q_injected = 17'h0F0F0;
      step();
      inject = 1'b0;
    end
    while (state_of(dut.status) != DESIGN && count < 600) begin
      step();
      count++;
    end
    apb_read(KMEAS, measured);
  endtask

  task automatic test_ratio_discard();
    logic [15:0] clean, garbled;
    trim_with_garbage(1'b0, clean);
    trim_with_garbage(1'b1, garbled);
    `CHECK(clean == garbled && $abs(real'($signed(clean)) / plant_k(30) - 1.0) < 0.04,
          $sformatf("KMEAS %0d without and %0d with garbage after the ratio change", $signed(clean), $signed(garbled)));
  endtask

  // RESTARTS
  task automatic test_nsel_restart();
    int count;
    bit searched_at_16;
    plant_defaults();
    place_target(16, 73, 140.0);
    start(2'd2, 40, 3.9);
    run_until_settled(700, count);
    `CHECK(lock, "lock at N 16 before the write of nsel");
    apb_write(CTRL, 16'h0003);
    step(2);
    `CHECK(!lock && (state_of(dut.status) == BIAS_WAIT || state_of(dut.status) == RELEASE),
          $sformatf("a write of nsel restarts: lock %b state %0d", lock, state_of(dut.status)));
    searched_at_16 = 1'b1;
    count = 0;
    while (!lock && !cal_fail && count < 700) begin
      step();
      count++;
      if (state_of(dut.status) == SEARCH && nsel != 2'd2)
        searched_at_16 = 1'b0;
    end
    step(100);
    mean_frequency_error(14);
    `CHECK(lock && searched_at_16 && nsel == 2'd1 && $abs(mean_error) < 0.5,
          $sformatf("after the write: lock %b, search at N 16 %b, nsel %0d, DCO %0.2f LSB off", lock, searched_at_16,
                    nsel, mean_error));
    // a write of the same ratio with restart
    apb_write(CTRL, 16'h000B);
    step(2);
    `CHECK(!lock && state_of(dut.status) != TRACK, "restart bit");
    run_until_settled(700, count);
    `CHECK(lock, "lock again after the restart bit");
  endtask

  // LOSS OF LOCK
  task automatic test_loss_of_lock();
    int count;
    plant_defaults();
    place_target(16, 73, 140.0);
    start(2'd2, 40, 5.3);
    run_until_settled(700, count);
    step(50);
    `CHECK(lock && !lol, "lock before the phase steps");
    // 7 cycles beyond T/4 keep lock
    inject = 1'b1;
    q_injected = q_for(16, 12);
    step(7);
    inject = 1'b0;
    step(3);
    `CHECK(lock && !lol, "7 cycles at theta 12 keep lock");
    step(100);
    // 8 cycles raise loss of lock and restart the sequence
    inject = 1'b1;
    q_injected = q_for(16, -12);
    step(8);
    inject = 1'b0;
    `CHECK(lol && !lock, $sformatf("8 cycles at theta -12: lol %b lock %b", lol, lock));
    step(2);
    `CHECK(state_of(dut.status) == RELEASE || state_of(dut.status) == BIAS_WAIT, "loss of lock restarts the search");
    apb_read(STATUS, read_value);
    `CHECK(read_value[1], "STATUS shows lol");
    apb_write(STATUS, 16'h0002);
    step();
    `CHECK(!lol, "lol cleared by writing 1");
    run_until_settled(700, count);
    `CHECK(lock && !lol, "lock again after the restart");
  endtask

  // OVERRIDES AND THE INTEGRATOR AT A RAIL
  // With overrides on, the loop starts in the acquisition gear from the presets with the given gains.
  // The DCO then drifts until the integrator reaches 255.99, which must raise loss of lock.
  task automatic test_overrides();
    int count;
    bit calibrated;
    plant_defaults();
    place_target(16, 60, 190.0);
    start(2'd2, -1, 2.2);
    apb_write(BAND, 16'd60);
    apb_write(FINE, 16'd188);
    apb_write(GAIN0, 16'h3C9D);     // Kp 13 * 2^9, Ki 12 * 2^3
    apb_write(GAIN1, 16'h8808);     // p 8, kit 8 * 2^8
    apb_write(CTRL, 16'h0025);
    ready = 1'b1;
    calibrated = 1'b0;
    count = 0;
    while (!lock && count < 600) begin
      step();
      count++;
      if (state_of(dut.status) >= SEARCH && state_of(dut.status) <= DESIGN)
        calibrated = 1'b1;
    end
    `CHECK(lock && !calibrated && band == 7'd60, $sformatf("overrides: lock %b after %0d cycles, search or trim %b",
                                                           lock, count, calibrated));
    for (count = 0; count < 3000 && !lol; count++) begin
      plant.drift = 1.0 - 0.00002 * count;
      step();
    end
    `CHECK(lol && dut.integrator == 24'hFFFFFF || lol && !lock, $sformatf("rail: lol %b after %0d cycles", lol, count));
    `CHECK(band == 7'd60, "no hop with overrides on");
  endtask

  // OPEN LOOP
  // As the loop bench drives it: fields forced through the register block's backdoor, the reference
  // held, the presets on the outputs without a clock, also in reset, then two edges before the loop is
  // closed and the acquisition gear from the presets on the next edge.
  logic        preset_open = 1'b0;
  logic [6:0]  preset_band = '0;
  logic [7:0]  preset_fine = '0;

  task automatic hold_presets(input bit enable);
    if (enable) begin
      force dut.registers.en = 1'b1;
      force dut.registers.overrides = 1'b1;
      force dut.registers.open_loop = preset_open;
      force dut.registers.nsel = 2'd0;
      force dut.registers.band_override = preset_band;
      force dut.registers.fine_override = preset_fine;
      force dut.registers.gain0_override = 16'h68AD;      // Kp 13 * 2^10, Ki 8 * 2^6
      force dut.registers.gain1_override = 16'h8810;      // p 16, kit 8 * 2^8
    end else begin
      release dut.registers.en;
      release dut.registers.overrides;
      release dut.registers.open_loop;
      release dut.registers.nsel;
      release dut.registers.band_override;
      release dut.registers.fine_override;
      release dut.registers.gain0_override;
      release dut.registers.gain1_override;
    end
  endtask

  task automatic test_open_loop_bench();
    int count;
    bit calibrated;
    plant_defaults();
    place_target(12, 30, 100.0);
    @(negedge clk);
    clock_on = 1'b0;
    #(PERIOD);
    preset_open = 1'b1;
    preset_band = 7'd30;
    preset_fine = 8'd171;
    rst_n = 1'b0;
    hold_presets(1'b1);
    #1;
    `CHECK(band == 7'd30 && nsel == 2'd0 && dco_en && bias_en && u == 5'd6
          && quarter_counts(th, m, j, u, 12) == expected_counts({8'd171, 16'd0}, 12, 0),
          "open loop in reset: presets on the outputs with no clock edge");
    preset_fine = 8'd99;
    #1;
    `CHECK(quarter_counts(th, m, j, u, 12) == expected_counts({8'd99, 16'd0}, 12, 0),
          "open loop in reset: outputs follow the preset with no clock edge");
    #(PERIOD) rst_n = 1'b1;
    ready = 1'b1;
    plant.phase = 5.4;
    plant.old_hz = 0.0;
    plant.captured = '0;
    #(PERIOD) clock_on = 1'b1;
    repeat (2) @(posedge clk);
    #(PERIOD / 4) preset_open = 1'b0;
    #1;
    `CHECK(band == 7'd30 && nsel == 2'd0 && dco_en && bias_en
          && quarter_counts(th, m, j, u, 12) == expected_counts({8'd99, 16'd0}, 12, 0),
          "loop closed before its first edge: presets held");
    step();
    `CHECK(state_of(dut.status) == ACQUIRE && band == 7'd30 && nsel == 2'd0 && dco_en && bias_en
          && quarter_counts(th, m, j, u, 12) == expected_counts({8'd99, 16'd0}, 12, 0),
          $sformatf("first closed edge: state %0d, registered codes are the presets", state_of(dut.status)));
    calibrated = 1'b0;
    for (count = 0; count < 400 && !lock; count++) begin
      step();
      if (state_of(dut.status) >= SEARCH && state_of(dut.status) <= DESIGN)
        calibrated = 1'b1;
    end
    `CHECK(lock && tracking && !calibrated && dut.kmeas == '0,
          $sformatf("open loop closed: lock %b after %0d cycles, search or trim %b", lock, count, calibrated));
    hold_presets(1'b0);
  endtask

  // Through CTRL, with the clock running: the presets appear on the edge that writes the bit.
  task automatic test_open_loop_register();
    int count;
    plant_defaults();
    place_target(16, 73, 140.0);
    start(2'd2, 40, 4.4);
    run_until_settled(700, count);
    apb_write(BAND, 16'd21);
    apb_write(FINE, 16'd77);
    `CHECK(band != 7'd21, "overrides written without effect while the loop runs");
    apb_write(CTRL, 16'h0015);
    `CHECK(band == 7'd21 && dco_en && bias_en && quarter_counts(th, m, j, u, 16) == expected_counts({8'd77, 16'd0}, 16, 0),
          "open loop through CTRL: presets on the outputs after the edge that writes it");
    step();
    `CHECK(!lock, "open loop restarts: lock cleared on the next edge");
    step(20);
    `CHECK(band == 7'd21 && state_of(dut.status) == BIAS_WAIT && !tracking, "open loop holds the sequence");
    apb_write(CTRL, 16'h0005);
    run_until_settled(700, count);
    `CHECK(lock && band == 7'd73, "closed again through CTRL: the sequence runs from the search");
  endtask

  // BAND HOPS
  // Bands 62 to 75 are 3 % apart and the rest 0.3 %, so the search's two last probes know the step.
  // The target sits at F 200 in its band, and the DCO then slows at 0.00056 LSB a cycle, within what the
  // tracking gear follows, until the integrator passes 7/8 of the fine range.
  task automatic wide_table();
    real frequency_hz;
    frequency_hz = 450.0e6;
    for (int index = 0; index < 128; index++) begin
      plant.band_hz[index] = frequency_hz;
      frequency_hz *= index >= 62 && index < 76 ? 1.03 : 1.003;
    end
  endtask

  // A force's source must be static, so the estimate is kept here while the store's lookup is checked.
  logic [7:0] estimate;

  task automatic test_hops();
    int count, hop_band, excursion, hop_cycles;
    bit lock_held, tracking_left;
    real true_step;
    logic [7:0] learned;
    plant_defaults();
    wide_table();
    hop_band = 74;
    plant.scale = 800.0e6 / (plant.band_hz[hop_band] * (1.0 + plant.lsb * 72.0));
    start(2'd2, 40, 2.7);
    run_until_settled(700, count);
    step(200);
    `CHECK(lock && band == 7'(hop_band) && dut.integrator[23:16] >= 8'd195,
          $sformatf("hop set-up: lock %b band %0d F %0d", lock, band, dut.integrator[23:16]));
    lock_held = 1'b1;
    tracking_left = 1'b0;
    excursion = 0;
    hop_cycles = 0;
    for (count = 0; count < 80000 && band == 7'(hop_band); count++) begin
      plant.drift = 1.0 - 1.4e-7 * count;
      step();
      lock_held &= lock;
    end
    `CHECK(band == 7'(hop_band + 1) && state_of(dut.status) == HOP, $sformatf("hop up to band %0d after %0d cycles",
                                                                            band, count));
    for (int cycle = 0; cycle < 400; cycle++) begin
      count++;
      plant.drift = 1.0 - 1.4e-7 * count;
      if (state_of(dut.status) == HOP) begin
        hop_cycles++;
        tracking_left |= !tracking;
        excursion = theta < 0 ? (-theta > excursion ? -theta : excursion) : (theta > excursion ? theta : excursion);
      end
      step();
      lock_held &= lock;
    end
    true_step = (plant.band_hz[hop_band + 1] / plant.band_hz[hop_band] - 1.0) / plant.lsb;
    learned = dut.step_value[hop_band % 16];
    `CHECK(lock_held && !lol && tracking && tracking_left, $sformatf("lock held %b through the hop, lol %b", lock_held,
                                                                     lol));
    `CHECK(hop_cycles >= 32 && excursion <= 8, $sformatf("hop: %0d cycles in the acquisition gear, |theta| up to %0d",
                                                         hop_cycles, excursion));
    `CHECK(dut.step_valid[hop_band % 16] && dut.step_tag[hop_band % 16] == 3'(hop_band / 16)
          && $abs(real'(learned) - true_step) <= 4.0,
          $sformatf("learned step %0d LSB for boundary %0d, true %0.1f", learned, hop_band, true_step));
    `CHECK(dut.hop_rising && dut.hop_before[23:16] == 8'd224,
          $sformatf("hop decided at F %0d", dut.hop_before[23:16]));
    // With the first estimate moved away, a hop back uses the learned step and a hop on uses the estimate.
    estimate = dut.default_step;
    force dut.default_step = 8'd60;
    step(2);
    `CHECK(dut.step_down == learned && dut.step_up == 8'd60,
          $sformatf("steps %0d down and %0d up, learned %0d and estimate 60", dut.step_down, dut.step_up, learned));
    force dut.default_step = estimate;
    release dut.default_step;
    step(2);
    $display("hop from band %0d: %0d cycles of drift, %0d in the acquisition gear, |theta| up to %0d", hop_band,
             count, hop_cycles, excursion);
    $display("hop from band %0d: step %0d LSB learned (true %0.1f, first estimate %0d)", hop_band, learned,
             true_step, dut.default_step);
  endtask

  // No hop past the end bands: the integrator passes its threshold and the band stays.
  task automatic end_band_guard(input int end_band_code, input real code, input real rate);
    int count;
    plant_defaults();
    plant.uniform_table(700.0e6, 2.0e6);
    plant.scale = 800.0e6 / (plant.band_hz[end_band_code] * (1.0 + plant.lsb * (code - 128.0)));
    start(2'd2, 40, 3.1);
    run_until_settled(700, count);
    `CHECK(lock && band == 7'(end_band_code), $sformatf("guard set-up: lock %b band %0d", lock, band));
    for (count = 0; count < 40000; count++) begin
      plant.drift = 1.0 + rate * count;
      step();
      if (end_band_code == 127 ? dut.integrator[23:16] >= 8'd226 : dut.integrator[23:16] < 8'd30)
        break;
    end
    step(100);
    `CHECK(band == 7'(end_band_code) && state_of(dut.status) == TRACK && lock && !lol,
          $sformatf("band %0d: F %0d past the hop threshold, band %0d, state %0d", end_band_code,
                    dut.integrator[23:16], band, state_of(dut.status)));
  endtask

  // BANG-BANG GAIN
  // p from the correlation of the dither with the phase error's sign, at 12 and 24 ps of jitter.
  task automatic bang_bang_gain(input real noise_ps, output int p);
    int count;
    plant_defaults();
    plant.noise_ps = noise_ps;
    plant.seed = 5;
    place_target(16, 73, 140.0);
    start(2'd2, 40, 6.2);
    run_until_settled(700, count);
    for (count = 0; count < 34000 && !dut.bb_pending; count++)
      step();
    step(10);
    apb_read(GAIN1, read_value);
    `CHECK(read_value[5:0] == (dut.p_quotient > 6'd40 ? dut.p_quotient : 6'd40),
          $sformatf("%0.0f ps: p %0d for a measurement of %0d and a start of 40", noise_ps, read_value[5:0],
                    dut.p_quotient));
    p = int'(dut.p_quotient);
    `CHECK(lock && !lol && count < 34000, $sformatf("%0.0f ps: lock %b lol %b, measurement after %0d cycles",
                                                    noise_ps, lock, lol, count));
  endtask

  task automatic test_bang_bang_gain();
    int p_low, p_high;
    bang_bang_gain(12.0, p_low);
    bang_bang_gain(24.0, p_high);
    // 0.8 / sigma for the bang-bang gain gives p = 0.087 / (Kbb 0.078 ps) = 33 at 24 ps, which the
    // measurement gives; p itself stays at its start value of 40, which the model sets for the DCO's
    // noise. At 4 and 8 ps the loop's own steps at p = 40 set the phase error, not the plant's jitter.
    `CHECK(p_high >= 25 && p_high <= 42 && real'(p_high) / p_low >= 1.4 && real'(p_high) / p_low <= 2.4,
          $sformatf("p %0d at 12 ps and %0d at 24 ps", p_low, p_high));
    $display("bang-bang gain: measured p %0d quarter counts at 12 ps of jitter, %0d at 24 ps", p_low, p_high);
  endtask

  // GEARS BY INJECTED PHASE ERRORS
  // The acquisition gear's integral limit, the gear-shift window, the pull-in and the lock count, each
  // checked on exact sequences of TDC words.
  task automatic inject_read(input int value);
    q_injected = q_for(16, value);
    step();
  endtask

  task automatic test_gear_counts();
    int count, gain_i, magnitude;
    logic [23:0] held;
    logic [15:0] gains;
    plant_defaults();
    place_target(16, 73, 140.0);
    start(2'd2, 40, 3.0);
    for (count = 0; count < 400 && state_of(dut.status) != ACQUIRE; count++)
      step();
    apb_read(GAIN0, gains);
    gain_i = int'(gains[11:8]) << (int'(gains[15:12]) + 4);
    inject = 1'b1;

    // theta of 100 moves the integrator as theta of 8 does
    held = dut.integrator;
    inject_read(100);
    `CHECK(int'(held) - int'(dut.integrator) == 8 * gain_i,
          $sformatf("integrator moved %0d for theta 100, expected %0d", int'(held) - int'(dut.integrator), 8 * gain_i));

    // windows of 16 reads with 1 and 2 sign changes start again, one with 3 shifts on its 16th read
    inject_read(12);
    repeat (8) inject_read(1);
    repeat (8) inject_read(-1);
    `CHECK(!tracking, "a window with one sign change shifted gear");
    repeat (5) inject_read(1);
    repeat (6) inject_read(-1);
    repeat (5) inject_read(1);
    `CHECK(!tracking, "a window with two sign changes shifted gear");
    repeat (4) inject_read(1);
    repeat (4) inject_read(-1);
    repeat (4) inject_read(1);
    repeat (3) inject_read(-1);
    `CHECK(!tracking, "gear shift before the 16th read");
    inject_read(-1);
    `CHECK(tracking && state_of(dut.status) == TRACK, "no gear shift on the 16th read with three sign changes");

    // p doubled (to at most 63) during the pull-in, with the dither of ceil(p / 2), and at its value after
    // 48 cycles. A read outside the bin on cycle 47 starts the lock count again.
    for (int cycle = 0; cycle < 70; cycle++) begin
      q_injected = q_for(16, cycle == 47 ? 4 : cycle % 2 == 0 ? 1 : -1);
      #(PERIOD / 2);
      magnitude = dut.step < 0 ? -dut.step : dut.step;
      if (cycle < 48)
        `CHECK(magnitude == 43 || magnitude == 83, $sformatf("pull-in cycle %0d: step %0d for p 40", cycle, dut.step));
      else
        `CHECK(magnitude == 20 || magnitude == 60, $sformatf("tracking cycle %0d: step %0d for p 40", cycle, dut.step));
      `CHECK(!lock, $sformatf("lock during the pull-in, cycle %0d", cycle));
      @(posedge clk);
      #2;
    end

    // lock on the 32nd read within one bin since cycle 47
    for (int cycle = 0; cycle < 9; cycle++)
      inject_read(cycle % 3 == 0 ? -1 : 1);
    `CHECK(!lock, "lock after 31 reads within one bin");
    inject_read(1);
    `CHECK(lock, "no lock after 32 reads within one bin");
    inject = 1'b0;
  endtask

  // TESTS
  logic [16:0]       code;
  logic [2:0]        slot;
  logic              split;
  logic signed [9:0] slot_theta;
  logic [4:0]        decode_ratio;
  logic [23:0]       map_word;
  logic signed [5:0] map_step;
  logic [30:0]       map_th;
  logic [3:0]        map_m;
  logic [4:0]        map_j, map_u;
  logic [4:0]        map_ratio;

  tdc_decode decode (.q(code), .ratio(decode_ratio), .slot(slot), .split(split), .theta(slot_theta));
  fine_map map (.word(map_word), .ratio(map_ratio), .step(map_step), .th(map_th), .m(map_m), .j(map_j),
                .u(map_u));

  initial begin
    // RESET
    // Unknown TDC words until the logic leaves reset, and no clock edge before the reset.
    inject = 1'b1;
    q_injected = 'x;
    plant_defaults();
    #(PERIOD / 8) rst_n = 1'b0;
    #1 `CHECK(^outputs !== 1'bx, $sformatf("outputs known in reset before any clock: %b", outputs));
    watch_unknowns = 1'b1;
    step(3);
    `CHECK(!dco_en && !bias_en && !lock && !cal_fail && !lol && band == 7'd32 && nsel == 2'd2,
          "outputs in reset");
    rst_n = 1'b1;
    @(posedge clk);
    q_injected = q_for(16, 100);
    step();
    `CHECK(!bias_en, "bias_en waits for the reset synchronizer");
    step();
    `CHECK(bias_en && !dco_en, "bias enabled two edges after reset, ring not yet");
    step(4);
    `CHECK(!dco_en && state_of(dut.status) == BIAS_WAIT, "the ring waits for ready");
    ready = 1'b1;
    step();
    `CHECK(!dco_en, "ready passes two flops: not on the first edge");
    step();
    `CHECK(!dco_en, "ready passes two flops: not on the second edge");
    step();
    `CHECK(dco_en && state_of(dut.status) == RELEASE, "ring enabled on the third edge, its release before the search");
    inject = 1'b0;

    // DECODE OVER EVERY SLOT, SPLIT AND STATE
    for (int code_select = 0; code_select < 3; code_select++) begin
      int n;
      n = ratio_of(2'(code_select));
      decode_ratio = 5'(n);
      for (int cycle = 0; cycle < n; cycle++)
        for (int unit = 0; unit < 32; unit++) begin
          code = tdc_code(n, cycle, 2 * unit + 1);
          #1 `CHECK(slot_theta == expected_theta(n, cycle, unit),
                    $sformatf("N %0d state %0d unit %0d: theta %0d, expected %0d", n, cycle, unit, slot_theta,
                              expected_theta(n, cycle, unit)));
        end
      code = tdc_code(n, n / 2, 2 * 13 + 1);
      #1 `CHECK(slot_theta == -1, "early half of slot 3 at N/2 is -1");
      code = tdc_code(n, n / 2, 2 * 14 + 1);
      #1 `CHECK(slot_theta == 1, "late half of slot 3 at N/2 is +1");
      code = tdc_code(n, n / 2, 2 * 17 + 1);
      #1 `CHECK(slot_theta == 4, "slot 4 at N/2 is +4");
      code = tdc_code(n, n / 2, 2 * 9 + 1);
      #1 `CHECK(slot_theta == -4, "slot 2 at N/2 is -4");
      code = tdc_code(n, 0, 2 * 13 + 1);
      #1 `CHECK(slot_theta == 16 * n - 1, "early half of slot 3 in state 0 wraps to +16N - 1");
      code = tdc_code(n, 0, 2 * 14 + 1);
      #1 `CHECK(slot_theta == -16 * n + 1, "late half of slot 3 in state 0 wraps to -16N + 1");
    end

    // BUBBLES
    // A flipped bit inside the slot keeps the decode. One at a slot edge may move it to that neighbour.
    decode_ratio = 5'd14;
    for (int unit = 0; unit < 32; unit++) begin
      logic [16:0] clean;
      logic signed [9:0] clean_theta;
      int index;
      index = unit / 4;
      clean = tdc_code(14, 5, 2 * unit + 1);
      code = clean;
      #1 clean_theta = slot_theta;
      `CHECK(slot == 3'(index), $sformatf("slot of clean unit %0d", unit));
      for (int bit_index = 0; bit_index < 8; bit_index++) begin
        code = clean ^ (17'd1 << bit_index);
        #1;
        if (bit_index == (index + 1) % 8 || bit_index == (index + 5) % 8)
          `CHECK(slot == 3'(index) || slot == 3'((index + 1) % 8),
                $sformatf("bubble at p%0d in slot %0d gives slot %0d", bit_index, index, slot));
        else if (bit_index == index || bit_index == (index + 4) % 8)
          `CHECK(slot == 3'(index) || slot == 3'((index + 7) % 8),
                $sformatf("bubble at p%0d in slot %0d gives slot %0d", bit_index, index, slot));
        else
          `CHECK(slot == 3'(index) && slot_theta == clean_theta,
                $sformatf("bubble at p%0d in slot %0d gives slot %0d", bit_index, index, slot));
      end
    end

    // FINE MAP
    // Every F at the first and last fraction of each trim count, with every step, against the linear
    // mean of the codes, and the ranges of each code.
    for (int code_select = 0; code_select < 3; code_select++) begin
      int n;
      n = ratio_of(2'(code_select));
      map_ratio = 5'(n);
      for (int fine = 0; fine < 256; fine++)
        for (int trim_index = 0; trim_index < 2 * n; trim_index++) begin
          int trim_count, fraction;
          trim_count = trim_index / 2;
          fraction = trim_index % 2 == 0 ? (trim_count * 65536 + n - 1) / n : ((trim_count + 1) * 65536 + n - 1) / n - 1;
          map_word = {8'(fine), 16'(fraction)};
          for (int trim_step = -20; trim_step <= 20; trim_step += (fine % 16 == 0 ? 1 : 5)) begin
            map_step = 6'(trim_step);
            #1;
            `CHECK(quarter_counts(map_th, map_m, map_j, map_u, n) == expected_counts(map_word, n, trim_step),
                  $sformatf("N %0d F %0d trim %0d step %0d: th %0d m %0d j %0d u %0d", n, fine, trim_count, trim_step,
                            $countones(map_th), map_m, map_j, map_u));
            `CHECK(thermometer(map_th) && $countones(map_th) == fine / 8,
                  $sformatf("thermometer %h for F %0d", map_th, fine));
            `CHECK(8 * int'(map_m) > (fine % 8) * n - 4 && 8 * int'(map_m) <= (fine % 8) * n + 4,
                  $sformatf("m %0d is not round_half_up(%0d * %0d / 8)", map_m, fine % 8, n));
            `CHECK(int'(map_j) <= (n < 16 ? 2 * n : 31) && int'(map_u) <= n,
                  $sformatf("N %0d: j %0d or u %0d out of range", n, map_j, map_u));
          end
        end
    end
    map_step = '0;
    map_ratio = 5'd12;
    map_word = {8'd1, 16'd0};
    #1 `CHECK(map_m == 2 && map_j == 4 && map_u == 6, "N 12 k 1: m 2, correction -4, u at N/2");
    map_ratio = 5'd14;
    map_word = {8'd3, 16'd0};
    #1 `CHECK(map_m == 5 && map_j == 10 && map_u == 7, "N 14 k 3: m 5, correction +2, u at N/2");
    map_ratio = 5'd16;
    map_word = {8'd5, 16'h8000};
    #1 `CHECK(map_m == 10 && map_j == 16 && map_u == 8, "N 16 k 5 and half an LSB: m 10, j 8 + 8");
    map_step = 6'sd3;
    #1 `CHECK(map_j == 16 && map_u == 11, "step 3: quarter cell only");
    map_step = -6'sd13;
    #1 `CHECK(map_j == 14 && map_u == 3, "step -13: quarter cell to 3, trims down 2");

    // CALIBRATION AND LOCK
    for (int code_select = 2; code_select >= 0; code_select--)
      test_calibration(2'(code_select));

    test_registers();
    test_aliasing(1.25);
    test_aliasing(1.33);
    end_band(127, 200.0, 1'b1, "band 127 reaches the target at F 200");
    end_band(127, 290.0, 1'b0, "band 127 short of the target");
    end_band(0, 60.0, 1'b1, "band 0 reaches the target at F 60");
    end_band(0, -40.0, 1'b0, "band 0 above the target at F 0");
    test_band_gap();
    test_timeout();
    gain_range(0.45, 1'b0);
    gain_range(0.6, 1'b1);
    gain_range(1.8, 1'b1);
    gain_range(2.2, 1'b0);
    test_ratio_discard();
    test_nsel_restart();
    test_loss_of_lock();
    test_overrides();
    test_gear_counts();
    test_open_loop_bench();
    test_open_loop_register();
    test_hops();
    end_band_guard(127, 214.0, -1.4e-7);
    end_band_guard(0, 42.0, 1.4e-7);
    test_bang_bang_gain();

    // RESULT
    $display("%0d checks, %0d failures, %0d unknown output samples", checks, failures, unknowns);
    if (failures != 0)
      $fatal(1, "tb_plevane_ctrl failed");
    $display("PASS tb_plevane_ctrl");
    $finish;
  end

endmodule
