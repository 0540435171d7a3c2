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
  // is absorbed. Ties occur only at slot edges and go to the slot with the 1-to-0 edge at p(i), then to
  // the lowest slot. The rule is evaluated for all 256 codes at elaboration, because a search written
  // out in gates took 14 ns at the slow corner.
  function automatic logic [767:0] slot_table();
    logic [767:0] table_bits;
    logic [7:0]   code, ideal;
    logic [4:0]   rank, best;
    logic [2:0]   found;
    table_bits = '0;
    for (int value = 0; value < 256; value++) begin
      code = 8'(value);
      best = '0;
      found = '0;
      for (int index = 0; index < 8; index++) begin
        ideal = '0;
        for (int back = 0; back < 4; back++)
          ideal[(index - back + 8) % 8] = 1'b1;
        rank = {4'(8 - $countones(code ^ ideal)), code[index] & ~code[(index + 1) % 8]};
        if (rank > best) begin
          best = rank;
          found = 3'(index);
        end
      end
      table_bits[3 * value +: 3] = found;
    end
    return table_bits;
  endfunction

  localparam logic [767:0] SLOTS = slot_table();

  assign slot = SLOTS[3 * phases +: 3];

  // PHASE
  // The lock point lies tau_s (2 units) before p4 rises in state N/2, and a slot's centre is 2 units
  // into it, or 1 unit either side of the split in slot 3. theta is 32 c + r, where r (0..31) and the
  // borrow b come from the centre less 14, and c = ((cycle - b) mod N) - N/2, so no wide wrap is needed.
  // The whole cycle is s in slots 4 to 7, where b is 0, and s4 + 1 in slots 0 to 3. The three possible
  // values of c are formed from the state bits while the slot is decoded.
  logic [4:0] remainder;
  logic       borrow;

  always_comb
    case ({slot, split})
      4'b0000, 4'b0001: {borrow, remainder} = {1'b1, 5'd20};
      4'b0010, 4'b0011: {borrow, remainder} = {1'b1, 5'd24};
      4'b0100, 4'b0101: {borrow, remainder} = {1'b1, 5'd28};
      4'b0110:          {borrow, remainder} = {1'b1, 5'd31};
      4'b0111:          {borrow, remainder} = {1'b0, 5'd1};
      4'b1000, 4'b1001: {borrow, remainder} = {1'b0, 5'd4};
      4'b1010, 4'b1011: {borrow, remainder} = {1'b0, 5'd8};
      4'b1100, 4'b1101: {borrow, remainder} = {1'b0, 5'd12};
      default:          {borrow, remainder} = {1'b0, 5'd16};
    endcase

  function automatic logic [4:0] centred(input logic [4:0] cycle, input logic [4:0] n);
    logic [4:0] reduced;
    reduced = cycle >= n ? cycle - n : cycle;
    return reduced - (n >> 1);
  endfunction

  logic [4:0] late, early_borrow, early;

  assign late         = centred({1'b0, state}, ratio);
  assign early_borrow = centred({1'b0, state4}, ratio);
  assign early        = centred({1'b0, state4} + 5'd1, ratio);

  assign theta = {slot[2] ? late : borrow ? early_borrow : early, remainder};

endmodule
