// File-driven bench that plays vectors through the decode, the fine map and plevane_ctrl.
`timescale 1ps/1ps

module tb_vectors;

  localparam time PERIOD = 20000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        ready = 1'b0;
  logic [16:0] q = '0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [4:0]  paddr = '0;
  logic [15:0] pwdata = '0;

  logic [15:0]       prdata;
  logic              pready, pslverr;
  logic [6:0]        band;
  logic [30:0]       th;
  logic [3:0]        m;
  logic [4:0]        j, u;
  logic [1:0]        nsel;
  logic              dco_en, bias_en, lock, lol, cal_fail, tracking;
  logic signed [9:0] theta;

  plevane_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // SUBMODULES ALONE
  logic [16:0]       code = '0;
  logic [4:0]        code_ratio = 5'd16;
  logic [2:0]        slot;
  logic              split;
  logic signed [9:0] code_theta;
  logic [23:0]       word = '0;
  logic [4:0]        word_ratio = 5'd16;
  logic signed [5:0] word_step = '0;
  logic [30:0]       word_th;
  logic [3:0]        word_m;
  logic [4:0]        word_j, word_u;

  tdc_decode decode (.q(code), .ratio(code_ratio), .slot(slot), .split(split), .theta(code_theta));
  fine_map map (.word(word), .ratio(word_ratio), .step(word_step), .th(word_th), .m(word_m), .j(word_j),
                .u(word_u));

  // BACKDOOR
  // The register fields that the loop bench's wrapper forces, held while the vector's force field is 1.
  logic       force_open_loop = 1'b0;
  logic [1:0] force_nsel = '0;
  logic [6:0] force_band = '0;
  logic [7:0] force_fine = '0;
  logic [15:0] force_gain0 = '0, force_gain1 = '0;
  bit         forcing = 1'b0;

  task automatic hold_fields(input bit enable);
    if (enable && !forcing) begin
      force dut.registers.en = 1'b1;
      force dut.registers.overrides = 1'b1;
      force dut.registers.open_loop = force_open_loop;
      force dut.registers.nsel = force_nsel;
      force dut.registers.band_override = force_band;
      force dut.registers.fine_override = force_fine;
      force dut.registers.gain0_override = force_gain0;
      force dut.registers.gain1_override = force_gain1;
    end else if (!enable && forcing) begin
      release dut.registers.en;
      release dut.registers.overrides;
      release dut.registers.open_loop;
      release dut.registers.nsel;
      release dut.registers.band_override;
      release dut.registers.fine_override;
      release dut.registers.gain0_override;
      release dut.registers.gain1_override;
    end
    forcing = enable;
  endtask

  // VECTORS
  // Each line starts with a kind. The kinds are numbers because a case on a string fails in Icarus 13.
  //   0 q ratio
  //   1 word ratio step
  //   2 rst_n ready q psel penable pwrite paddr pwdata force open_loop nsel band fine gain0 gain1,
  //     one clock cycle: inputs at the falling edge, outputs 1 ps after the rising edge
  // Each result line repeats the kind.
  localparam int DECODE = 0, FINE_MAP = 1, CONTROLLER = 2;

  string input_path, output_path;
  int    input_file, output_file, status, lines, kind;
  int    fields[15];

  initial begin
    if (!$value$plusargs("vectors=%s", input_path) || !$value$plusargs("results=%s", output_path))
      $fatal(1, "usage: +vectors=FILE +results=FILE");
    input_file = $fopen(input_path, "r");
    output_file = $fopen(output_path, "w");
    if (input_file == 0 || output_file == 0)
      $fatal(1, "cannot open %s or %s", input_path, output_path);

    lines = 0;
    while ($fscanf(input_file, "%d", kind) == 1) begin
      lines++;
      case (kind)
        DECODE: begin
          status = $fscanf(input_file, "%d %d", fields[0], fields[1]);
          code = 17'(fields[0]);
          code_ratio = 5'(fields[1]);
          #1 $fdisplay(output_file, "0 %0d %0d", code_theta, slot);
        end
        FINE_MAP: begin
          status = $fscanf(input_file, "%d %d %d", fields[0], fields[1], fields[2]);
          word = 24'(fields[0]);
          word_ratio = 5'(fields[1]);
          word_step = 6'(fields[2]);
          #1 $fdisplay(output_file, "1 %0d %0d %0d %0d", word_th, word_m, word_j, word_u);
        end
        CONTROLLER: begin
          for (int index = 0; index < 15; index++)
            status = $fscanf(input_file, "%d", fields[index]);
          @(negedge clk);
          rst_n = fields[0][0];
          ready = fields[1][0];
          q = 17'(fields[2]);
          {psel, penable, pwrite} = {fields[3][0], fields[4][0], fields[5][0]};
          paddr = 5'(fields[6]);
          pwdata = 16'(fields[7]);
          // A released field keeps its last forced value, so the sources change only while forcing.
          if (fields[8][0]) begin
            force_open_loop = fields[9][0];
            force_nsel = 2'(fields[10]);
            force_band = 7'(fields[11]);
            force_fine = 8'(fields[12]);
            force_gain0 = 16'(fields[13]);
            force_gain1 = 16'(fields[14]);
          end
          hold_fields(fields[8][0]);
          @(posedge clk);
          #1 $fdisplay(output_file, "2 %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                       band, th, m, j, u, nsel, dco_en, bias_en, lock, lol, cal_fail, tracking, theta,
                       prdata, pready, pslverr);
        end
        default:
          $fatal(1, "unknown vector kind %0d on line %0d", kind, lines);
      endcase
    end

    $fclose(output_file);
    $display("%0d vectors", lines);
    $finish;
  end

endmodule
