// ================================================================================================
// seq.sv: wake-up sequencer: precharge for count + 1 clocks, then ready
// ================================================================================================
// rst_n or en low   pre = 1, ready = 0 at once, through the flops' asynchronous clear: no clock needed
// en high           en synchronised in two flops; from the edge on which it rises, pre stays high for
//                   count + 1 clock periods (count = 47 at 32 MHz: 1.5 us), then ready rises and pre
//                   falls on the same edge (pre is ready's complement, from one flop)
// count             static configuration, compared live with >=: a value lowered mid-sequence still ends
//                   the count
// Bias and buffers follow en directly, outside this module.

`timescale 1ns / 1ps

module seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [5:0] count,
    output logic       pre,
    output logic       ready
);

  // One asynchronous clear for every flop: reset or disable. Its release is asynchronous to clk;
  // the two-flop synchroniser below is what the rest of the logic sees.
  logic clr_n;
  assign clr_n = rst_n & en;

  logic [1:0] en_sync;  // en_sync[1]: en, synchronised
  logic [5:0] cnt;      // clock periods of precharge already completed
  logic       done;     // the count has elapsed: ready

  always_ff @(posedge clk or negedge clr_n) begin
    if (!clr_n) begin
      en_sync <= 2'b00;
      cnt     <= 6'd0;
      done    <= 1'b0;
    end else begin
      en_sync <= {en_sync[0], 1'b1};
      if (en_sync[1] && !done) begin
        if (cnt >= count) done <= 1'b1;
        else cnt <= cnt + 6'd1;
      end
    end
  end

  assign ready = done;
  assign pre   = ~done;

endmodule
