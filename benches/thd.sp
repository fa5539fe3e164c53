godualiffilter THD: 100 mV peak 2 MHz quadrature tone per path
* The core as it runs after ready (en high, pre low, through kit cells). I and Q from 1 kOhm sources at VDD/2,
* 100 mV peak at 2 MHz, Q lagging I by 90 degrees (the wanted band); outputs into 2 pF. The run starts from the
* operating point, settles for 6 us (about 17 time constants of the slowest pole), then 8 whole periods
* (4 us) are written on a 1 ns grid; precharge is released at 20 ns; measure/thd.py takes the FFT over exactly those periods.
.include $ROOT/ip/cint1.sp
.include $ROOT/ip/cint2.sp
.include $ROOT/ip/cint3.sp
.include $ROOT/ip/filter.sp
.include $ROOT/ip/core.sp
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
* bench reference: 10 uA out of vdd into ibias through a kit PMOS mirror (real compliance); its diode side
* runs from a separate bench supply so that only the 10 uA is counted in vdd's current
vddr vddr 0 {vdd}
Irf pdr 0 10u
XPRD pdr pdr vddr vddr sg13_lv_pmos w=6u l=2u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
XPRS ibias pdr vdd vdd sg13_lv_pmos w=6u l=2u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
Ven enl 0 {vdd}
Vpre prel 0 pwl(0 {vdd} 20n {vdd} 25n 0)   ; precharge held for the operating point (reference filter
*                                          bypassed, nodes at VB), released at 20 ns
XBE en enl vdd 0 sg13g2_buf_2
XIE enb enl vdd 0 sg13g2_inv_2
XBP pre prel vdd 0 sg13g2_buf_2
XIP preb prel vdd 0 sg13g2_inv_2
VinI sI 0 dc {vdd/2} sin({vdd/2} 0.1 2Meg 0 0 0)
VinQ sQ 0 dc {vdd/2} sin({vdd/2} 0.1 2Meg 0 0 -90)
RsI sI inI 1k
RsQ sQ inQ 1k
XDUT vdd 0 inI inQ outI outQ vbi vbq ibias en enb pre preb gdcore
CLI outI 0 2p
CLQ outQ 0 2p

.control
* operating point: iteration, gmin and source stepping, then (where those fail, as on some mismatch
* samples) a 30 us transient in 10 ns steps, long enough for the reference filter to settle
optran 1 1 1 10n 30u 0
op
* the operating point must have VB's reference near VDD/2: a transient fallback that stopped short leaves the
* reference's filter (several us) half charged, 100 mV or more low, and every figure after it would be wrong.
* 20 mV leaves room for the divider's own mismatch (5 mV seen on a mismatch sample at ss_cold).
let vref_op = v(xdut.ref)
let vmid_op = v(vdd) / 2
if abs(vref_op - vmid_op) > 20m
  echo "operating point off: ref = $&vref_op V against $&vmid_op V"
  quit 1
end
save v(outI) v(outQ)
tran 1n 10u 0 2n
linearize v(outI) v(outQ)
wrdata thd_out.txt v(outI) v(outQ)
.endc
.end
