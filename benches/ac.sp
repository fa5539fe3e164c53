* ==================================================================================================
* ac.sp: wanted and image responses of the analog core
* ==================================================================================================
* core after ready (en high, pre low); I, Q from 1 kOhm at VDD/2; outputs into 2 pF
* run 1     Q at -90 degrees: wanted (positive frequencies)
* run 2     Q at +90 degrees: image (the response at -f)
* figures   measure/ac.py: centre, width, peak gain, image rejection, 7 MHz; the worse output under the row
.include $ROOT/benches/bench.inc
.include $ROOT/ip/cint1.sp
.include $ROOT/ip/cint2.sp
.include $ROOT/ip/cint3.sp
.include $ROOT/ip/filter.sp
.include $ROOT/ip/core.sp
.csparam opguard = 2
.csparam oppoint = 1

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
save v(outI) v(outQ)
ac dec 100 200k 10Meg
wrdata ac_wanted.txt mag(v(outI)) mag(v(outQ))
alter @VinQ[acphase] = 90
ac dec 100 200k 10Meg
wrdata ac_image.txt mag(v(outI)) mag(v(outQ))
.endc
.end
