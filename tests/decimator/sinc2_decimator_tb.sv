// Self-checking bench that replays bitstream cases through sinc2_decimator.
`timescale 1ns / 1ps

module sinc2_decimator_tb;

  localparam int MAX_LENGTH = 1000;
  localparam int SHOWN = 20;        // mismatches printed in full

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic        long_conv = 1'b0;
  logic        bs = 1'b0;
  logic        mod_rst, chop, busy, valid;
  logic [18:0] s2;

  logic        bits [MAX_LENGTH];
  int          edges = 0;
  int          checks = 0;
  int          mismatches = 0;
  int          unknown_outputs = 0;
  int          junk_seed = 7;
  logic        held_valid = 1'b0;   // what valid and s2 hold between conversions
  logic [18:0] held_s2 = '0;

  sinc2_decimator dut (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .long_conv(long_conv),
      .bs(bs),
      .mod_rst(mod_rst),
      .chop(chop),
      .busy(busy),
      .valid(valid),
      .s2(s2)
  );

  always #500 clk = ~clk;

  always @(posedge clk) edges++;

  // CHECKS
  // Outputs are checked at the falling edge after each rising edge, before BS moves.
  task automatic compare(input string name, input int case_index, input logic [18:0] got,
                         input logic [18:0] want);
    checks++;
    if (got !== want) begin
      mismatches++;
      if (mismatches <= SHOWN)
        $display("mismatch: case %0d, rising edge %0d: %s = %0d, expected %0d", case_index, edges,
                 name, got, want);
    end
  endtask

  task automatic check_outputs(input int case_index, input logic mod_rst_want,
                               input logic chop_want, input logic busy_want,
                               input logic valid_want, input logic s2_known,
                               input logic [18:0] s2_want);
    unknown_outputs += int'($isunknown(mod_rst)) + int'($isunknown(chop)) + int'($isunknown(busy))
        + int'($isunknown(valid)) + int'($isunknown(s2));
    compare("mod_rst", case_index, 19'(mod_rst), 19'(mod_rst_want));
    compare("chop", case_index, 19'(chop), 19'(chop_want));
    compare("busy", case_index, 19'(busy), 19'(busy_want));
    compare("valid", case_index, 19'(valid), 19'(valid_want));
    if (s2_known) compare("s2", case_index, s2, s2_want);
  endtask

  // STIMULUS
  // BS outside a conversion carries random decisions, so that a window off by an
  // edge reads bits that the expected S2 leaves out.
  function automatic logic junk_bit();
    return 1'($random(junk_seed));
  endfunction

  task automatic idle(input int case_index);
    @(negedge clk);
    check_outputs(case_index, 1'b1, 1'b0, 1'b0, held_valid, 1'b1, held_s2);
    bs = junk_bit();
  endtask

  // Called just after a falling edge; edge j samples start and edge k = j + 1
  // releases the modulator. long_conv flips after edge j, since only its value
  // at start may count.
  task automatic convert(input int case_index, input logic long_value, input int length,
                         input logic [18:0] s2_want);
    start = 1'b1;
    long_conv = long_value;

    @(negedge clk);
    start = 1'b0;
    long_conv = ~long_value;
    check_outputs(case_index, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0, '0);
    bs = junk_bit();

    @(negedge clk);
    check_outputs(case_index, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, '0);
    bs = bits[0];

    for (int m = 1; m < length; m++) begin
      @(negedge clk);
      check_outputs(case_index, 1'b0, m >= length / 4 && m < 3 * length / 4, 1'b1, 1'b0, 1'b0, '0);
      bs = bits[m];
    end

    @(negedge clk);
    check_outputs(case_index, 1'b1, 1'b0, 1'b0, 1'b1, 1'b1, s2_want);
    bs = junk_bit();
    held_valid = 1'b1;
    held_s2 = s2_want;
  endtask

  // MAIN
  initial begin
    string path;
    int file, count, long_value, length, s2_want, bit_value;

    if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %0s", path);
    if ($fscanf(file, "%d\n", count) != 1 || count < 1) $fatal(1, "%0s has no case count", path);

    #100 rst_n = 1'b0;
    repeat (3) begin
      @(negedge clk);
      check_outputs(-1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1, '0);
      bs = junk_bit();
    end
    rst_n = 1'b1;
    repeat (2) idle(-1);

    for (int c = 0; c < count; c++) begin
      if ($fscanf(file, "%d %d %d\n", long_value, length, s2_want) != 3
          || !(long_value == 0 && length == 128 || long_value == 1 && length == MAX_LENGTH))
        $fatal(1, "case %0d of %0s has no valid header line", c, path);
      for (int m = 0; m < length; m++) begin
        if ($fscanf(file, "%d\n", bit_value) != 1 || bit_value < 0 || bit_value > 1)
          $fatal(1, "case %0d of %0s: decision %0d is missing or not 0 or 1", c, path, m);
        bits[m] = 1'(bit_value);
      end
      repeat (c % 4) idle(c);
      convert(c, 1'(long_value), length, 19'(s2_want));
    end
    repeat (3) idle(count);
    $fclose(file);

    $display("cases = %0d", count);
    $display("checks = %0d", checks);
    $display("mismatches = %0d", mismatches);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
