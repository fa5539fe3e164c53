// ==================================================================================================
// seq_reset_tb.sv: reset test of the sequencer, unknown outputs
// ==================================================================================================
// Twelve copies of rtl/seq.sv, each from power-up (every flop and input unknown): en held at 0, 1, x
// or z, and the clock running, stopped low or stopped high, while rst_n is low. Each copy then:
//   1. power-up, rst_n unknown: outputs sampled (unknowns expected: proof that the test sees them);
//   2. rst_n low for 10 periods: outputs sampled every quarter period;
//   3. rst_n released, en high, clock running: 12 periods (count 3: ready on edge 6);
//   4. rst_n low again after ready, en and clock as in 2; released; en high for 3 edges;
//   5. rst_n low mid-sequence, en and clock as in 2.
// Every x or z on pre or ready sampled in 2 to 5 counts one in reset_unknowns. If no copy shows an
// unknown at power-up, the test could not have seen one: it prints an error and no figure.

`timescale 1ns / 1ps

// ---- one case: en state and clock mode while reset
module seq_reset_case #(
    parameter logic EN_RESET = 1'b0,  // en while rst_n is low (0, 1, x, z)
    parameter int   CLK_MODE = 0      // while rst_n is low: 0 running, 1 stopped low, 2 stopped high
) (
    output int   unknowns,
    output int   powerup_unknowns,
    output int   checks,
    output logic done
);

  localparam real TCLK = 31.25;

  logic       clk   = 1'bx;
  logic       run   = 1'b0;           // clock running
  logic       rst_n = 1'bx;
  logic       en    = 1'bx;
  logic [5:0] count = 6'bx;
  wire        pre, ready;

  seq dut (.clk, .rst_n, .en, .count, .pre, .ready);

  initial begin
    unknowns         = 0;
    powerup_unknowns = 0;
    checks           = 0;
    done             = 1'b0;
  end

  // clock: toggles while run is set, else holds its level
  always begin
    #(TCLK / 2);
    if (run) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
  end

  task automatic sample();
    checks++;
    if ($isunknown(pre))   unknowns++;
    if ($isunknown(ready)) unknowns++;
  endtask

  task automatic hold(input int periods);
    repeat (periods * 4) begin
      #(TCLK / 4) sample();
    end
  endtask

  // rst_n low with en and the clock as the case says
  task automatic reset_phase();
    rst_n = 1'b0;
    en    = EN_RESET;
    if (CLK_MODE == 1) begin run = 1'b0; clk = 1'b0; end
    if (CLK_MODE == 2) begin run = 1'b0; clk = 1'b1; end
    #1 sample();
    hold(10);
  endtask

  // released, en high, clock running
  task automatic release_phase(input int periods);
    #(TCLK / 8);
    rst_n = 1'b1;
    #(TCLK / 8);
    en    = 1'b1;
    run   = 1'b1;
    hold(periods);
  endtask

  initial begin
    // 1. power-up
    if (CLK_MODE == 0) run = 1'b1;
    #3;
    if ($isunknown(pre))   powerup_unknowns++;
    if ($isunknown(ready)) powerup_unknowns++;
    // 2. reset from power-up
    count = 6'd3;
    reset_phase();
    // 3. full sequence
    release_phase(12);
    // 4. reset after ready, then 3 edges of a new sequence
    reset_phase();
    release_phase(3);
    // 5. reset mid-sequence
    reset_phase();
    done = 1'b1;
  end

endmodule

// ---- the twelve cases
module seq_reset_tb;

  localparam int NCASE = 12;

  function automatic string en_name(input int i);
    case (i / 3)
      0:       return "0";
      1:       return "1";
      2:       return "x";
      default: return "z";
    endcase
  endfunction

  function automatic string clk_name(input int i);
    case (i % 3)
      0:       return "running";
      1:       return "stopped low";
      default: return "stopped high";
    endcase
  endfunction

  int   unk    [NCASE];
  int   pwr    [NCASE];
  int   chk    [NCASE];
  logic fin    [NCASE];

  genvar g;
  generate
    for (g = 0; g < NCASE; g++) begin : c
      localparam logic EN_RESET = (g / 3 == 0) ? 1'b0 : (g / 3 == 1) ? 1'b1 : (g / 3 == 2) ? 1'bx : 1'bz;
      seq_reset_case #(.EN_RESET(EN_RESET), .CLK_MODE(g % 3)) rc (
          .unknowns(unk[g]), .powerup_unknowns(pwr[g]), .checks(chk[g]), .done(fin[g]));
    end
  endgenerate

  initial begin
    int unknowns, powerup, checks, finished;
    #20000;
    unknowns = 0;
    powerup  = 0;
    checks   = 0;
    finished = 0;
    for (int i = 0; i < NCASE; i++) begin
      unknowns += unk[i];
      powerup  += pwr[i];
      checks   += chk[i];
      if (fin[i] === 1'b1) finished++;
      $display("case %0d: en %s, clock %s: unknowns %0d (power-up %0d), samples %0d", i,
               en_name(i), clk_name(i), unk[i], pwr[i], chk[i]);
    end
    $display("powerup_unknowns = %0d", powerup);
    $display("reset_checks = %0d", checks);
    if (finished != NCASE)
      $display("ERROR: %0d of %0d cases finished", finished, NCASE);
    else if (powerup == 0)
      $display("ERROR: no unknown output at power-up: the test cannot see one");
    else
      $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
