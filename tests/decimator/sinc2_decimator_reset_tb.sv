// Reset test that counts unknown outputs of sinc2_decimator from power-up.
`timescale 1ns / 1ps

module sinc2_decimator_reset_tb;

  localparam int LENGTH = 128;

  // Every input but the clock starts unknown, as at power-up.
  logic        clk = 1'b0;
  logic        rst_n;
  logic        start;
  logic        long_conv;
  logic        bs;
  logic        mod_rst, chop, busy, valid;
  logic [18:0] s2;

  logic        counting = 1'b0;
  int          edges = 0;
  int          unknown_outputs = 0;
  int          seed = 11;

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

  // COUNT
  // Outputs are read 1 ns after each rising edge, once its updates have landed.
  always @(posedge clk) begin
    #1;
    if (counting) begin
      edges++;
      unknown_outputs += int'($isunknown(mod_rst)) + int'($isunknown(chop)) + int'($isunknown(busy))
          + int'($isunknown(valid)) + int'($isunknown(s2));
    end
  end

  // STIMULUS
  // start is known from the release of rst_n on; long_conv only at the start edge,
  // and bs only while the decimator samples d[0] to d[N-1].
  initial begin
    #100 rst_n = 1'b0;
    counting = 1'b1;
    repeat (4) @(negedge clk);

    rst_n = 1'b1;
    start = 1'b0;
    repeat (5) @(negedge clk);

    start = 1'b1;
    long_conv = 1'b0;
    @(negedge clk);
    start = 1'b0;
    long_conv = 1'bx;
    @(negedge clk);

    for (int m = 0; m < LENGTH; m++) begin
      bs = 1'($random(seed));
      @(negedge clk);
    end
    bs = 1'bx;
    repeat (5) @(negedge clk);

    $display("edges = %0d", edges);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
