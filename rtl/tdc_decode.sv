// Phase error of one TDC word, in units of T/32 from the lock point.
`timescale 1ps/1ps

module tdc_decode (
  input  logic [16:0]       q,
  input  logic [4:0]        ratio,     // N
  output logic [2:0]        slot,
  output logic              split,
  output logic signed [9:0] theta
);

  logic [7:0] phases;
  logic [3:0] state, state4;

  assign phases = q[7:0];
  assign split  = q[8];
  assign state  = q[12:9];
  assign state4 = q[16:13];

  // SLOT
  // The slot whose ideal code (p(i) to p(i-3) high) is nearest in Hamming distance wins, so one bubble
  // is absorbed. Ties occur only at slot edges and go to the slot with the 1-to-0 edge at p(i).
  function automatic logic [7:0] slot_code(input int index);
    slot_code = '0;
    for (int back = 0; back < 4; back++)
      slot_code[(index - back + 8) % 8] = 1'b1;
  endfunction

  always_comb begin
    logic [4:0] rank, best;
    logic [7:0] mismatch;
    best = '0;
    slot = '0;
    for (int index = 0; index < 8; index++) begin
      mismatch = phases ^ slot_code(index);
      rank = {4'(8 - $countones(mismatch)), phases[index] & ~phases[(index + 1) % 8]};
      if (rank > best) begin
        best = rank;
        slot = 3'(index);
      end
    end
  end

  // PHASE
  // The lock point lies tau_s (2 units) before p4 rises in state N/2. One correction of 32N is enough
  // for any state code, valid or not.
  logic [4:0]         cycle, centre;
  logic signed [11:0] offset, half;

  assign cycle  = slot[2] ? {1'b0, state} : {1'b0, state4} + 5'd1;
  assign centre = slot == 3'd3 ? (split ? 5'd15 : 5'd13) : {slot, 2'b10};
  assign half   = $signed({3'b000, ratio, 4'b0000});
  assign offset = $signed({2'b00, cycle, 5'b00000}) + $signed({7'b0, centre}) - half - 12'sd14;
  assign theta  = offset >= half   ? 10'(offset - 2 * half)
                : offset < -half   ? 10'(offset + 2 * half)
                :                    offset[9:0];

endmodule
