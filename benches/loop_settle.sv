// Settling-run logic: the loop's logic with the behavioural divider and the fitted DCO word.
`timescale 1ps/1ps

// DCO WORD
// The behavioural DCO's frequency in steps of the word around the preset's mean, from the latched codes and
// the windows of the present divider state. Cell weights are in 2^-12 LSB, LSB_WORDS in 2^-12 word steps.
module settle_dac_word #(
  parameter int     BAND = 0,
  parameter longint PRESET = 0,
  parameter longint UNIT = 32768,
  parameter longint PWM = 32768,
  parameter longint TRIM = 4096,
  parameter longint QUARTER = 1024,
  parameter longint LSB_WORDS = 4096,
  parameter longint BAND_WORDS = 0,
  parameter int     WIDTH = 20
) (
  input  logic [6:0]       band,
  input  logic [30:0]      th,
  input  logic [3:0]       m,
  input  logic [4:0]       j,
  input  logic [4:0]       u,
  input  logic [3:0]       s4,
  input  logic             ld,
  output logic [WIDTH-1:0] word
);
  localparam longint MIDDLE = 64'(1) << (WIDTH - 1);
  localparam longint TOP = (64'(1) << WIDTH) - 1;

  logic [6:0]  band_held;
  logic [30:0] th_held;
  logic [3:0]  m_held;
  logic [4:0]  j_held, u_held;
  logic        loaded;
  longint      value, offset, level;

  // The latches follow the codes until the first load, as the transistor DACs take the presets at their
  // operating point.
  initial loaded = 1'b0;

  always @(posedge ld) loaded <= 1'b1;

  always @* if (ld || !loaded) begin
    band_held = band;
    th_held = th;
    m_held = m;
    j_held = j;
    u_held = u;
  end

  always @* begin
    value = UNIT * $countones(th_held) + ((s4 < m_held) ? PWM : 0) + ((s4 < ((j_held + 1) >> 1)) ? TRIM : 0)
          + ((s4 < (j_held >> 1)) ? TRIM : 0) + ((s4 < u_held) ? QUARTER : 0);
    offset = (value - PRESET) * LSB_WORDS + (longint'(band_held) - BAND) * BAND_WORDS * 4096;
    level = MIDDLE + ((offset + (64'(1) << 23)) >>> 24);
    word = WIDTH'(level < 0 ? 0 : level > TOP ? TOP : level);
  end
endmodule

// TOP
module settle_top #(
  parameter int          NSEL = 2,
  parameter int          BAND = 32,
  parameter int          FINE = 128,
  parameter logic [15:0] GAIN0 = 16'h68AD,
  parameter logic [15:0] GAIN1 = 16'h8810,
  parameter longint      PRESET = 0,
  parameter longint      PWM = 32768,
  parameter longint      TRIM = 4096,
  parameter longint      QUARTER = 1024,
  parameter longint      LSB_WORDS = 4096,
  parameter longint      BAND_WORDS = 0
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               open_loop,
  input  logic               p0,
  input  logic               p4,
  input  logic               window,     // the TDC looks at its inputs while it is high
  input  logic [16:0]        q,
  output logic [19:0]        word,
  output logic [3:0]         s_tdc,
  output logic [3:0]         s4_tdc,
  output logic               fb,
  output logic               tracking,
  output logic               lock,
  output logic signed [9:0]  theta
);

  logic [6:0]  band;
  logic [30:0] th;
  logic [3:0]  m;
  logic [4:0]  j, u;
  logic [1:0]  nsel;
  logic [3:0]  s, s4;

  scaffold_div div (.p0(p0), .p4(p4), .nsel(nsel), .s(s), .s4(s4), .fb(fb));

  // STATE TO THE TDC
  // The state reaches the TDC's flops only around the reference edge, so that the analog side sees no
  // event between samples.
  always @* if (window) begin
    s_tdc = s;
    s4_tdc = s4;
  end

  loop_top #(
    .NSEL(NSEL), .GAIN0(GAIN0), .GAIN1(GAIN1)
  ) logic_under_test (
    .clk(clk), .rst_n(rst_n), .open_loop(open_loop), .q(q),
    .band_preset(7'(BAND)), .fine_preset(8'(FINE)),
    .band(band), .th(th), .m(m), .j(j), .u(u), .nsel(nsel), .dco_en(), .bias_en(),
    .tracking(tracking), .lock(lock), .theta(theta)
  );

  settle_dac_word #(
    .BAND(BAND), .PRESET(PRESET), .PWM(PWM), .TRIM(TRIM), .QUARTER(QUARTER), .LSB_WORDS(LSB_WORDS),
    .BAND_WORDS(BAND_WORDS)
  ) dac (.band(band), .th(th), .m(m), .j(j), .u(u), .s4(s4), .ld(fb), .word(word));

endmodule
