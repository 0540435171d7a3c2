// File-driven bench that plays vectors through the decode, the fine map and plevane_ctrl.
`timescale 1ps/1ps

module tb_vectors;

  localparam time PERIOD = 20000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [16:0] q = '0;
  logic [1:0]  nsel = '0;
  logic        ovr_en = 1'b0;
  logic        open_loop = 1'b0;
  logic [5:0]  ovr_band = '0;
  logic [7:0]  ovr_fine = '0;
  logic [3:0]  ovr_kp_m = '0, ovr_kp_e = '0, ovr_ki_m = '0, ovr_ki_e = '0, ovr_kit_m = '0, ovr_kit_e = '0;
  logic [2:0]  ovr_p = '0;

  logic [5:0]        band;
  logic [30:0]       th;
  logic [3:0]        m;
  logic [4:0]        j;
  logic [1:0]        nsel_out;
  logic              dco_en, bias_en, tracking, lock;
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
  logic signed [3:0] word_step = '0;
  logic [30:0]       word_th;
  logic [3:0]        word_m;
  logic [4:0]        word_j;

  tdc_decode decode (.q(code), .ratio(code_ratio), .slot(slot), .split(split), .theta(code_theta));
  fine_map map (.word(word), .ratio(word_ratio), .step(word_step), .th(word_th), .m(word_m), .j(word_j));

  // VECTORS
  // Each line starts with a kind. The kinds are numbers because a case on a string fails in Icarus 13.
  //   0 q ratio
  //   1 word ratio step
  //   2 rst_n q nsel ovr_en band fine kp_m kp_e ki_m ki_e p kit_m kit_e, one clock cycle
  // Each result line repeats the kind.
  localparam int DECODE = 0, FINE_MAP = 1, CONTROLLER = 2;

  string input_path, output_path;
  int    input_file, output_file, status, lines, kind;
  int    fields[13];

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
          word_step = 4'(fields[2]);
          #1 $fdisplay(output_file, "1 %0d %0d %0d", word_th, word_m, word_j);
        end
        CONTROLLER: begin
          for (int index = 0; index < 13; index++)
            status = $fscanf(input_file, "%d", fields[index]);
          @(negedge clk);
          rst_n = fields[0][0];
          q = 17'(fields[1]);
          nsel = 2'(fields[2]);
          ovr_en = fields[3][0];
          ovr_band = 6'(fields[4]);
          ovr_fine = 8'(fields[5]);
          {ovr_kp_m, ovr_kp_e, ovr_ki_m, ovr_ki_e} = {4'(fields[6]), 4'(fields[7]), 4'(fields[8]), 4'(fields[9])};
          ovr_p = 3'(fields[10]);
          {ovr_kit_m, ovr_kit_e} = {4'(fields[11]), 4'(fields[12])};
          @(posedge clk);
          #1 $fdisplay(output_file, "2 %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                       band, th, m, j, nsel_out, dco_en, bias_en, tracking, lock, theta);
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
