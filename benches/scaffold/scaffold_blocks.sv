// Behavioural divider, TDC and DAC word used only while the loop is brought up.
`timescale 1ps/1ps

// DIVIDER
module scaffold_div (
  input  logic       p0,
  input  logic       p4,
  input  logic [1:0] nsel,
  output logic [3:0] s,
  output logic [3:0] s4,
  output logic       fb
);
  logic [3:0] last;

  assign last = (nsel == 2'd0) ? 4'd11 : (nsel == 2'd1) ? 4'd13 : 4'd15;

  initial begin
    s = 4'd0;
    s4 = 4'd0;
    fb = 1'b0;
  end

  // an unknown state or ratio falls back to state 0, as the transistor counter recovers
  always @(posedge p0)
    if (s < last)
      s <= s + 4'd1;
    else
      s <= 4'd0;

  always @(posedge p4) begin
    s4 <= s;
    fb <= (s == last);
  end
endmodule

// TDC
module scaffold_tdc #(
  parameter int TAU_S_PS = 78
) (
  input  logic        ref_clk,
  input  logic [7:0]  p,
  input  logic [3:0]  s,
  input  logic [3:0]  s4,
  output logic [16:0] q
);
  initial q = '0;

  always @(posedge ref_clk) begin
    q[7:0]   <= p;
    q[12:9]  <= s;
    q[16:13] <= s4;
  end

  // split flop samples p4 a replica delay after the reference edge
  always @(posedge ref_clk) begin
    #(TAU_S_PS);
    q[8] <= p[4];
  end
endmodule

// DAC WORD
// The DCO's frequency in units of 25 kHz above 400 MHz, from the latched codes and the windows.
module scaffold_dac_word #(
  parameter int BAND0_KHZ = 450000,
  parameter int BAND_STEP_KHZ = 9000,
  parameter int LSB_HZ = 175000
) (
  input  logic [6:0]  band,
  input  logic [30:0] th,
  input  logic [3:0]  m,
  input  logic [4:0]  j,
  input  logic [4:0]  u,
  input  logic [3:0]  s4,
  input  logic        ld,
  output logic [15:0] word
);
  logic [6:0]  band_held;
  logic [30:0] th_held;
  logic [3:0]  m_held;
  logic [4:0]  j_held, u_held;
  integer      units, lsbs;
  longint      hz;

  initial begin
    band_held = '0;
    th_held = '0;
    m_held = '0;
    j_held = '0;
    u_held = '0;
  end

  always @* if (ld) begin
    band_held = band;
    th_held = th;
    m_held = m;
    j_held = j;
    u_held = u;
  end

  always @* begin
    units = $countones(th_held) + ((s4 < m_held) ? 1 : 0);
    lsbs = 8 * units + ((s4 < ((j_held + 1) >> 1)) ? 1 : 0) + ((s4 < (j_held >> 1)) ? 1 : 0);
    hz = longint'(BAND0_KHZ + BAND_STEP_KHZ * band_held) * 1000 + longint'(LSB_HZ) * lsbs
       + ((s4 < u_held) ? longint'(LSB_HZ) / 4 : 0);
    word = 16'((hz - 400_000_000) / 25_000);
  end
endmodule
