// ==================================================================================================
// seq_tb.sv: self-checking bench of the sequencer against its reference
// ==================================================================================================
// rtl/seq.sv (dut) and tests/seq/seq_ref.sv (ref) see the same inputs. pre and ready of both are
// compared 1 ns after every rising and falling clock edge and 1 ns after every change of en, rst_n or
// count; a difference, or an x or z on either, is one failure. Directed checks on top:
//  - every count 0 to 63: ready low through edge count + 2 after en, high from edge count + 3 (the
//    synchroniser's edge is the second; pre high for count + 1 periods from it), pre = ~ready;
//  - en dropped and rst_n asserted mid-sequence, then a full sequence again;
//  - en toggled on consecutive clocks (and every 2 and 3 clocks): ready never rises;
//  - the clock stopped low and high while en is high: pre high, ready low throughout (ready high
//    where the stop is on ready's own edge), and the count resumes where it stopped;
//  - en or rst_n dropped after ready with the clock stopped: the safe state 1 ns later, no edge;
//  - count raised and lowered mid-sequence;
//  - a random sequence of actions, fixed seed, limited by count.
// Stimulus changes half a period away from the rising edge (the synchroniser's metastability
// window is not modelled). Prints `failures = N` and `checks = N`.

`timescale 1ns / 1ps

module seq_tb;

  // ---- constants
  localparam real TCLK    = 31.25;    // 32 MHz
  localparam int  SEED    = 20240611; // random part
  localparam int  NRANDOM = 4000;     // random actions
  localparam int  NREPORT = 20;       // failures printed in full

  // ---- signals
  logic       clk   = 1'b0;
  logic       rst_n = 1'bx;           // unknown at power-up, until reset
  logic       en    = 1'bx;
  logic [5:0] count = 6'd0;
  wire        pre, ready, pre_ref, ready_ref;

  int failures = 0;
  int checks   = 0;
  int seed     = SEED;
  string tcase = "power-up";

  seq     dut   (.clk, .rst_n, .en, .count, .pre,                .ready);
  seq_ref model (.clk, .rst_n, .en, .count, .pre(pre_ref),       .ready(ready_ref));

  // ---- checks
  task automatic fail(input string what);
    failures++;
    if (failures <= NREPORT)
      $display("FAIL %0t [%s] %s: pre %b ready %b, ref pre %b ready %b, count %0d",
               $realtime, tcase, what, pre, ready, pre_ref, ready_ref, count);
  endtask

  // dut against ref
  task automatic compare(input string at);
    checks++;
    if ($isunknown(pre) || $isunknown(ready) || pre !== pre_ref || ready !== ready_ref)
      fail({"differs from ref at ", at});
  endtask

  // dut against an expected state, independent of ref
  task automatic expect_state(input logic exp_ready, input string what);
    checks++;
    if (ready !== exp_ready || pre !== ~exp_ready) fail(what);
  endtask

  task automatic expect_safe(input string what);
    expect_state(1'b0, what);
  endtask

  // every clock edge
  always @(posedge clk) begin
    #1 compare("rising edge + 1 ns");
  end
  always @(negedge clk) begin
    #1 compare("falling edge + 1 ns");
  end

  // ---- stimulus primitives
  // tick: one clock period from the middle of the low phase; inputs change only between ticks, so
  // half a period away from the rising edge.
  task automatic tick();
    #(TCLK / 2) clk = 1'b1;
    #(TCLK / 2) clk = 1'b0;
  endtask

  task automatic ticks(input int n);
    repeat (n) tick();
  endtask

  task automatic set_en(input logic v);
    en = v;
    #1 compare("en change + 1 ns");
  endtask

  task automatic set_rst_n(input logic v);
    rst_n = v;
    #1 compare("rst_n change + 1 ns");
  endtask

  task automatic set_count(input logic [5:0] v);
    count = v;
    #1 compare("count change + 1 ns");
  endtask

  // en rises; then k edges; ready is expected from edge n + 3 on
  task automatic run_edges(input int n, input int k, input int edge0 = 0);
    for (int e = edge0 + 1; e <= edge0 + k; e++) begin
      tick();
      expect_state(e >= n + 3, $sformatf("edge %0d after en, count %0d", e, n));
    end
  endtask

  // ---- cases
  initial begin
    $timeformat(-9, 3, " ns", 0);
    // power-up: inputs unknown, then reset with the clock running, then released with en low
    #2 set_rst_n(1'b0);
    set_en(1'b0);
    ticks(4);
    expect_safe("reset, clock running");
    set_rst_n(1'b1);
    ticks(3);
    expect_safe("en low after reset");

    // every count: exact edge of ready; en or rst_n dropped after ready, clock stopped or running
    tcase = "every count";
    for (int n = 0; n < 64; n++) begin
      set_count(n[5:0]);
      set_en(1'b1);
      expect_safe("en just risen");
      run_edges(n, n + 5);
      case (n % 4)
        0: begin                                    // en dropped, clock stopped low
          #(3 * TCLK) set_en(1'b0);
          expect_safe("en dropped after ready, clock stopped low");
        end
        1: begin                                    // rst_n asserted, clock stopped low
          #(3 * TCLK) set_rst_n(1'b0);
          expect_safe("rst_n low after ready, clock stopped low");
          set_en(1'b0);
          set_rst_n(1'b1);
        end
        2: begin                                    // en dropped, clock stopped high
          #(TCLK / 2) clk = 1'b1;
          #(3 * TCLK) set_en(1'b0);
          expect_safe("en dropped after ready, clock stopped high");
          #(TCLK / 2) clk = 1'b0;
        end
        default: begin                              // rst_n asserted, clock stopped high
          #(TCLK / 2) clk = 1'b1;
          #(3 * TCLK) set_rst_n(1'b0);
          expect_safe("rst_n low after ready, clock stopped high");
          #(TCLK / 2) clk = 1'b0;
          set_en(1'b0);
          set_rst_n(1'b1);
        end
      endcase
      ticks(2);
      expect_safe("after the drop");
    end

    // en dropped mid-sequence, at each edge of a count of 9 (edge 12 is ready's), then a full run
    tcase = "en dropped mid-sequence";
    set_count(6'd9);
    for (int k = 0; k <= 11; k++) begin
      set_en(1'b1);
      run_edges(9, k);
      set_en(1'b0);
      expect_safe($sformatf("en dropped after edge %0d", k));
      ticks(2);
      set_en(1'b1);
      run_edges(9, 14);
      set_en(1'b0);
      ticks(1);
    end

    // rst_n asserted mid-sequence with en high, then released: the sequence starts again
    tcase = "rst_n mid-sequence";
    set_count(6'd9);
    for (int k = 0; k <= 11; k++) begin
      set_en(1'b1);
      run_edges(9, k);
      set_rst_n(1'b0);
      expect_safe($sformatf("rst_n low after edge %0d", k));
      ticks(3);
      expect_safe("held in reset, clock running");
      set_rst_n(1'b1);
      run_edges(9, 14);
      set_en(1'b0);
      ticks(1);
    end

    // en toggled on consecutive clocks, and every 2 and 3 clocks: never ready (count 1 needs 4 edges)
    tcase = "en toggling";
    set_count(6'd1);
    for (int p = 1; p <= 3; p++) begin
      for (int i = 0; i < 40; i++) begin
        set_en(~en);
        ticks(p);
        expect_safe($sformatf("en toggled every %0d clocks", p));
      end
      set_en(1'b0);
    end
    // toggled every clock, then held: the full count from the last rise
    for (int i = 0; i < 9; i++) begin
      set_en(~en);
      tick();
    end
    set_count(6'd5);
    run_edges(5, 10, 1);                            // en rose before the last tick
    set_en(1'b0);
    ticks(1);

    // clock stopped while en is high, before, at and after the synchroniser's edge
    tcase = "clock stopped";
    set_count(6'd20);
    for (int k = 0; k <= 22; k += 2) begin
      set_en(1'b1);
      run_edges(20, k);
      for (int s = 0; s < 10; s++) begin            // stopped low, 10 x 1 us
        #1000 expect_safe($sformatf("clock stopped low after edge %0d", k));
      end
      if (k % 4 == 2) begin                         // stopped high as well: on edge k + 1
        #(TCLK / 2) clk = 1'b1;
        for (int s = 0; s < 10; s++) begin
          #1000 expect_state(k + 1 >= 23, $sformatf("clock stopped high on edge %0d", k + 1));
        end
        #(TCLK / 2) clk = 1'b0;
        run_edges(20, 24 - k, k + 1);
      end else begin
        run_edges(20, 25 - k, k);
      end
      set_en(1'b0);
      ticks(1);
    end

    // count changed mid-sequence
    tcase = "count changed";
    for (int k = 1; k <= 30; k++) begin
      int lowered, raised;
      lowered = (k * 7) % 40;
      // lowered: start at 40, after edge k + 2 (k periods run) lower it
      set_count(6'd40);
      set_en(1'b1);
      run_edges(40, k + 2);
      set_count(lowered[5:0]);
      tick();
      // ready on this edge if the k + 1 periods now run reach lowered + 1, else on edge lowered + 3
      expect_state(k + 3 >= lowered + 3, $sformatf("after lowering to %0d at edge %0d", lowered, k + 2));
      if (lowered > k) run_edges(lowered, lowered + 3 - (k + 3), k + 3);
      ticks(2);
      expect_state(1'b1, "ready after the lowered count");
      set_en(1'b0);
      // raised: start at 5, after edge k % 6 + 2 raise it to raised
      raised = 5 + k;
      set_count(6'd5);
      set_en(1'b1);
      run_edges(5, k % 6 + 2);
      set_count(raised[5:0]);
      run_edges(raised, raised + 5 - (k % 6 + 2), k % 6 + 2);
      set_en(1'b0);
      ticks(1);
    end

    // random actions, fixed seed: ref judges every step
    tcase = "random";
    for (int i = 0; i < NRANDOM; i++) begin
      int r;
      r = $unsigned($random(seed)) % 100;
      if (r < 60) ticks(1 + $unsigned($random(seed)) % 4);
      else if (r < 75) set_en(~en);
      else if (r < 82) set_rst_n(~rst_n);
      else if (r < 90) set_count($unsigned($random(seed)) % 64);
      else if (r < 94) set_count($unsigned($random(seed)) % 8);
      else if (r < 97) begin                        // clock stopped for up to 2 us
        #(1 + $unsigned($random(seed)) % 2000) compare("clock stopped");
      end else ticks(20 + $unsigned($random(seed)) % 50);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
