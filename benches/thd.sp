thd: 100 mV peak 2 MHz quadrature tone per path
* The core as it runs after ready (en high, pre low). I and Q from 1 kOhm sources at VDD/2, 100 mV peak
* at 2 MHz, Q lagging I by 90 degrees (the wanted band); outputs into 2 pF. Precharge is held for the
* operating point (references' filters bypassed, nodes at VB) and released at 20 ns; the run settles for
* 6 us (about 17 time constants of the slowest pole), then 8 whole periods (4 us) are written on a 1 ns
* grid and measure/thd.py takes the FFT over exactly those periods.
.include $ROOT/benches/bench.inc
.include $ROOT/ip/cint1.sp
.include $ROOT/ip/cint2.sp
.include $ROOT/ip/cint3.sp
.include $ROOT/ip/filter.sp
.include $ROOT/ip/core.sp
.csparam opguard = 1
.csparam oppoint = 1
.options method=gear reltol=1e-4

Venl enl 0 {vdd}                           ; enabled
Vprel prel 0 pwl(0 {vdd} 20n {vdd} 25n 0)  ; precharge held for the operating point, released at 20 ns
VinI sI 0 dc {vdd/2} sin({vdd/2} 0.1 2Meg 0 0 0)
VinQ sQ 0 dc {vdd/2} sin({vdd/2} 0.1 2Meg 0 0 -90)
RsI  sI inI 1k
RsQ  sQ inQ 1k
XDUT vdd 0 inI inQ outI outQ vbi vbq ibias en enb pre preb gdcore
CLI  outI 0 2p
CLQ  outQ 0 2p

.control
save v(outI) v(outQ)
tran 1n 10u 0 2n
linearize v(outI) v(outQ)
wrdata thd_out.txt v(outI) v(outQ)
.endc
.end
