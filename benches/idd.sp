* ==================================================================================================
* idd.sp: supply current, enabled and ready, inputs at VB
* ==================================================================================================
* top level with its sequencer (d_cosim); en at 0.2 us; clk 32 MHz through 50 Ohm; count = 47
* inputs at VB_I, VB_Q through 1 kOhm; outputs into 2 pF; the 10 uA reference counted
* figure    average supply current over 2.7 to 3.2 us (after ready, about 1.8 us after en)
* opguard = 0: the core is off at the operating point (en low)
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

Venl enl 0 pwl(0 0 0.2u 0 0.205u {vdd})          ; enable, 5 ns edge at 0.2 us
Vprel prel 0 0                                    ; unused: the sequencer makes pre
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
save i(vdd) v(vdd) v(ready)
tran 2n 3.2u 0 5n
let iavg = 1
meas tran iavg avg i(vdd) from=2.7u to=3.2u
let vh = v(vdd)[0] / 2
let tready = -1
meas tran tready when v(ready)=$&vh rise=1
if (tready < 0.2u) or (tready > 2.7u)
  echo "ERROR: idd: ready did not rise before the average's window"
  quit 1
end
if iavg >= 0
  echo "ERROR: idd: no supply current measured"
  quit 1
end
let idd = -iavg * 1e3
echo "idd_ma = $&idd"
.endc

.end
