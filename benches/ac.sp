* ==================================================================================================
* ac.sp: wanted and image responses of the analog core
* ==================================================================================================
* core after ready (en high, pre low); I, Q from 1 kOhm at VDD/2; outputs into 2 pF
* run 1     Q at -90 degrees: wanted (positive frequencies)
* run 2     Q at +90 degrees: image (the response at -f)
* figures   measure/ac.py: centre, width, peak gain, image rejection, 7 MHz; the worse output under the row
* op        oppoint = 2: run 1 solves the operating point (each run solves its own) and keeps it; the
*           guard reads it before any figure is written
.include $ROOT/benches/bench.inc
.include $ROOT/ip/cint1.sp
.include $ROOT/ip/cint2.sp
.include $ROOT/ip/cint3.sp
.include $ROOT/ip/filter.sp
.include $ROOT/ip/core.sp
.csparam opguard = 2
.csparam oppoint = 2

Venl enl 0 {vdd}                           ; enabled
Vprel prel 0 0                             ; precharge released
VinI sI 0 dc {vdd/2} ac 1 0                ; I source
VinQ sQ 0 dc {vdd/2} ac 1 -90              ; Q source, lagging I: wanted
RsI  sI inI 1k                             ; source impedance
RsQ  sQ inQ 1k
XDUT vdd 0 inI inQ outI outQ vbi vbq ibias en enb pre preb gdcore
CLI  outI 0 2p                             ; next stage
CLQ  outQ 0 2p

.control
* the outputs, and what the operating-point guard reads in the first run's operating point
save v(outI) v(outQ) v(vdd) v(vbi) v(vbq) v(xdut.refi) v(xdut.refq) v(xdut.xflt.n1i) v(xdut.xflt.n2i)
+ v(xdut.xflt.n3i) v(xdut.xflt.n1q) v(xdut.xflt.n2q) v(xdut.xflt.n3q)
ac dec 100 200k 10Meg
.include $ROOT/benches/opguard.inc
wrdata ac_wanted.txt mag(v(outI)) mag(v(outQ))
alter @VinQ[acphase] = 90
ac dec 100 200k 10Meg
wrdata ac_image.txt mag(v(outI)) mag(v(outQ))
.endc
.end
