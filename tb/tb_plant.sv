// Phase-domain DCO, divider and TDC at the reference rate, around which the testbench closes the loop.
`timescale 1ps/1ps

module tb_plant (
  input  logic        clk,
  input  logic [6:0]  band,
  input  logic [30:0] th,
  input  logic [3:0]  m,
  input  logic [4:0]  j,
  input  logic [4:0]  u,
  input  logic [1:0]  nsel,
  input  logic        dco_en,
  output logic [16:0] q
);

  localparam real F_REFERENCE = 50.0e6;

  // SETTINGS
  real band_hz [128];
  real scale = 1.0;            // whole table, for corners
  real drift = 1.0;            // slow change, for temperature
  real lsb = 0.00025;          // fine LSB as a share of f
  real jump_at = 1.0e9;        // fine value from which jump_lsb is added, a gap in the fine range
  real jump_lsb = 0.0;
  real noise_ps = 0.0;         // white jitter of the sampled phase, rms
  int  seed = 1;
  real ring_start = 190.0e-9;  // dco_en to the ring's first edge, the release of the ring's reset path

  // STATE
  real         phase = 0.3;    // divider phase in DCO cycles, modulo N
  real         old_hz = 0.0;
  real         now_hz = 0.0;
  logic [16:0] captured = '0;
  int          ratio = 16;
  realtime     enabled_at = -1.0;

  initial q = '0;

  task automatic uniform_table(input real first_hz, input real step_hz);
    for (int index = 0; index < 128; index++)
      band_hz[index] = first_hz + step_hz * index;
  endtask

  // The fine value that the DAC delivers on average over a reference cycle, in LSB, with the trim cells
  // and the quarter cell at their rest counts taken as zero.
  function automatic real fine_value(input logic [30:0] units, input logic [3:0] pwm, input logic [4:0] trims,
                                     input logic [4:0] quarters, input int n);
    return 8.0 * $countones(units) + 8.0 * pwm / n + 1.0 * trims / n + quarters / (4.0 * n) - 8.0 / n - 0.125;
  endfunction

  function automatic real frequency(input logic [6:0] code, input real value, input logic enabled);
    real shaped;
    if (enabled !== 1'b1)
      return 0.0;
    shaped = value >= jump_at ? value + jump_lsb : value;
    return band_hz[code] * scale * drift * (1.0 + lsb * (shaped - 128.0));
  endfunction

  function automatic int ratio_of(input logic [1:0] code);
    return code == 2'd0 ? 12 : code == 2'd1 ? 14 : 16;
  endfunction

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

  // Frequency of the present codes, for the checks.
  function automatic real present_hz();
    if ($isunknown(band) || $isunknown(th) || $isunknown(m) || $isunknown(j) || $isunknown(u))
      return 0.0;
    return frequency(band, fine_value(th, m, j, u, ratio_of(nsel)), dco_en);
  endfunction

  // Codes registered at an edge reach the DCO half a cycle later. The logic reads the TDC word of an
  // edge on the next edge.
  always @(posedge clk) begin
    real sampled, jitter;
    int  cycle, tick;
    #1;
    if (dco_en !== 1'b1)
      enabled_at = -1.0;
    else if (enabled_at < 0.0)
      enabled_at = $realtime;
    // the ring runs once its release has passed since dco_en rose
    now_hz = enabled_at >= 0.0 && ($realtime - enabled_at) * 1.0e-12 >= ring_start - 1.0e-12 ? present_hz() : 0.0;
    ratio = ratio_of(nsel === 2'bxx ? 2'd2 : nsel);
    phase = phase + (0.5 * old_hz + 0.5 * now_hz) / F_REFERENCE;
    phase = phase - ratio * $floor(phase / ratio);
    old_hz = now_hz;
    jitter = noise_ps > 0.0 ? $dist_normal(seed, 0, $rtoi(noise_ps * 1000.0)) * 1.0e-15 * now_hz : 0.0;
    sampled = phase + jitter;
    sampled = sampled - ratio * $floor(sampled / ratio);
    cycle = $rtoi($floor(sampled));
    tick = $rtoi($floor((sampled - cycle) * 64.0));
    q = captured;
    captured = tdc_code(ratio, cycle, tick);
  end

endmodule
