// Plevane loop logic, clocked by the reference.
`timescale 1ps/1ps

module plevane_ctrl (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [16:0]       q,          // TDC word, read one reference edge after its capture
  input  logic [1:0]        nsel,       // N = 12, 14, 16, and 3 acts as 2
  input  logic              ovr_en,     // enter acquisition from the presets below
  input  logic              open_loop,  // hold the presets on the outputs and keep the loop open
  input  logic [5:0]        ovr_band,
  input  logic [7:0]        ovr_fine,   // integrator preset, whole LSB
  input  logic [3:0]        ovr_kp_m,   // acquisition gains M * 2^E in 1/256 LSB per T/32
  input  logic [3:0]        ovr_kp_e,
  input  logic [3:0]        ovr_ki_m,
  input  logic [3:0]        ovr_ki_e,
  input  logic [2:0]        ovr_p,      // tracking step in trim counts, above 4 acts as 4
  input  logic [3:0]        ovr_kit_m,  // tracking integral step M * 2^E in 2^-16 LSB
  input  logic [3:0]        ovr_kit_e,
  output logic [5:0]        band,
  output logic [30:0]       th,
  output logic [3:0]        m,
  output logic [4:0]        j,
  output logic [1:0]        nsel_out,   // N = 16 in reset, the band search's ratio
  output logic              dco_en,
  output logic              bias_en,
  output logic              tracking,   // gear
  output logic              lock,
  output logic signed [9:0] theta       // last phase error in T/32
);

  // SEQUENCER
  // Bias wait, band search and gain trim hold no logic yet. The override enters acquisition from IDLE,
  // and a low ovr_en returns there.
  typedef enum logic [2:0] {
    IDLE, BIAS_WAIT, BAND_SEARCH, GAIN_TRIM, ACQUIRE, TRACK
  } state_t;

  state_t state, state_next;
  logic   shift, settled;

  always_comb
    if (!ovr_en || open_loop)
      state_next = IDLE;
    else
      case (state)
        IDLE:    state_next = ACQUIRE;
        ACQUIRE: state_next = state_t'(shift ? TRACK : ACQUIRE);
        TRACK:   state_next = TRACK;
        default: state_next = IDLE;
      endcase

  // RATIO
  // q comes from a divider that runs on nsel_out, so the decode follows the registered ratio
  logic [4:0] ratio;

  always_comb
    case (nsel_out)
      2'd0:    ratio = 5'd12;
      2'd1:    ratio = 5'd14;
      default: ratio = 5'd16;
    endcase

  // GAINS
  logic [3:0] kp_m, kp_e, ki_m, ki_e, kit_m, kit_e;
  logic [2:0] p;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {kp_m, kp_e, ki_m, ki_e, kit_m, kit_e} <= '0;
      p <= '0;
    end else if (state == IDLE) begin
      {kp_m, kp_e, ki_m, ki_e} <= {ovr_kp_m, ovr_kp_e, ovr_ki_m, ovr_ki_e};
      {kit_m, kit_e} <= {ovr_kit_m, ovr_kit_e};
      p <= ovr_p;
    end

  // DATAPATH
  logic signed [9:0] theta_now;
  logic [23:0]       word;
  logic signed [3:0] step;
  logic [30:0]       th_next;
  logic [3:0]        m_next;
  logic [4:0]        j_next;

  tdc_decode decode (
    .q(q), .ratio(ratio), .slot(), .split(), .theta(theta_now)
  );

  loop_filter filter (
    .clk(clk), .rst_n(rst_n), .preset(state == IDLE), .tracking(state == TRACK),
    .preset_fine(ovr_fine), .theta(theta_now),
    .kp_m(kp_m), .kp_e(kp_e), .ki_m(ki_m), .ki_e(ki_e), .p(p), .kit_m(kit_m), .kit_e(kit_e),
    .word(word), .step(step), .shift(shift), .settled(settled)
  );

  fine_map map (
    .word(word), .ratio(ratio), .step(step), .th(th_next), .m(m_next), .j(j_next)
  );

  // OPEN-LOOP CODES
  // With the loop open the presets reach the blocks without waiting for a clock, so the DCO can run on
  // them from power-up, also while the logic is held in reset.
  logic [30:0] th_open;
  logic [3:0]  m_open;
  logic [4:0]  j_open;

  fine_map open_map (
    .word({ovr_fine, 16'h0000}), .ratio(ratio), .step(4'sd0), .th(th_open), .m(m_open), .j(j_open)
  );

  // OUTPUTS
  logic [5:0]  band_reg;
  logic [30:0] th_reg;
  logic [3:0]  m_reg;
  logic [4:0]  j_reg;
  logic        dco_en_reg, bias_en_reg;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      band_reg    <= '0;
      th_reg      <= '0;
      m_reg       <= '0;
      j_reg       <= '0;
      nsel_out    <= 2'd2;
      dco_en_reg  <= 1'b0;
      bias_en_reg <= 1'b0;
      tracking    <= 1'b0;
      lock        <= 1'b0;
      theta       <= '0;
    end else begin
      state       <= state_next;
      band_reg    <= ovr_band;
      th_reg      <= th_next;
      m_reg       <= m_next;
      j_reg       <= j_next;
      nsel_out    <= nsel == 2'd3 ? 2'd2 : nsel;
      dco_en_reg  <= 1'b1;
      bias_en_reg <= 1'b1;
      tracking    <= state_next == TRACK;
      lock        <= state_next == TRACK && (lock || settled);
      theta       <= theta_now;
    end

  assign band    = open_loop ? ovr_band : band_reg;
  assign th      = open_loop ? th_open : th_reg;
  assign m       = open_loop ? m_open : m_reg;
  assign j       = open_loop ? j_open : j_reg;
  assign dco_en  = open_loop | dco_en_reg;
  assign bias_en = open_loop | bias_en_reg;

endmodule
