godualiffilter noise: input-referred noise from .noise, per path
* The core as it runs after ready (en high, pre low, through kit cells), I and Q from 1 kOhm sources at VDD/2,
* outputs into 2 pF. For each path: .noise at its output (all sources on; the bench's 1 kOhm sources are
* included, a conservative choice) and an AC run with the complex (wanted) drive for |H_w(f)| on the same
* grid. measure/noise.py refers the density to the input at each frequency:
*   v_in = sqrt( integral 1..3 MHz of 2 S_out^2 / |H_w|^2 df )
* and measure/noise_share.py prints each block's share from the per-device summary.
* This is a .noise estimate of a continuous-time circuit: the clocked sequencer is static here.
.include $ROOT/ip/cint1.sp
.include $ROOT/ip/cint2.sp
.include $ROOT/ip/cint3.sp
.include $ROOT/ip/filter.sp
.include $ROOT/ip/core.sp
.options sparse

vdd vdd 0 {vdd}
* bench reference: 10 uA out of vdd into ibias through a kit PMOS mirror (real compliance); its diode side
* runs from a separate bench supply so that only the 10 uA is counted in vdd's current
vddr vddr 0 {vdd}
Irf pdr 0 10u
XPRD pdr pdr vddr vddr sg13_lv_pmos w=6u l=2u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
XPRS ibias pdr vdd vdd sg13_lv_pmos w=6u l=2u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
Ven enl 0 {vdd}                            ; enable, logic high
Vpre prel 0 0                              ; precharge released
XBE en enl vdd 0 sg13g2_buf_2
XIE enb enl vdd 0 sg13g2_inv_2
XBP pre prel vdd 0 sg13g2_buf_2
XIP preb prel vdd 0 sg13g2_inv_2
VinI sI 0 dc {vdd/2} ac 1 0
VinQ sQ 0 dc {vdd/2} ac 1 -90              ; wanted drive for the gain runs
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
