// APB register block of the loop logic, 16-bit words without wait states.
`timescale 1ps/1ps

module plevane_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [4:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        pslverr,
  input  logic [15:0] status,           // present values
  input  logic [15:0] kmeas,
  input  logic [15:0] pherr,
  input  logic [6:0]  band_now,
  input  logic [7:0]  fine_now,
  input  logic [15:0] gain0_now,
  input  logic [15:0] gain1_now,
  output logic        en,
  output logic [1:0]  nsel,
  output logic        open_loop,
  output logic        overrides,
  output logic        restart,          // one cycle, after an accepted write to CTRL
  output logic [6:0]  band_override,
  output logic [7:0]  fine_override,
  output logic [15:0] gain0_override,   // kp_m, kp_e, ki_m, ki_e from bit 0
  output logic [15:0] gain1_override,   // p, 2 reserved bits, kit_m, kit_e from bit 0
  output logic        refused,          // sticky
  output logic        clear_lol
);

  localparam logic [2:0] CTRL = 3'd0, BAND = 3'd1, FINE = 3'd2, GAIN0 = 3'd3, GAIN1 = 3'd4, STATUS = 3'd5,
                         KMEAS = 3'd6, PHERR = 3'd7;

  // Reset values give N = 16 and gains near those that the trim sets at the expected K.
  localparam logic [15:0] GAIN0_RESET = {4'd4, 4'd11, 4'd9, 4'd11};
  localparam logic [15:0] GAIN1_RESET = {4'd6, 4'd9, 2'd0, 6'd36};

  logic [2:0] index;
  logic       write, legal;

  assign index = paddr[4:2];
  assign write = psel && penable && pwrite;

  // A gain mantissa is 0 (gain off) or normalised to 8..15.
  function automatic logic mantissa_ok(input logic [3:0] mantissa);
    return mantissa == 4'd0 || mantissa >= 4'd8;
  endfunction

  // WRITE CHECK
  function automatic logic accepted(input logic [2:0] register, input logic [15:0] data);
    case (register)
      CTRL:    return data <= 16'h003F && data[2:1] != 2'd3;
      BAND:    return data <= 16'd127;
      FINE:    return data <= 16'd255;
      GAIN0:   return mantissa_ok(data[3:0]) && data[7:4] <= 4'd11 && mantissa_ok(data[11:8]) && data[15:12] <= 4'd11;
      GAIN1:   return data[7:6] == 2'd0 && mantissa_ok(data[11:8]);
      STATUS:  return (data & ~16'h000A) == '0;
      default: return 1'b0;
    endcase
  endfunction

  assign legal = accepted(index, pwdata);

  assign pready  = 1'b1;
  assign pslverr = write && !legal;

  // FIELDS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en             <= 1'b1;
      nsel           <= 2'd2;
      open_loop      <= 1'b0;
      overrides      <= 1'b0;
      restart        <= 1'b0;
      band_override  <= 7'd64;
      fine_override  <= 8'd128;
      gain0_override <= GAIN0_RESET;
      gain1_override <= GAIN1_RESET;
      refused        <= 1'b0;
      clear_lol      <= 1'b0;
    end else begin
      restart   <= 1'b0;
      clear_lol <= 1'b0;
      if (write && !legal)
        refused <= 1'b1;
      else if (write)
        case (index)
          CTRL: begin
            en        <= pwdata[0];
            nsel      <= pwdata[2:1];
            open_loop <= pwdata[4];
            overrides <= pwdata[5];
            restart   <= pwdata[3] || pwdata[2:1] != nsel || pwdata[5] != overrides;
          end
          BAND:    band_override  <= pwdata[6:0];
          FINE:    fine_override  <= pwdata[7:0];
          GAIN0:   gain0_override <= pwdata;
          GAIN1:   gain1_override <= pwdata;
          STATUS: begin
            clear_lol <= pwdata[1];
            if (pwdata[3])
              refused <= 1'b0;
          end
          default: ;
        endcase
    end

  // READ
  always_comb
    if (!psel || pwrite)
      prdata = '0;
    else
      case (index)
        CTRL:    prdata = {10'b0, overrides, open_loop, 1'b0, nsel, en};
        BAND:    prdata = {9'b0, band_now};
        FINE:    prdata = {8'b0, fine_now};
        GAIN0:   prdata = gain0_now;
        GAIN1:   prdata = gain1_now;
        STATUS:  prdata = status;
        KMEAS:   prdata = kmeas;
        default: prdata = pherr;
      endcase

endmodule
