// The sinc2 decimator with its ports gathered into one input and one output vector, for d_cosim.
`timescale 1ns / 1ps

module conversion_decimator (
    input  logic [4:0]  host,    // clk, rst_n, start, long_conv, bs
    output logic [21:0] result   // mod_rst, chop, valid, s2[18:0]
);

  logic        mod_rst, chop, busy, valid;
  logic [18:0] s2;

  sinc2_decimator decimator (
      .clk      (host[4]),
      .rst_n    (host[3]),
      .start    (host[2]),
      .long_conv(host[1]),
      .bs       (host[0]),
      .mod_rst  (mod_rst),
      .chop     (chop),
      .busy     (busy),
      .valid    (valid),
      .s2       (s2)
  );

  assign result = {mod_rst, chop, valid, s2};

endmodule
