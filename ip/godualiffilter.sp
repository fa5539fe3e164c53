* ==================================================================================================
* godualiffilter.sp: top level: analog core and wake-up sequencer
* ==================================================================================================
* en reaches bias, VB buffers and CCIIs through kit cells with no clock: a missing clock leaves pre high
* (nodes at VB) and ready low.
* Decks .include ip/seq.sp, ip/cint1.sp (or list cint1 with its layout), ip/cint2.sp, ip/cint3.sp,
* ip/filter.sp, ip/core.sp and this file.
*
* ports: vdd vss; inI inQ outI outQ; vbi vbq; ibias (10 uA from vdd, following en); en; clk (32 MHz);
*        rst_n; count5..count0 (precharge of count + 1 clock periods); ready

.subckt godualiffilter vdd vss inI inQ outI outQ vbi vbq ibias en clk rst_n count5 count4 count3 count2 count1
+ count0 ready
XSEQ  clk rst_n en count5 count4 count3 count2 count1 count0 pre preb ready enq enqb vdd vss seq
XCORE vdd vss inI inQ outI outQ vbi vbq ibias enq enqb pre preb gdcore
.ends godualiffilter
