ac: wanted and image responses of the analog core
* The core as the sequencer leaves it after ready: en high, pre low. I and Q from 1 kOhm sources at VDD/2;
* each output drives a 2 pF next stage.
*   run 1: Q source at -90 degrees (Q lags I): the wanted, positive-frequency band
*   run 2: Q source at +90 degrees: the image (the response at -f)
* measure/ac.py prints centre, bandwidth, peak gain, image rejection and 7 MHz attenuation of each
* output, and the worse of the two under the row's name.
.include $ROOT/benches/bench.inc
.include $ROOT/ip/cint1.sp
.include $ROOT/ip/cint2.sp
.include $ROOT/ip/cint3.sp
.include $ROOT/ip/filter.sp
.include $ROOT/ip/core.sp
.csparam opguard = 1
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
