* ==================================================================================================
* seq.sp: wake-up sequencer in ngspice: d_cosim with kit cells
* ==================================================================================================
* logic     rtl/seq.sv in Icarus through d_cosim (build/seq.vvp, `make rtl`)
* inputs    kit buffers on clk, rst_n, en; adc_bridge at vdd/2; count pins are static straps
* outputs   dac_bridge (the logic's own flops), then kit cells drive pre, preb, ready
* enq/enqb  en through kit cells only, no clock, no logic: bias, VB buffers, 16 CCIIs
* The bridges and d_cosim are the only ideal parts: they stand for the logic itself. Bridge delays are
* set here (XSPICE defaults to 1 ns).
* signoff fills $ROOT in decks and their includes only: decks .include $ROOT/ip/seq.sp.
* The operating point is solved before Icarus's time-zero events: pre rises about 1.4 ns into the run.
*
* ports: clk rst_n en, count5 .. count0 (MSB first; 47 = 101111), pre preb (pre high = switches
*        closed), ready, enq enqb (en buffered, enq high = on), vdd vss
* needs: .param vdd (signoff sets it), build/seq.vvp

.subckt seq clk rst_n en count5 count4 count3 count2 count1 count0 pre preb ready enq enqb vdd vss

* ---- input buffers (kit cells) ----
* buf_1 on clk and rst_n: smallest load on the 32 MHz source, one clean edge into the bridge.
XBclk clk_b clk vdd vss sg13g2_buf_1
XBrst rst_b rst_n vdd vss sg13g2_buf_1
* buf_2 on en: it feeds the logic's bridge and the two large enq / enqb drivers below.
XBen en_b en vdd vss sg13g2_buf_2

* ---- analog to logic: thresholds at vdd/2, 10 ps: the input buffers carry the real delay ----
Aclk [clk_b rst_b en_b count5 count4 count3 count2 count1 count0]
+    [d_clk d_rst_n d_en d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] seq_adc
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* ---- the logic: rtl/seq.sv in Icarus. Inputs in port order (clk, rst_n, en, count[5:0] MSB first),
*      outputs (pre, ready) ----
Aseq [d_clk d_rst_n d_en d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] [d_pre d_ready] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"]

* ---- logic to analog: 0 / vdd, 100 ps edges for the logic's own output flops ----
Adac [d_pre d_ready] [pre_l ready_l] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=100p t_fall=100p

* ---- pre / preb drivers (kit cells) ----
* Load on each: six pchsw gates (5 um x 1 um each), the VB reference's pre gates and the route across
* the filter. buf_4 / inv_4 switch that well under 1 ns, far inside one 31 ns clock period; preb is one
* stage shorter than pre, so the transmission gates' PMOS and NMOS edges stay within one gate delay
* (preb 38 ps ahead of pre at tt). The opening leaves 0.3 mV of channel charge on an 11 pF node.
XBpre pre pre_l vdd vss sg13g2_buf_4
XIpre preb pre_l vdd vss sg13g2_inv_4
* est. wire: routes to six switches and the VB reference across the filter
Cw_pre pre vss 100f
Cw_preb preb vss 100f

* ---- ready driver: buf_2 into the pin (a digital input next door) ----
XBrdy ready ready_l vdd vss sg13g2_buf_2

* ---- enq / enqb: en straight through kit cells, no clock ----
* Load: power-down gates of 16 CFOAs, 2 VB buffers and the bias block, a few fF each, plus the route:
* about 0.5 pF each. buf_8 / inv_8 from the en pin's buf_2 give sub-ns edges, negligible against the
* 1 us VB settling.
XBenq enq en_b vdd vss sg13g2_buf_8
XIenq enqb en_b vdd vss sg13g2_inv_8
* est. wire: routes to the bias block, both VB buffers and 16 CFOAs
Cw_enq enq vss 150f
Cw_enqb enqb vss 150f
.ends seq
