* ==================================================================================================
* thd.sp: THD of a 100 mV peak 2 MHz quadrature tone
* ==================================================================================================
* core after ready; I, Q from 1 kOhm at VDD/2, Q lagging by 90 degrees; outputs into 2 pF
* pre held for the operating point, released at 20 ns; 6 us to settle, then 8 whole periods (4 us)
* figure    measure/thd.py: FFT over exactly those periods on a 1 ns grid
.include $ROOT/benches/bench.inc
.include $ROOT/ip/cint1.sp
.include $ROOT/ip/cint2.sp
.include $ROOT/ip/cint3.sp
.include $ROOT/ip/filter.sp
.include $ROOT/ip/core.sp
.csparam opguard = 2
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
