// Conversion sequencer and sinc2 accumulator for the pautherm modulator bitstream.
`timescale 1ns / 1ps

module sinc2_decimator (
    input  logic        clk,        // CLK, also the modulator's clock
    input  logic        rst_n,      // asynchronous reset, active low
    input  logic        start,      // sampled on a rising edge of clk
    input  logic        long_conv,  // 0: N = 128, 1: N = 1000, taken with start
    input  logic        bs,         // modulator decision, valid at rising edges
    output logic        mod_rst,    // RST to the modulator, high resets the integrators
    output logic        chop,       // CHOP to the first integrator
    output logic        busy,
    output logic        valid,
    output logic [18:0] s2          // sum over k of (N - k) d[k], at most 500500
);

  typedef enum logic [1:0] {IDLE, HOLD, RUN} state_t;

  state_t      state;
  logic        long_mode;
  logic [9:0]  count;               // decisions sampled so far
  logic [9:0]  s1;
  logic [18:0] acc;

  logic [9:0] length, quarter, three_quarters;
  assign length         = long_mode ? 10'd1000 : 10'd128;
  assign quarter        = long_mode ? 10'd250 : 10'd32;
  assign three_quarters = long_mode ? 10'd750 : 10'd96;

  assign busy = (state != IDLE);

  // SEQUENCER
  // RST stays high through the edge after start and falls just after the next
  // one, edge k; decisions d[0] to d[N-1] are then sampled at edges k+1 to k+N.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      long_mode <= 1'b0;
      mod_rst   <= 1'b1;
      chop      <= 1'b0;
      count     <= '0;
      s1        <= '0;
      acc       <= '0;
      s2        <= '0;
      valid     <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          mod_rst <= 1'b1;
          chop    <= 1'b0;
          if (start) begin
            state     <= HOLD;
            long_mode <= long_conv;
            valid     <= 1'b0;
          end
        end

        HOLD: begin
          state   <= RUN;
          mod_rst <= 1'b0;
          count   <= '0;
          s1      <= '0;
          acc     <= '0;
        end

        RUN: begin
          s1    <= s1 + 10'(bs);
          acc   <= acc + 19'(s1) + 19'(bs);
          count <= count + 10'd1;
          if (count + 10'd1 == quarter || count + 10'd1 == three_quarters) chop <= ~chop;
          if (count + 10'd1 == length) begin
            state   <= IDLE;
            mod_rst <= 1'b1;
            chop    <= 1'b0;
            s2      <= acc + 19'(s1) + 19'(bs);
            valid   <= 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
