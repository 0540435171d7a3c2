// Restoring divider that gives one quotient bit a cycle and saturates on overflow.
`timescale 1ps/1ps

module divider #(
  parameter int NUMERATOR   = 24,
  parameter int DENOMINATOR = 16,
  parameter int QUOTIENT    = 8
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic [NUMERATOR-1:0]   numerator,
  input  logic [DENOMINATOR-1:0] denominator,
  output logic [QUOTIENT-1:0]    quotient,
  output logic                   busy
);

  localparam int WIDTH = NUMERATOR > DENOMINATOR + QUOTIENT ? NUMERATOR : DENOMINATOR + QUOTIENT;
  localparam int COUNT = $clog2(QUOTIENT + 1);

  logic [WIDTH-1:0] remainder, divisor;
  logic [COUNT-1:0] count;

  assign busy = count != '0;

  // A numerator of 2^QUOTIENT divisors or more, a zero divisor included, gives the largest quotient.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      remainder <= '0;
      divisor   <= '0;
      quotient  <= '0;
      count     <= '0;
    end else if (start) begin
      remainder <= WIDTH'(numerator);
      divisor   <= WIDTH'(denominator) << (QUOTIENT - 1);
      count     <= COUNT'(QUOTIENT);
      if (WIDTH'(numerator) >= (WIDTH'(denominator) << QUOTIENT)) begin
        quotient <= '1;
        count    <= '0;
      end else
        quotient <= '0;
    end else if (busy) begin
      if (remainder >= divisor) begin
        remainder <= remainder - divisor;
        quotient  <= {quotient[QUOTIENT-2:0], 1'b1};
      end else
        quotient <= {quotient[QUOTIENT-2:0], 1'b0};
      divisor <= divisor >> 1;
      count   <= count - 1'b1;
    end

endmodule
