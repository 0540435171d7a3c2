// Plevane loop logic, clocked by the reference.
`timescale 1ps/1ps

module plevane_ctrl (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              ready,      // bias ready, asynchronous
  input  logic [16:0]       q,          // TDC word of the previous reference edge
  input  logic              psel,
  input  logic              penable,
  input  logic              pwrite,
  input  logic [4:0]        paddr,
  input  logic [15:0]       pwdata,
  output logic [15:0]       prdata,
  output logic              pready,
  output logic              pslverr,
  output logic [6:0]        band,
  output logic [30:0]       th,
  output logic [3:0]        m,
  output logic [4:0]        j,
  output logic [4:0]        u,
  output logic [1:0]        nsel,       // divider ratio, 12, 14 or 16
  output logic              dco_en,
  output logic              bias_en,
  output logic              lock,
  output logic              lol,        // sticky
  output logic              cal_fail,
  output logic              tracking,   // gear
  output logic signed [9:0] theta       // last phase error in T/32
);

  typedef enum logic [3:0] {
    IDLE, BIAS_WAIT, SEARCH, CHECK, RATIO, TRIM_UP, TRIM_DOWN, DESIGN, ACQUIRE, TRACK, HOP, FAIL, RELEASE
  } state_t;

  // SEQUENCE
  localparam logic [7:0]  SEARCH_FINE = 8'd128;
  localparam logic [7:0]  TRIM_STEP = 8'd64;
  localparam int          SEARCH_CYCLES = 8;        // 4 settling, 4 measuring
  localparam int          FINAL_CYCLES = 20;        // the last two steps: 4 settling, 16 measuring
  localparam int          TRIM_CYCLES = 36;         // 4 settling, 32 measuring
  localparam int          SETTLE_CYCLES = 4;
  localparam int          RELEASE_CYCLES = 16;      // the ring's release, 0.14 to 0.27 us, before the search
  localparam logic [6:0]  SEARCH_START = 7'd32;     // first trial band of the 6-bit search
  localparam logic [2:0]  SEARCH_BITS = 3'd5;       // index of its first bit
  localparam int          DISCARD_CYCLES = 2;
  localparam int          DESIGN_CYCLES = 18;
  localparam int          ACQUIRE_TIMEOUT = 200;
  localparam int          SHIFT_CYCLES = 16;
  localparam int          LOCK_CYCLES = 32;
  localparam int          LOL_CYCLES = 8;
  localparam int          LOL_LIMIT = 8;            // T/4
  localparam int          HOP_CYCLES = 32;          // at least, in the acquisition gear
  localparam int          HOP_LIMIT = 200;
  localparam logic [3:0]  HOP_KI_SHIFT = 4'd1;      // Ki twice as large for a hop's first 16 cycles
  localparam int          SHIFT_CHANGES = 3;        // sign changes in a gear-shift window
  localparam int          BOOST = 3;                // tracking integral step 8 times larger at entry
  localparam int          BOOST_CYCLES = 16;        // for each halving
  localparam logic [7:0]  HOP_LOW = 8'd32;          // 1/8 and 7/8 of the fine range
  localparam logic [7:0]  HOP_HIGH = 8'd224;
  localparam logic [7:0]  STEP_RESET = 8'd48;

  // GAIN DESIGN
  // Kp = 0.18 / Kdco and Ki = Kp / 16 (about 3 MHz), with Kdco = K / 4096 in T/32 a cycle per LSB and
  // the gains in 2^-12 LSB per T/32. The expected K is 32 * 128 * 32 * N * 0.025 %, and the fine LSB
  // 0.025 % of f.
  localparam logic [21:0] GAIN_NUMERATOR = 22'd3019899;
  localparam int          KI_SHIFT = 4;

  // BANG-BANG GAIN
  // The tracking gear's step carries a dither of +-D quarter counts, D = ceil(p / 2). In lock, the
  // correlation of theta's sign four and five cycles later with the dither over 32768 cycles gives the p
  // for a proportional loop gain of 0.087 a cycle (1 MHz), D x 2737 / sum. p takes it, but never less than
  // its start value, which holds lock against the measured DCO noise. The integral step follows p at 1/64
  // of the proportional step.
  localparam int          BB_WINDOW = 32768;
  localparam int          BB_WARMUP = 5;
  localparam logic [11:0] BB_NUMERATOR = 12'd2737;
  localparam logic [5:0]  P_MAX = 6'd63;

  function automatic logic [4:0] ratio_of(input logic [1:0] code);
    case (code)
      2'd0:    return 5'd12;
      2'd1:    return 5'd14;
      default: return 5'd16;
    endcase
  endfunction

  function automatic logic [10:0] k_expected(input logic [1:0] code);
    case (code)
      2'd0:    return 11'd393;
      2'd1:    return 11'd459;
      default: return 11'd524;
    endcase
  endfunction

  function automatic logic [5:0] p_start(input logic [1:0] code);
    case (code)
      2'd0:    return 6'd35;
      2'd1:    return 6'd38;
      default: return 6'd40;
    endcase
  endfunction

  // One trim count in the word's fraction, ceil(2^16 / N)
  function automatic logic [12:0] count_word(input logic [1:0] code);
    case (code)
      2'd0:    return 13'd5462;
      2'd1:    return 13'd4682;
      default: return 13'd4096;
    endcase
  endfunction

  function automatic logic [6:0] integral_ratio(input logic [1:0] code);
    case (code)
      2'd0:    return 7'd85;
      2'd1:    return 7'd73;
      default: return 7'd64;
    endcase
  endfunction

  // 4-bit mantissa of 8..15 and an exponent, rounded half up. Values under 16 stay as they are.
  function automatic logic [7:0] normalise(input logic [15:0] value);
    logic [4:0] top;
    logic [5:0] rounded;
    int         position;
    position = 0;
    for (int index = 4; index < 16; index++)
      if (value[index])
        position = index - 3;
    if (position == 0)
      return {4'd0, value[3:0]};
    top = 5'(value >> (position - 1));
    rounded = 6'(({1'b0, top} + 6'd1) >> 1);
    if (rounded[4])
      return {4'(position + 1), 4'd8};
    return {4'(position), rounded[3:0]};
  endfunction

  // States before the ring runs
  function automatic logic starting(input state_t value);
    return value == IDLE || value == BIAS_WAIT;
  endfunction

  // SYNCHRONIZERS
  logic [1:0] reset_sync, ready_sync;
  logic       reset_n, ready_s;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reset_sync <= '0;
      ready_sync <= '0;
    end else begin
      reset_sync <= {reset_sync[0], 1'b1};
      ready_sync <= {ready_sync[0], ready};
    end

  assign reset_n = reset_sync[1];
  assign ready_s = ready_sync[1];

  // REGISTERS
  state_t      state, state_next;
  logic        presets;
  logic [1:0]  nsel_q;
  logic        en, open_loop, overrides, restart, refused, clear_lol;
  logic [1:0]  nsel_request;
  logic [6:0]  band_override;
  logic [7:0]  fine_override;
  logic [15:0] gain0_override, gain1_override;
  logic [15:0] status, kmeas, pherr, gain0_now, gain1_now;
  logic [7:0]  fine_now, fine_q;

  plevane_regs registers (
    .clk(clk), .rst_n(reset_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .status(status), .kmeas(kmeas), .pherr(pherr), .band_now(band), .fine_now(fine_now),
    .gain0_now(gain0_now), .gain1_now(gain1_now),
    .en(en), .nsel(nsel_request), .open_loop(open_loop), .overrides(overrides), .restart(restart),
    .band_override(band_override), .fine_override(fine_override),
    .gain0_override(gain0_override), .gain1_override(gain1_override),
    .refused(refused), .clear_lol(clear_lol)
  );

  // PHASE ERROR
  // q comes from a divider that runs on the ratio at the nsel port, so the decode follows that port. It
  // decodes at both of the port's sources and selects afterwards, to keep the preset select off the path.
  logic [4:0]         ratio, ratio_request;
  logic signed [9:0]  theta_now, theta_running, theta_preset, theta_previous;
  logic signed [10:0] difference, delta;
  logic [9:0]         magnitude;
  logic               near, far;

  assign ratio = ratio_of(nsel);
  assign ratio_request = ratio_of(nsel_request);

  tdc_decode decode (.q(q), .ratio(ratio_of(nsel_q)), .slot(), .split(), .theta(theta_running));
  tdc_decode preset_decode (.q(q), .ratio(ratio_request), .slot(), .split(), .theta(theta_preset));

  assign theta_now = presets ? theta_preset : theta_running;

  assign magnitude  = theta_now < 0 ? 10'(-theta_now) : 10'(theta_now);
  assign near       = magnitude <= 10'd1;
  assign far        = magnitude > 10'(LOL_LIMIT);
  assign difference = 11'(theta_now) - 11'(theta_previous);
  assign delta = difference >= $signed({2'b00, ratio, 4'b0000})  ? difference - $signed({1'b0, ratio, 5'b00000})
               : difference < -$signed({2'b00, ratio, 4'b0000}) ? difference + $signed({1'b0, ratio, 5'b00000})
               :                                                   difference;

  // SEQUENCER STATE
  logic [7:0]         cycle;
  logic [4:0]         window;
  logic [3:0]         changes, changes_next;
  logic               last_sign, crossed;
  logic [2:0]         boost;
  logic [2:0]         far_count;
  logic [2:0]         bit_index;
  logic               upper, extend;
  logic [6:0]         band_q, previous_band;
  logic signed [15:0] sum, sum_next, sum_up, previous_sum;
  logic signed [12:0] band_delta;
  logic [23:0]        integrator, filter_word;
  logic               step_end, measuring, too_fast, unreachable, k_valid, final_steps;
  logic               shift_now, timeout, lock_now, lol_event, lol_restart, rail, hop_up, hop_down, hop_start;
  logic               window_open, window_full, settled, hop_fast;
  logic               restarting;
  logic               load, acquire, track, accumulate, shift;
  logic [6:0]         final_band, band_next;

  // The end band check applies its fine word one cycle after its band, so it has a cycle more.
  assign sum_next  = sum + 16'(delta);
  assign measuring = cycle >= 8'(state == CHECK ? SETTLE_CYCLES + 1 : SETTLE_CYCLES);
  assign final_steps = state == SEARCH && bit_index <= 3'd1;
  assign step_end  = cycle == 8'(state == CHECK ? SEARCH_CYCLES : final_steps ? FINAL_CYCLES - 1 : SEARCH_CYCLES - 1);

  // A search step holds 4 settling and 4 measuring cycles, and the last two, whose trial bands are always
  // neighbours and give the first estimate of a band step, 16 measuring cycles. Delta-theta at N = 16 is
  // compared with 32 (N - 16) a cycle, the phase advance of N fref against 16 fref.
  logic signed [15:0] search_target;

  assign search_target = $signed({4'b0, ratio_request, 7'b0}) - 16'sd2048;
  assign too_fast    = sum_next > (final_steps ? search_target <<< 2 : search_target);
  // The search covers bands 0 to 63 first, whose trial bands lie below 1.2 GHz at every corner. Where it
  // ends in band 63, a second pass covers bands 64 to 127, and band 64 found too fast gives band 63.
  assign final_band  = upper && band_q == 7'd64 && too_fast ? 7'd63
                     : too_fast ? band_q & ~(7'd1 << bit_index) : band_q;
  assign extend      = !upper && final_band == 7'd63;
  assign unreachable = band_q == 7'd0 ? too_fast : sum_next < search_target;

  assign k_valid = !kmeas[15] && {kmeas[14:0], 1'b0} >= 16'(k_expected(nsel_request))
                && kmeas <= 16'({k_expected(nsel_request), 1'b0});

  // GEAR SHIFT
  // The window of 16 reads within |theta| <= 1 must change sign 3 times, so the phase has swung about
  // the lock point and the mean of the applied F holds no drift through the bins. A window without
  // them starts again. A hop holds the acquisition gear for its first 16 cycles before a window opens.
  assign changes_next = changes + 4'(window != 5'd0 && (theta_now > 0) != last_sign);
  assign window_open  = state == ACQUIRE || (state == HOP && cycle >= 8'(HOP_CYCLES - SHIFT_CYCLES));
  assign window_full  = window_open && near && window == 5'(SHIFT_CYCLES - 1);
  // Before a hop's window opens, Ki is twice as large, so the error of the step estimate, a few LSB, is
  // integrated away in about half the time. Four times rang at ff.
  assign hop_fast     = state == HOP && cycle < 8'(HOP_CYCLES - SHIFT_CYCLES);
  assign shift_now    = window_full && changes_next >= 4'(SHIFT_CHANGES);

  // After each entry to TRACK the integral step falls from 64 times its value by halves every 16 cycles,
  // with p doubled meanwhile, so the frequency left by the acquisition gear is pulled in before the
  // gains reach their own values. Override gains apply as they are.
  assign boost   = overrides || state != TRACK || cycle >= 8'(BOOST * BOOST_CYCLES) ? 3'd0
                 : 3'(BOOST - int'(cycle) / BOOST_CYCLES);
  assign settled = boost == 3'd0;
  assign timeout   = cycle == 8'(ACQUIRE_TIMEOUT - 1);
  assign lock_now  = near && window == 5'(LOCK_CYCLES - 1) && settled;
  assign rail      = integrator == '0 || integrator == '1;
  assign lol_event = !lol_restart && ((state == TRACK && ((far && far_count == 3'(LOL_CYCLES - 1)) || rail))
                                       || (state == HOP && cycle == 8'(HOP_LIMIT - 1)));
  // A hop starts on the cycle after theta changed sign, so that the phase lies near the lock point and
  // the noise's wander does not add to the hop's own excursion.
  assign hop_up    = state == TRACK && lock && !overrides && crossed && integrator[23:16] >= HOP_HIGH
                  && band_q != 7'd127;
  assign hop_down  = state == TRACK && lock && !overrides && crossed && integrator[23:16] < HOP_LOW
                  && band_q != 7'd0;

  // A loss of lock restarts the sequence on the next cycle, so that no decision taken from theta in
  // this cycle selects the word that reaches the fine map.
  assign restarting = !en || restart || open_loop || lol_restart;
  assign hop_start  = !restarting && (hop_up || hop_down);

  always_comb begin
    state_next = state;
    if (!en)
      state_next = IDLE;
    else if (restarting)
      state_next = BIAS_WAIT;
    else
      case (state)
        IDLE:      state_next = BIAS_WAIT;
        BIAS_WAIT: if (ready_s) state_next = state_t'(overrides ? ACQUIRE : RELEASE);
        RELEASE:   if (cycle == 8'(RELEASE_CYCLES - 1)) state_next = SEARCH;
        SEARCH:    if (step_end && bit_index == 3'd0 && !extend) state_next = CHECK;
        CHECK:     if (step_end) state_next = state_t'(unreachable ? FAIL : RATIO);
        RATIO:     if (cycle == 8'(DISCARD_CYCLES - 1)) state_next = TRIM_UP;
        TRIM_UP:   if (cycle == 8'(TRIM_CYCLES - 1)) state_next = TRIM_DOWN;
        TRIM_DOWN: if (cycle == 8'(TRIM_CYCLES - 1)) state_next = DESIGN;
        DESIGN:    if (cycle == 8'(DESIGN_CYCLES - 1)) state_next = state_t'(k_valid ? ACQUIRE : FAIL);
        ACQUIRE:   if (shift_now) state_next = TRACK; else if (timeout) state_next = FAIL;
        TRACK:     if (hop_up || hop_down) state_next = HOP;
        HOP:       if (shift_now) state_next = TRACK;
        default:   ;
      endcase
  end

  // DIVISIONS
  // The dividers start on the first cycle of DESIGN from registered sums, and the longest ends within it.
  logic        design_start;
  logic [15:0] gain_quotient, start_quotient;
  logic [7:0]  step_quotient;
  logic [15:0] down_magnitude;
  logic [22:0] step_numerator;

  assign design_start   = state == DESIGN && cycle == 8'd0;
  assign down_magnitude = sum[15] ? 16'(-sum) : 16'(sum);
  assign step_numerator = band_delta[12] ? 23'd0 : {3'b0, band_delta[11:0], 8'b0} + 23'(kmeas[15:1]);

  divider #(.NUMERATOR(22), .DENOMINATOR(16), .QUOTIENT(16)) gain_divider (
    .clk(clk), .rst_n(reset_n), .start(design_start), .numerator(GAIN_NUMERATOR), .denominator(kmeas),
    .quotient(gain_quotient), .busy()
  );

  divider #(.NUMERATOR(31), .DENOMINATOR(16), .QUOTIENT(16)) start_divider (
    .clk(clk), .rst_n(reset_n), .start(design_start), .numerator({down_magnitude, 15'b0}),
    .denominator(kmeas), .quotient(start_quotient), .busy()
  );

  divider #(.NUMERATOR(23), .DENOMINATOR(16), .QUOTIENT(8)) step_divider (
    .clk(clk), .rst_n(reset_n), .start(design_start), .numerator(step_numerator), .denominator(kmeas),
    .quotient(step_quotient), .busy()
  );

  // Integrator start where the two slopes cross zero: F = 64 - 128 S- / K, with 8 fractional bits.
  logic signed [25:0] start_value;
  logic [23:0]        start_word;
  logic [7:0]         gain_normal;

  assign start_value = sum[15] ? 26'sd4194304 + $signed({2'b00, start_quotient, 8'b0})
                               : 26'sd4194304 - $signed({2'b00, start_quotient, 8'b0});
  assign start_word  = start_value < 0 ? 24'd0 : start_value > 26'sd16777215 ? 24'hFFFFFF : start_value[23:0];
  assign gain_normal = normalise(gain_quotient);

  // BANG-BANG GAIN MEASUREMENT
  logic [14:0]        lfsr;
  logic [4:0]         dither_history;
  logic [15:0]        bb_count;
  logic signed [16:0] bb_sum;
  logic               bb_start, bb_pending, p_busy, dithering;
  logic [5:0]         p_quotient;
  logic [15:0]        bb_denominator;
  logic [16:0]        bb_numerator;
  logic [4:0]         dither_size;

  assign dithering = track && !overrides;
  assign bb_start  = dithering && lock && settled && bb_count == 16'(BB_WARMUP + BB_WINDOW);
  assign bb_denominator = bb_sum > 0 ? 16'(bb_sum) : 16'd1;
  assign bb_numerator   = 17'(BB_NUMERATOR) * 17'(dither_size) + 17'(bb_denominator >> 1);

  divider #(.NUMERATOR(17), .DENOMINATOR(16), .QUOTIENT(6)) p_divider (
    .clk(clk), .rst_n(reset_n), .start(bb_start), .numerator(bb_numerator), .denominator(bb_denominator),
    .quotient(p_quotient), .busy(p_busy)
  );

  // GAINS
  logic [3:0] kp_m, kp_e, ki_m, ki_e, kit_m, kit_e;
  logic [5:0] p;
  logic [3:0] design_kp_m, design_kp_e, design_ki_m, design_ki_e, design_kit_m, design_kit_e;
  logic [5:0] design_p, p_next;
  logic [7:0] kit_normal;

  assign {kp_m, kp_e, ki_m, ki_e} = overrides
      ? {gain0_override[3:0], gain0_override[7:4], gain0_override[11:8], gain0_override[15:12]}
      : {design_kp_m, design_kp_e, design_ki_m, design_ki_e};
  assign {kit_m, kit_e} = overrides ? {gain1_override[11:8], gain1_override[15:12]} : {design_kit_m, design_kit_e};
  assign p = overrides ? gain1_override[5:0] : design_p;
  assign gain0_now = {ki_e, ki_m, kp_e, kp_m};
  assign gain1_now = {kit_e, kit_m, 2'b00, p};
  assign dither_size = 5'((design_p + 6'd1) >> 1);

  assign p_next = state == DESIGN || p_quotient < p_start(nsel_request) ? p_start(nsel_request) : p_quotient;
  assign kit_normal = normalise((16'(p_next) * 16'(integral_ratio(nsel_request)) + 16'd2) >> 2);

  // BAND STEPS
  // The learned step of each boundary b (between bands b and b + 1) sits in a direct-mapped store of 16
  // entries, so any 16 neighbouring boundaries are held together. Others use the default from the search.
  logic [15:0]        step_valid;
  logic [2:0]         step_tag [16];
  logic [7:0]         step_value [16];
  logic [7:0]         default_step, step_up, step_down, step_up_next, step_down_next;
  logic [6:0]         hop_boundary, below;
  logic               hop_rising, learn;
  logic [23:0]        hop_before;
  logic signed [24:0] hop_change;
  logic [7:0]         learned_step;

  assign below = band_q - 7'd1;
  assign step_up_next = step_valid[band_q[3:0]] && step_tag[band_q[3:0]] == band_q[6:4]
                      ? step_value[band_q[3:0]] : default_step;
  assign step_down_next = step_valid[below[3:0]] && step_tag[below[3:0]] == below[6:4]
                        ? step_value[below[3:0]] : default_step;

  assign hop_change   = hop_rising ? $signed({1'b0, hop_before}) - $signed({1'b0, integrator})
                                   : $signed({1'b0, integrator}) - $signed({1'b0, hop_before});
  assign learned_step = hop_change < 0 ? 8'd0
                      : hop_change >= 25'sd16744448 ? 8'd255
                      : 8'((hop_change + 25'sd32768) >>> 16);

  // FILTER CONTROL
  // The word's source follows the present state and registered counts only. theta reaches the fine map
  // through the filter's arithmetic alone.
  logic [23:0] load_word;
  logic [7:0]  fixed_fine;

  always_comb begin
    fixed_fine = SEARCH_FINE;
    if (!restarting)
      case (state)
        BIAS_WAIT: if (ready_s && overrides) fixed_fine = fine_override;
        CHECK:     if (!step_end) fixed_fine = band_q == 7'd0 ? 8'd0 : 8'd255;
        RATIO:     if (cycle == 8'(DISCARD_CYCLES - 1)) fixed_fine = SEARCH_FINE + TRIM_STEP;
        TRIM_UP:   fixed_fine = cycle == 8'(TRIM_CYCLES - 1) ? SEARCH_FINE - TRIM_STEP : SEARCH_FINE + TRIM_STEP;
        TRIM_DOWN,
        DESIGN:    fixed_fine = SEARCH_FINE - TRIM_STEP;
        default:   ;
      endcase
  end

  always_comb begin
    load = 1'b1;
    acquire = 1'b0;
    track = 1'b0;
    accumulate = 1'b0;
    shift = 1'b0;
    load_word = {fixed_fine, 16'h0000};
    if (!restarting)
      case (state)
        DESIGN:
          if (cycle == 8'(DESIGN_CYCLES - 1) && k_valid)
            load_word = start_word;
        ACQUIRE, HOP: begin
          load = 1'b0;
          acquire = 1'b1;
          accumulate = window_open && near && !window_full;
          shift = shift_now;
        end
        TRACK:
          if (hop_up)
            load_word = integrator < {step_up, 16'h0000} ? 24'd0 : integrator - {step_up, 16'h0000};
          else if (hop_down)
            load_word = integrator > ~{step_down, 16'h0000} ? 24'hFFFFFF : integrator + {step_down, 16'h0000};
          else begin
            load = 1'b0;
            track = 1'b1;
          end
        FAIL:
          load = 1'b0;
        default: ;
      endcase
  end

  // PROPORTIONAL STEP
  // The step's whole trim counts join the word, so that a step carries into F, and the quarter cell takes
  // the rest, 0 to 3 quarter counts. Both words come from registers, and theta's sign only selects between
  // their codes.
  logic signed [7:0]  dither, step_raise, step_lower;
  logic [5:0]         p_track;
  logic [23:0]        word_raise, word_lower, word_a;
  logic signed [5:0]  quarter_raise, quarter_lower, step_a;
  logic [12:0]        count_size;

  assign p_track = settled ? p : p > P_MAX / 2 ? P_MAX : {p[4:0], 1'b0};
  assign dither = !overrides ? (lfsr[0] ? 8'(dither_size) : -8'(dither_size)) : 8'sd0;
  assign step_raise = $signed({2'b00, p_track}) + dither;
  assign step_lower = -$signed({2'b00, p_track}) + dither;
  assign count_size = count_word(nsel_request);

  function automatic logic [23:0] stepped(input logic [23:0] value, input logic signed [7:0] step_value,
                                          input logic [12:0] size);
    logic signed [5:0]  counts;
    logic signed [25:0] sum;
    counts = 6'(step_value >>> 2);
    sum = $signed({2'b00, value}) + 26'(counts) * $signed({13'd0, size});
    return sum < 0 ? 24'd0 : sum > 26'sd16777215 ? 24'hFFFFFF : sum[23:0];
  endfunction

  assign word_raise    = stepped(integrator, step_raise, count_size);
  assign word_lower    = stepped(integrator, step_lower, count_size);
  assign quarter_raise = 6'(step_raise[1:0]);
  assign quarter_lower = 6'(step_lower[1:0]);
  assign word_a = track ? word_raise : filter_word;
  assign step_a = track ? quarter_raise : 6'sd0;

  loop_filter filter (
    .clk(clk), .rst_n(reset_n), .load(load), .load_word(load_word), .acquire(acquire), .track(track),
    .accumulate(accumulate), .shift(shift), .theta(theta_now),
    .kp_m(kp_m), .kp_e(kp_e), .ki_m(ki_m), .ki_e(hop_fast ? ki_e + HOP_KI_SHIFT : ki_e), .kit_m(kit_m),
    .kit_e(kit_e), .boost(boost), .wide(track && !near),
    .word(filter_word), .integrator(integrator)
  );

  // OUTPUT CODES
  logic [1:0]  nsel_next;
  logic [30:0] th_next, th_q, th_preset;
  logic [3:0]  m_next, m_q, m_preset;
  logic [4:0]  j_next, j_q, j_preset, u_next, u_q, u_preset;
  logic        dco_en_q, bias_en_q;

  // The search runs at N = 16 from BIAS_WAIT to the end of CHECK, unless overrides are on.
  assign nsel_next = !overrides && (restarting || starting(state) || state == RELEASE || state == SEARCH
                                    || (state == CHECK && !step_end))
                   ? 2'd2 : nsel_request;

  always_comb begin
    band_next = band_q;
    if (restarting || state == IDLE || (state == BIAS_WAIT && !(ready_s && overrides)))
      band_next = SEARCH_START;
    else if (state == BIAS_WAIT)
      band_next = band_override;
    else if (state == SEARCH && step_end)
      band_next = bit_index != 3'd0 ? final_band | (7'd1 << (bit_index - 3'd1)) : extend ? 7'd96 : final_band;
    else if (hop_start)
      band_next = hop_up ? band_q + 7'd1 : band_q - 7'd1;
  end

  logic [30:0] th_a, th_b;
  logic [3:0]  m_a, m_b;
  logic [4:0]  j_a, j_b, u_a, u_b;
  logic        lower;

  fine_map map (
    .word(word_a), .ratio(ratio_of(nsel_next)), .step(step_a),
    .th(th_a), .m(m_a), .j(j_a), .u(u_a)
  );

  fine_map lower_map (
    .word(word_lower), .ratio(ratio_of(nsel_next)), .step(quarter_lower),
    .th(th_b), .m(m_b), .j(j_b), .u(u_b)
  );

  // theta is never zero, so its sign bit alone gives the direction
  assign lower = track && !theta_now[9];

  // The whole step applied, for the benches
  logic signed [7:0] step;
  assign step = !track ? 8'sd0 : lower ? step_lower : step_raise;
  assign {th_next, m_next, j_next, u_next} = lower ? {th_b, m_b, j_b, u_b} : {th_a, m_a, j_a, u_a};

  // With the loop open the presets reach the blocks without waiting for a clock, so the DCO can run on
  // them from power-up, also while the logic is held in reset. With overrides on they stay until the
  // sequencer leaves BIAS_WAIT, because the loop bench gives the logic no clock edge out of reset before
  // it closes the loop.
  fine_map preset_map (
    .word({fine_override, 16'h0000}), .ratio(ratio_request), .step(6'sd0),
    .th(th_preset), .m(m_preset), .j(j_preset), .u(u_preset)
  );

  assign presets = open_loop || (overrides && state == BIAS_WAIT);

  assign band    = presets ? band_override : band_q;
  assign th      = presets ? th_preset : th_q;
  assign m       = presets ? m_preset : m_q;
  assign j       = presets ? j_preset : j_q;
  assign u       = presets ? u_preset : u_q;
  assign nsel    = presets ? nsel_request : nsel_q;
  assign dco_en  = presets || dco_en_q;
  assign bias_en = presets || bias_en_q;

  assign fine_now = presets ? fine_override : fine_q;
  assign status = {4'b0, 4'(state), 3'b0, tracking, refused, cal_fail, lol, lock};
  assign pherr  = 16'(theta);

  // SEQUENCER REGISTERS
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state          <= BIAS_WAIT;
      cycle          <= '0;
      window         <= '0;
      changes        <= '0;
      last_sign      <= 1'b0;
      crossed        <= 1'b0;
      far_count      <= '0;
      bit_index      <= '0;
      upper          <= 1'b0;
      band_q         <= SEARCH_START;
      previous_band  <= '0;
      sum            <= '0;
      sum_up         <= '0;
      previous_sum   <= '0;
      band_delta     <= '0;
      kmeas          <= '0;
      theta_previous <= '0;
      {design_kp_m, design_kp_e, design_ki_m, design_ki_e} <= {4'd11, 4'd9, 4'd11, 4'd4};
      {design_kit_m, design_kit_e} <= {4'd9, 4'd6};
      design_p       <= 6'd36;
      default_step   <= STEP_RESET;
      step_valid     <= '0;
      for (int index = 0; index < 16; index++) begin
        step_tag[index]   <= '0;
        step_value[index] <= '0;
      end
      step_up        <= STEP_RESET;
      step_down      <= STEP_RESET;
      hop_boundary   <= '0;
      hop_rising     <= 1'b0;
      hop_before     <= '0;
      learn          <= 1'b0;
      lfsr           <= 15'h7FFF;
      dither_history <= '0;
      bb_count       <= '0;
      bb_sum         <= '0;
      bb_pending     <= 1'b0;
      lock           <= 1'b0;
      lol            <= 1'b0;
      lol_restart    <= 1'b0;
      cal_fail       <= 1'b0;
      tracking       <= 1'b0;
      th_q           <= '0;
      m_q            <= '0;
      j_q            <= '0;
      u_q            <= '0;
      nsel_q         <= 2'd2;
      dco_en_q       <= 1'b0;
      bias_en_q      <= 1'b0;
      fine_q         <= '0;
      theta          <= '0;
    end else begin
      state <= state_next;

      // counters
      if (state_next != state || (state == SEARCH && step_end) || (state == CHECK && step_end))
        cycle <= '0;
      else if (cycle != '1)
        cycle <= cycle + 8'd1;

      if (state_next != state)
        window <= '0;
      else if (window_open)
        window <= near && !window_full ? window + 5'd1 : 5'd0;
      else if (state == TRACK)
        window <= near ? (window == 5'(LOCK_CYCLES - 1) ? window : window + 5'd1) : 5'd0;
      else
        window <= '0;
      changes   <= window_open && near && !window_full && state_next == state ? changes_next : 4'd0;
      last_sign <= theta_now > 0;
      crossed   <= (theta_now > 0) != last_sign;

      far_count <= state == TRACK && state_next == TRACK && far ? far_count + 3'd1 : 3'd0;

      // band search and trim sums
      theta_previous <= theta_now;
      if (state == SEARCH || state == CHECK || state == TRIM_UP || state == TRIM_DOWN)
        sum <= measuring ? sum_next : 16'sd0;

      if (state == SEARCH && step_end) begin
        previous_sum  <= sum_next;
        previous_band <= band_q;
        bit_index     <= bit_index == 3'd0 ? SEARCH_BITS : bit_index - 3'd1;
        if (bit_index == 3'd0)
          upper <= 1'b1;
        if (bit_index == 3'd0)
          band_delta <= band_q > previous_band ? 13'(sum_next - previous_sum) : 13'(previous_sum - sum_next);
      end else if (state_next == SEARCH && state != SEARCH)
      begin
        bit_index <= SEARCH_BITS;
        upper     <= 1'b0;
      end

      if (state == TRIM_UP && state_next == TRIM_DOWN)
        sum_up <= sum_next;
      if (state == TRIM_DOWN && state_next == DESIGN) begin
        sum   <= sum_next;
        kmeas <= sum_up - sum_next;
      end

      // gains
      if (state == DESIGN && state_next == ACQUIRE) begin
        design_kp_m  <= gain_normal[3:0];
        design_kp_e  <= gain_normal[7:4];
        design_ki_m  <= gain_normal[3:0];
        design_ki_e  <= gain_normal[7:4] - 4'(KI_SHIFT);
        default_step <= step_quotient;
      end
      if (state == DESIGN && state_next == ACQUIRE || bb_pending && !p_busy) begin
        design_p     <= p_next;
        design_kit_m <= kit_normal[3:0];
        design_kit_e <= kit_normal[7:4];
      end

      // bang-bang gain
      if (dithering) begin
        lfsr           <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
        dither_history <= {dither_history[3:0], lfsr[0]};
      end
      if (!dithering || !lock || !settled || bb_start) begin
        bb_count <= '0;
        bb_sum   <= '0;
      end else begin
        bb_count <= bb_count + 16'd1;
        if (bb_count >= 16'(BB_WARMUP))
          bb_sum <= bb_sum + (dither_history[3] == dither_history[4] ? (dither_history[3] == (theta_now > 0)
                                                                         ? 17'sd1 : -17'sd1) : 17'sd0);
      end
      if (bb_start)
        bb_pending <= 1'b1;
      else if (!p_busy)
        bb_pending <= 1'b0;

      // band hops
      step_up   <= step_up_next;
      step_down <= step_down_next;
      if (hop_start) begin
        hop_rising   <= hop_up;
        hop_boundary <= hop_up ? band_q : band_q - 7'd1;
        hop_before   <= integrator;
      end
      learn <= state == HOP && state_next == TRACK;
      if (state == RELEASE && state_next == SEARCH)
        step_valid <= '0;
      else if (learn) begin
        default_step                  <= learned_step;
        step_valid[hop_boundary[3:0]] <= 1'b1;
        step_tag[hop_boundary[3:0]]   <= hop_boundary[6:4];
        step_value[hop_boundary[3:0]] <= learned_step;
      end

      // flags
      if (starting(state_next) || state_next == FAIL || lol_event)
        lock <= 1'b0;
      else if (state == TRACK && lock_now)
        lock <= 1'b1;
      lol_restart <= lol_event;
      if (lol_event)
        lol <= 1'b1;
      else if (clear_lol)
        lol <= 1'b0;
      if (state_next == FAIL)
        cal_fail <= 1'b1;
      else if (starting(state_next))
        cal_fail <= 1'b0;
      tracking <= state_next == TRACK;

      // outputs
      band_q    <= band_next;
      th_q      <= th_next;
      m_q       <= m_next;
      j_q       <= j_next;
      u_q       <= u_next;
      nsel_q    <= nsel_next;
      dco_en_q  <= !starting(state_next);
      bias_en_q <= state_next != IDLE;
      fine_q    <= filter_word[23:16];
      theta     <= theta_now;
    end

endmodule
