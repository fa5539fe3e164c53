godualiffilter AC: wanted and image responses of the analog core
* The core runs as the sequencer leaves it after ready: en high, pre low, both given as logic levels through
* the kit's cells. I and Q come from 1 kOhm sources at VDD/2; each output drives a 2 pF next stage.
* Run 1: Q source at -90 degrees (Q lags I: the wanted, positive-frequency band).
* Run 2: Q source at +90 degrees: the image (the response at -f).
* measure/ac.py reads both sweeps and prints centre, bandwidth, peak gain, image rejection and 7 MHz
* attenuation, the worse of the I and Q outputs.
.include $ROOT/ip/cint.sp
.include $ROOT/ip/filter.sp
.include $ROOT/ip/core.sp

vdd vdd 0 {vdd}
* bench reference: 10 uA out of vdd into ibias through a kit PMOS mirror (real compliance); its diode side
* runs from a separate bench supply so that only the 10 uA is counted in vdd's current
vddr vddr 0 {vdd}
Irf pdr 0 10u
XPRD pdr pdr vddr vddr sg13_lv_pmos w=6u l=2u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
XPRS ibias pdr vdd vdd sg13_lv_pmos w=6u l=2u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
Ven enl 0 {vdd}                            ; enable, logic high
Vpre prel 0 0                              ; precharge released, logic low
XBE en enl vdd 0 sg13g2_buf_2              ; en through kit cells (output first), as the top drives it
XIE enb enl vdd 0 sg13g2_inv_2
XBP pre prel vdd 0 sg13g2_buf_2
XIP preb prel vdd 0 sg13g2_inv_2
VinI sI 0 dc {vdd/2} ac 1 0                ; I source
VinQ sQ 0 dc {vdd/2} ac 1 -90              ; Q source, lagging I: wanted
RsI sI inI 1k                              ; 1 kOhm source impedance
RsQ sQ inQ 1k
XDUT vdd 0 inI inQ outI outQ vbi vbq ibias en enb pre preb gdcore
CLI outI 0 2p                              ; next stage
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
ac dec 200 100k 20Meg
wrdata ac_wanted.txt mag(v(outI)) mag(v(outQ))
alter @VinQ[acphase] = 90
ac dec 200 100k 20Meg
wrdata ac_image.txt mag(v(outI)) mag(v(outQ))
.endc
.end
