godualiffilter power-down current: enable low, bench reference off
* The whole top level with en low throughout and the 10 uA bench reference off (it follows en). The clock
* runs; the sequencer holds pre high and ready low. Run at 85 C by the row's temperature; the supply current
* is averaged over the last 1 us of 3 us.
.include $ROOT/ip/seq.sp
.include $ROOT/ip/cint1.sp
.include $ROOT/ip/cint2.sp
.include $ROOT/ip/cint3.sp
.include $ROOT/ip/filter.sp
.include $ROOT/ip/core.sp
.include $ROOT/ip/godualiffilter.sp
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
Ven en 0 0                                        ; enable low
Iref vdd ibias 0                                  ; bench reference off, following en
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
tran 5n 3u 0 10n
meas tran iavg avg i(vdd) from=2u to=3u
let ipd = -iavg * 1e6
echo "ipd_ua = $&ipd"
.endc
.end
