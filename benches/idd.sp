godualiffilter supply current: enabled and ready, inputs at VB
* The whole top level with its sequencer (d_cosim, Icarus). en rises at 0.2 us with a 5 ns edge; the 32 MHz
* clock comes through 50 Ohm with 1 ns edges; count = 47. The inputs follow VB_I and VB_Q through 1 kOhm;
* outputs carry 2 pF. The 10 uA bench reference comes from vdd and follows en, so it is counted.
* The supply current is averaged over 2.7 to 3.2 us, after ready (about 1.8 us).
.include $ROOT/ip/seq.sp
.include $ROOT/ip/cint1.sp
.include $ROOT/ip/cint2.sp
.include $ROOT/ip/cint3.sp
.include $ROOT/ip/filter.sp
.include $ROOT/ip/core.sp
.include $ROOT/ip/godualiffilter.sp
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
Ven en 0 pulse(0 {vdd} 0.2u 5n 5n 1 2)            ; enable
Bref vdd ibias i = 10u*min(max(v(en)/{vdd}, 0), 1) ; bench reference, 10 uA from vdd, following en
Vrst rst_n 0 {vdd}
Vclk clks 0 pulse(0 {vdd} 0 1n 1n 14.625n 31.25n) ; 32 MHz
Rclk clks clk 50                                  ; clock source impedance
Vc5 count5 0 {vdd}                                ; count = 47 = 101111b
Vc4 count4 0 0
Vc3 count3 0 {vdd}
Vc2 count2 0 {vdd}
Vc1 count1 0 {vdd}
Vc0 count0 0 {vdd}
RsI vbi inI 1k                                    ; inputs at VB through 1 kOhm
RsQ vbq inQ 1k
XDUT vdd 0 inI inQ outI outQ vbi vbq ibias en clk rst_n count5 count4 count3 count2 count1 count0 ready
+ godualiffilter
CLI outI 0 2p
CLQ outQ 0 2p

.control
save i(vdd) v(ready)
tran 2n 3.2u 0 5n
meas tran iavg avg i(vdd) from=2.7u to=3.2u
meas tran tready when v(ready)=0.6 rise=1
if iavg >= 0
  echo "idd: no supply current measured"
  quit 1
end
let idd = -iavg * 1e3
echo "idd_ma = $&idd"
.endc
.end
