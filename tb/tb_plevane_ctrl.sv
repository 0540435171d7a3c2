// Self-checking testbench of plevane_ctrl and its decode and fine map.
`timescale 1ps/1ps

module tb_plevane_ctrl;

  localparam time PERIOD = 20000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [16:0] q;
  logic [1:0]  nsel;
  logic        ovr_en;
  logic        open_loop;
  logic [5:0]  ovr_band;
  logic [7:0]  ovr_fine;
  logic [3:0]  ovr_kp_m, ovr_kp_e, ovr_ki_m, ovr_ki_e, ovr_kit_m, ovr_kit_e;
  logic [2:0]  ovr_p;

  logic [5:0]        band;
  logic [30:0]       th;
  logic [3:0]        m;
  logic [4:0]        j;
  logic [1:0]        nsel_out;
  logic              dco_en, bias_en, tracking, lock;
  logic signed [9:0] theta;

  plevane_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;
  int checks = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 40)
      $display("FAIL %0t %s", $time, what);
  endtask

  // The message is only formatted on a failure, which keeps the sweeps fast.
  `define CHECK(condition, message) \
    do begin checks++; if (!(condition)) fail(message); end while (0)

  task automatic step();
    @(posedge clk);
    #1;
  endtask

  function automatic int ratio_of(input logic [1:0] code);
    return code == 2'd0 ? 12 : code == 2'd1 ? 14 : 16;
  endfunction

  // UNKNOWN OUTPUTS
  // The outputs are gathered in one vector and tested by reduction, because $isunknown of a
  // concatenation reports unknowns that are not there in Icarus 13.
  logic [61:0] outputs;
  bit          watch_unknowns = 1'b0;
  int          unknowns = 0;

  assign outputs = {band, th, m, j, nsel_out, dco_en, bias_en, tracking, lock, theta};

  localparam logic [61:0] RESET_VALUE = {6'd0, 31'd0, 4'd0, 5'd0, 2'd2, 4'b0000, 10'd0};

  always @(negedge clk)
    if (watch_unknowns && ^outputs === 1'bx) begin
      unknowns++;
      `CHECK(1'b0, $sformatf("unknown output bit in %b", outputs));
    end

  // TDC MODEL
  // A reference edge at tick (T/64) of divider state cycle, as the TDC would sample it. s steps on p0's
  // rising edge and s4 on p4's. The split flop sees p4 tau_s = T/16 later.
  function automatic logic [16:0] tdc_code(input int n, input int cycle, input int tick);
    logic [7:0] phases;
    logic       split;
    logic [3:0] state, state4;
    for (int index = 0; index < 8; index++)
      phases[index] = ((tick - 8 * index + 64) % 64) < 32;
    split  = ((tick + 4 - 32 + 64) % 64) < 32;
    state  = 4'(cycle);
    state4 = tick >= 32 ? 4'(cycle) : 4'((cycle + n - 1) % n);
    return {state4, state, split, phases};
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

  // FINE MAP REFERENCE
  function automatic logic [39:0] expected_codes(input logic [23:0] word, input int n, input int trim_step);
    int fine, k, m_value, j_value;
    logic [30:0] th_value;
    fine = word[23:16];
    k = fine % 8;
    m_value = (k * n + 4) / 8;
    j_value = 8 + (longint'(word[15:0]) * n) / 65536 + n * k - 8 * m_value + trim_step;
    if (j_value < 0) j_value = 0;
    if (j_value > 2 * n) j_value = 2 * n;
    for (int index = 0; index < 31; index++)
      th_value[index] = index < fine / 8;
    return {th_value, 4'(m_value), 5'(j_value)};
  endfunction

  task automatic check_word(input logic [23:0] word, input int trim_step, input string what);
    `CHECK({th, m, j} == expected_codes(word, ratio_of(nsel_out), trim_step),
          $sformatf("%s: th %h m %0d j %0d for word %h step %0d", what, th, m, j, word, trim_step));
  endtask

  // ACQUISITION REFERENCE
  function automatic logic [23:0] saturate(input longint value);
    return value < 0 ? 24'd0 : value > 64'hFFFFFF ? 24'hFFFFFF : value[23:0];
  endfunction

  function automatic longint gain(input logic [3:0] mantissa, input logic [3:0] exponent);
    return longint'(mantissa) << exponent;
  endfunction

  task automatic reset_inputs();
    q = '0;
    nsel = 2'd2;
    ovr_en = 1'b0;
    ovr_band = 6'd37;
    ovr_fine = 8'd128;
    {ovr_kp_m, ovr_kp_e} = {4'd8, 4'd5};     // 1 LSB per T/32
    {ovr_ki_m, ovr_ki_e} = {4'd1, 4'd4};     // 1/16 LSB per T/32
    ovr_p = 3'd2;
    {ovr_kit_m, ovr_kit_e} = {4'd1, 4'd12};  // 1/16 LSB, one trim count at N = 16
  endtask

  // Drive acquisition cycles and follow the integrator.
  // The phase errors are passed in a module queue because Icarus 13 crashes on a queue argument.
  int values[$];

  task automatic acquire(inout logic [23:0] integrator, inout logic [27:0] total, input bit expect_shift);
    logic [23:0] word;
    for (int index = 0; index < values.size(); index++) begin
      q = q_for(16, values[index]);
      step();
      word = saturate(longint'(integrator) - ((gain(ovr_kp_m, ovr_kp_e) * values[index]) <<< 8));
      check_word(word, 0, $sformatf("acquisition cycle %0d", index));
      total += word;
      integrator = saturate(longint'(integrator) - ((gain(ovr_ki_m, ovr_ki_e) * values[index]) <<< 8));
      `CHECK(tracking == (expect_shift && index == values.size() - 1),
            $sformatf("tracking %0d after acquisition cycle %0d", tracking, index));
    end
  endtask

  // TESTS
  logic [23:0] integrator;
  logic [27:0] total;
  logic [23:0] mean;
  logic [16:0] code;
  logic [2:0]  slot;
  logic        split;
  logic signed [9:0] slot_theta;
  logic [23:0] map_word;
  logic signed [3:0] map_step;
  logic [30:0] map_th;
  logic [3:0]  map_m;
  logic [4:0]  map_j;
  logic [4:0]  map_ratio;
  logic [4:0]  decode_ratio;

  tdc_decode decode (.q(code), .ratio(decode_ratio), .slot(slot), .split(split), .theta(slot_theta));
  fine_map map (.word(map_word), .ratio(map_ratio), .step(map_step), .th(map_th), .m(map_m), .j(map_j));

  initial begin
    // RESET
    q = 'x;
    nsel = 'x;
    {ovr_en, ovr_band, ovr_fine, ovr_kp_m, ovr_kp_e, ovr_ki_m, ovr_ki_e, ovr_p, ovr_kit_m, ovr_kit_e} = 'x;
    // open_loop comes from a register that is cleared by the same reset
    open_loop = 1'b0;
    #(PERIOD / 8) rst_n = 1'b0;
    #1 `CHECK(outputs === RESET_VALUE, "outputs cleared by reset before any clock");
    watch_unknowns = 1'b1;
    repeat (3) step();
    `CHECK(outputs === RESET_VALUE, "outputs in reset");
    reset_inputs();
    ovr_en = 1'b1;
    #(PERIOD / 3) rst_n = 1'b1;
    for (int index = 0; index < 40; index++) begin
      q = q_for(16, index % 3 == 0 ? 1 : -1);
      step();
    end
    `CHECK(dco_en && bias_en, "enables after reset");
    `CHECK(band == 6'd37 && nsel_out == 2'd2, "band and nsel passed through");
    ovr_en = 1'b0;
    nsel = 2'd3;
    step();
    step();
    `CHECK(nsel_out == 2'd2, "reserved nsel acts as 2");

    // DECODE OVER EVERY SLOT, SPLIT AND STATE
    for (int code_select = 0; code_select < 3; code_select++) begin
      int n;
      nsel = 2'(code_select);
      n = ratio_of(nsel);
      step();
      for (int cycle = 0; cycle < n; cycle++)
        for (int unit = 0; unit < 32; unit++) begin
          q = tdc_code(n, cycle, 2 * unit + 1);
          step();
          `CHECK(theta == expected_theta(n, cycle, unit),
                $sformatf("N %0d state %0d unit %0d: theta %0d, expected %0d", n, cycle, unit, theta,
                          expected_theta(n, cycle, unit)));
        end
    end
    // LOCK POINT AND WRAP
    for (int code_select = 0; code_select < 3; code_select++) begin
      int n;
      n = ratio_of(2'(code_select));
      decode_ratio = 5'(n);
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

    // FINE MAP OVER EVERY K AND TRIM FRACTION
    // Only k and the fraction reach m and j, so t is 0 or 31 here. Every F goes through the output
    // registers below. Each trim count is tried at both ends of its range of fractions.
    for (int code_select = 0; code_select < 3; code_select++) begin
      int n;
      n = ratio_of(2'(code_select));
      map_ratio = 5'(n);
      for (int fine_index = 0; fine_index < 16; fine_index++)
        for (int trim_index = 0; trim_index < 2 * n; trim_index++)
          for (int trim_step = -4; trim_step <= 4; trim_step++) begin
            int fine, trim_count, fraction, k, raw;
            logic [39:0] expected;
            fine = fine_index < 8 ? fine_index : 240 + fine_index;
            k = fine % 8;
            trim_count = trim_index / 2;
            if (trim_index % 2 == 0)
              fraction = (trim_count * 65536 + n - 1) / n;
            else
              fraction = ((trim_count + 1) * 65536 + n - 1) / n - 1;
            map_word = {8'(fine), 16'(fraction)};
            map_step = 4'(trim_step);
            #1;
            expected = expected_codes(map_word, n, trim_step);
            `CHECK({map_th, map_m, map_j} == expected,
                  $sformatf("N %0d F %0d trim %0d step %0d: m %0d j %0d", n, fine, trim_count, trim_step,
                            map_m, map_j));
            `CHECK(8 * int'(map_m) > k * n - 4 && 8 * int'(map_m) <= k * n + 4,
                  $sformatf("m %0d is not round_half_up(%0d * %0d / 8)", map_m, k, n));
            raw = 8 + trim_count + n * k - 8 * int'(map_m) + trim_step;
            `CHECK(raw >= 0 && raw <= 2 * n, $sformatf("j before the clamp %0d", raw));
          end
    end
    map_step = '0;
    map_word = {8'd1, 16'd0};
    map_ratio = 5'd12;
    #1 `CHECK(map_m == 2 && map_j == 4, "N 12 k 1: m 2, correction -4");
    map_ratio = 5'd14;
    map_word = {8'd3, 16'd0};
    #1 `CHECK(map_m == 5 && map_j == 10, "N 14 k 3: m 5, correction +2");
    map_ratio = 5'd16;
    map_word = {8'd5, 16'd0};
    #1 `CHECK(map_m == 10 && map_j == 8, "N 16 k 5: m 10, no correction");

    // FINE MAP THROUGH THE OUTPUT REGISTERS
    for (int code_select = 0; code_select < 3; code_select++) begin
      nsel = 2'(code_select);
      step();
      for (int fine = 0; fine < 256; fine++) begin
        ovr_fine = 8'(fine);
        step();
        check_word({8'(fine), 16'd0}, 0, "preset word");
      end
    end

    // ACQUISITION STEP AND ITS SIGN
    reset_inputs();
    step();
    ovr_en = 1'b1;
    step();
    check_word(24'h800000, 0, "preset on entry");
    q = q_for(16, 4);
    step();
    check_word(24'h7C0000, 0, "theta +4 moves V to 124");
    q = q_for(16, 4);
    step();
    check_word(24'h7BC000, 0, "integrator 127.75 gives V 123.75");
    q = q_for(16, -1);
    step();
    check_word(24'h808000, 0, "theta -1 moves V to 128.5");
    `CHECK(!tracking, "acquisition gear");

    // SATURATION
    q = q_for(16, 200);
    repeat (3) step();
    check_word(24'h000000, 0, "V saturates at 0");
    q = q_for(16, -200);
    repeat (6) step();
    check_word(24'hFFFFFF, 0, "V saturates at 255.99");

    // GEAR SHIFT AND THE LOADED MEAN
    ovr_en = 1'b0;
    step();
    ovr_en = 1'b1;
    {ovr_ki_m, ovr_ki_e} = {4'd3, 4'd2};
    step();
    integrator = 24'h800000;
    total = '0;
    values = '{-1, 1, 1, -1, 1, 1, 1, -1, -1, 1, 1, 1, 1, -1, -1};
    acquire(integrator, total, 1'b0);
    values = '{4};
    acquire(integrator, total, 1'b0);
    total = '0;
    values = '{1, 1, 1, 1, 1, 1, 1, -1, 1, 1, -1, -1, 1, 1, -1, -1};
    acquire(integrator, total, 1'b1);
    mean = total[27:4];
    `CHECK(mean != integrator, "mean of V differs from the last integrator");

    // TRACKING STEP AND ITS SIGN
    q = q_for(16, 1);
    step();
    check_word(mean, -2, "theta +1 in tracking: word is the mean, j falls by p");
    q = q_for(16, -1);
    step();
    check_word(mean - 24'd4096, 2, "theta -1 in tracking: integrator fell by kit, j rises by p");
    q = q_for(16, -4);
    step();
    check_word(mean, 2, "integrator rose by kit");
    `CHECK(tracking && !lock, "tracking without lock");

    // LOCK
    repeat (31) begin
      q = q_for(16, 1);
      step();
    end
    `CHECK(!lock, "lock before 32 cycles");
    q = q_for(16, 4);
    step();
    repeat (31) begin
      q = q_for(16, -1);
      step();
      `CHECK(!lock, "lock before 32 cycles inside the window");
    end
    q = q_for(16, 1);
    step();
    `CHECK(lock, "lock after 32 cycles inside the window");
    q = q_for(16, 12);
    repeat (5) step();
    `CHECK(lock && tracking, "lock holds in tracking");
    ovr_en = 1'b0;
    step();
    `CHECK(!lock && !tracking, "lock and tracking drop with the gear");

    // PROPORTIONAL STEP CLAMP
    ovr_p = 3'd7;
    ovr_fine = 8'd100;
    step();
    ovr_en = 1'b1;
    step();
    integrator = 24'h640000;
    total = '0;
    values = '{1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1};
    acquire(integrator, total, 1'b1);
    q = q_for(16, -1);
    step();
    check_word(total[27:4], 4, "p of 7 acts as 4");

    // OPEN LOOP
    // The presets reach the outputs at once, with no clock, and the loop stays open.
    ovr_en = 1'b1;
    ovr_band = 6'd21;
    ovr_fine = 8'd77;
    #1 open_loop = 1'b1;
    #1 `CHECK(band == 6'd21 && dco_en && bias_en, "open loop: band and enables without a clock");
    check_word(24'h4D0000, 0, "open loop: codes without a clock");
    repeat (20) begin
      q = q_for(16, 12);
      step();
    end
    check_word(24'h4D0000, 0, "open loop: codes held while the phase error is large");
    `CHECK(!tracking, "open loop: no gear shift");
    open_loop = 1'b0;
    step();
    check_word(24'h4D0000, 0, "loop closed: first cycle still loads the presets");
    step();
    `CHECK(th != 31'(2 ** 9 - 1) || m != 4'((5 * 16 + 4) >> 3), "loop closed: acquisition acts on the phase error");

    // RESULT
    $display("%0d checks, %0d failures, %0d unknown output samples", checks, failures, unknowns);
    if (failures != 0)
      $fatal(1, "tb_plevane_ctrl failed");
    $display("PASS tb_plevane_ctrl");
    $finish;
  end

endmodule
