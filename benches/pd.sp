* ==================================================================================================
* pd.sp: power-down current: en low, reference off
* ==================================================================================================
* top level, en low throughout; the reference's open mirror leakage counted; the clock runs
* figure    average supply current over the last 1 us of 2 us, at the row's 85 C
* opguard = 0: the core is off by design
.include $ROOT/benches/bench.inc
.include $ROOT/ip/seq.sp
.include $ROOT/ip/cint1.sp
.include $ROOT/ip/cint2.sp
.include $ROOT/ip/cint3.sp
.include $ROOT/ip/filter.sp
.include $ROOT/ip/core.sp
.include $ROOT/ip/godualiffilter.sp
.csparam opguard = 0
.csparam oppoint = 0
* rshunt: 1 TOhm from every node to ground (pd moved by 0.1 nA at tt, 85 C). Without it the op with en
* low fails at ss_cold once the include's kit buffer drives the en pin (gmin, source and transient
* stepping all stop); with en through 1 kOhm from a source it converged.
.options method=gear reltol=1e-4 rshunt=1e12

Venl enl 0 0                                      ; enable low
Vprel prel 0 0                                    ; unused: the sequencer makes pre
Vrst rst_n 0 {vdd}
Vclk clks 0 pulse(0 {vdd} 0 1n 1n 14.625n 31.25n) ; 32 MHz
Rclk clks clk 50
Vc5 count5 0 {vdd}
Vc4 count4 0 0
Vc3 count3 0 {vdd}
Vc2 count2 0 {vdd}
Vc1 count1 0 {vdd}
Vc0 count0 0 {vdd}
RsI vbi inI 1k
RsQ vbq inQ 1k
XDUT vdd 0 inI inQ outI outQ vbi vbq ibias en clk rst_n count5 count4 count3 count2 count1 count0 ready
+ godualiffilter
CLI outI 0 2p
CLQ outQ 0 2p

.control
save i(vdd)
tran 5n 2u 0 10n
let iavg = 1
meas tran iavg avg i(vdd) from=1u to=2u
if iavg >= 0
  echo "ERROR: pd: no supply current measured"
  quit 1
end
let ipd = -iavg * 1e6
echo "ipd_ua = $&ipd"
.endc

.end
