* godualiffilter: top level. The analog core (ip/core.sp) and the wake-up sequencer (ip/seq.sp, rtl/seq.sv
* through d_cosim, its outputs buffered by the kit's sg13g2 cells at transistor level).
*
* en drives the bias, the VB buffers and the CFOAs directly through kit cells (enq, enqb), with no clock: a
* missing clock leaves pre high (nodes held at VB) and ready low (design review finding 10).
* Decks .include ip/seq.sp, ip/cint.sp, ip/filter.sp, ip/core.sp and this file.
*
* Ports: vdd vss; inI inQ outI outQ; vbi vbq; ibias (10 uA from vdd, following en); en; clk (32 MHz);
*        rst_n; count5..count0 (precharge length, count + 1 clock periods); ready

.subckt godualiffilter vdd vss inI inQ outI outQ vbi vbq ibias en clk rst_n count5 count4 count3 count2 count1
+ count0 ready
XSEQ  clk rst_n en count5 count4 count3 count2 count1 count0 pre preb ready enq enqb vdd vss seq
XCORE vdd vss inI inQ outI outQ vbi vbq ibias enq enqb pre preb gdcore
.ends godualiffilter
