// ==================================================================================================
// seq_ref.sv: behavioural reference of the wake-up sequencer
// ==================================================================================================
// Written from the sequencer's specification, not from rtl/seq.sv:
//  - rst_n or en low (or unknown): the safe state at once, with no clock: pre = 1, ready = 0;
//  - en reaches the logic through a two-flop synchroniser: its output rises on the second rising
//    clock edge after the safe state is left;
//  - from that edge, pre stays high for count + 1 clock periods: ready rises (and pre falls) on the
//    (count + 1)-th edge after it, so on edge count + 3 after the release;
//  - count is read on every edge: a value lowered below the periods already run ends the count on
//    the next edge; ready then holds until the safe state.
// The model counts rising edges since the release instead of modelling the flops.
// Not synthesisable: a bench model only.

`timescale 1ns / 1ps

module seq_ref (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [5:0] count,
    output logic       pre,
    output logic       ready
);

  // ---- constants
  localparam int SYNC_EDGES = 2;      // edges of the two-flop synchroniser
  localparam int EDGES_MAX  = 1000;   // saturation: far beyond 63 + 3

  // ---- state
  int   edges = 0;                    // rising edges of clk since the safe state was left
  logic rdy   = 1'b0;

  function automatic logic safe_now();
    return (rst_n !== 1'b1) || (en !== 1'b1);
  endfunction

  // ---- the safe state: level-sensitive, entered without a clock
  always @(negedge rst_n or negedge en) begin
    if (safe_now()) begin
      edges = 0;
      rdy   = 1'b0;
    end
  end

  // ---- the count: one edge a period, count read live
  always @(posedge clk) begin
    if (safe_now()) begin
      edges = 0;
      rdy   = 1'b0;
    end else begin
      if (edges < EDGES_MAX) edges = edges + 1;
      if (!rdy && (edges - SYNC_EDGES >= int'(count) + 1)) rdy = 1'b1;
    end
  end

  assign ready = rdy;
  assign pre   = ~rdy;

endmodule
