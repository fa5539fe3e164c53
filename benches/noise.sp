* ==================================================================================================
* noise.sp: input-referred noise from .noise, per path
* ==================================================================================================
* core after ready; I, Q from 1 kOhm at VDD/2 (their noise included); outputs into 2 pF
* per path  .noise at its output, and an AC run with the wanted drive for |H_w(f)|
* figure    measure/noise.py: v_in = sqrt(integral 1..3 MHz of 2 S_out^2 / |H_w|^2 df), block shares
* an estimate from .noise of a continuous-time circuit: the clocked sequencer is static here
.include $ROOT/benches/bench.inc
.include $ROOT/ip/cint1.sp
.include $ROOT/ip/cint2.sp
.include $ROOT/ip/cint3.sp
.include $ROOT/ip/filter.sp
.include $ROOT/ip/core.sp
.csparam opguard = 2
.csparam oppoint = 1
.options sparse

Venl enl 0 {vdd}                           ; enabled
Vprel prel 0 0                             ; precharge released
VinI sI 0 dc {vdd/2} ac 1 0
VinQ sQ 0 dc {vdd/2} ac 1 -90              ; wanted drive for the gain runs
RsI  sI inI 1k
RsQ  sQ inQ 1k
XDUT vdd 0 inI inQ outI outQ vbi vbq ibias en enb pre preb gdcore
CLI  outI 0 2p
CLQ  outQ 0 2p

.control
ac lin 41 1Meg 3Meg
wrdata gain_i.txt mag(v(outI))
wrdata gain_q.txt mag(v(outQ))
noise v(outI) VinI lin 41 1Meg 3Meg
setplot noise1
wrdata noise_i.txt onoise_spectrum
noise v(outQ) VinQ lin 41 1Meg 3Meg
setplot noise3
wrdata noise_q.txt onoise_spectrum
noise v(outI) VinI lin 41 1Meg 3Meg 41
setplot noise6
print all > shares_i.txt
noise v(outQ) VinQ lin 41 1Meg 3Meg 41
setplot noise8
print all > shares_q.txt
.endc
.end
