godualiffilter THD: 100 mV peak 2 MHz quadrature tone per path
* The core as it runs after ready (en high, pre low, through kit cells). I and Q from 1 kOhm sources at VDD/2,
* 100 mV peak at 2 MHz, Q lagging I by 90 degrees (the wanted band); outputs into 2 pF. The run starts from the
* operating point, settles for 6 us (about 17 time constants of the slowest pole), then 8 whole periods
* (4 us) are written on a 1 ns grid; measure/thd.py takes the FFT over exactly those periods.
.include $ROOT/ip/cint.sp
.include $ROOT/ip/filter.sp
.include $ROOT/ip/core.sp
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
Iref vdd ibias 10u                         ; bench reference: 10 uA from vdd
Ven enl 0 {vdd}
Vpre prel 0 0
XBE enl en vdd 0 sg13g2_buf_2
XIE enl enb vdd 0 sg13g2_inv_2
XBP prel pre vdd 0 sg13g2_buf_2
XIP prel preb vdd 0 sg13g2_inv_2
VinI sI 0 dc {vdd/2} sin({vdd/2} 0.1 2Meg 0 0 0)
VinQ sQ 0 dc {vdd/2} sin({vdd/2} 0.1 2Meg 0 0 -90)
RsI sI inI 1k
RsQ sQ inQ 1k
XDUT vdd 0 inI inQ outI outQ vbi vbq ibias en enb pre preb gdcore
CLI outI 0 2p
CLQ outQ 0 2p

.control
save v(outI) v(outQ)
tran 1n 10u 0 2n
linearize v(outI) v(outQ)
wrdata thd_out.txt v(outI) v(outQ)
.endc
.end
