wake bench: wake-up of the whole filter with its sequencer, from en rising
* Row wake_time: wake.settle_us <= 4 us at every corner (transistors with the sequencer).
*
* The whole top level, godualiffilter, with the sequencer running rtl/seq.sv through d_cosim (build/seq.vvp,
* `make rtl`). ip/seq.sp holds XSPICE bridges and the d_cosim model, which signoff does not take as a
* library cell, so it is included here like the upper levels; the leaf cells come from the library.
* Stimulus:
*  - inI and inQ follow VB_I and VB_Q through 1 kOhm each (inputs at VB, as in the row);
*  - outI and outQ each carry the 2 pF next stage;
*  - clk: 32 MHz from a 50 Ohm source with 1 ns edges;
*  - rst_n rises at 50 ns (1 kOhm, 5 ns edge), before en;
*  - count5..count0 strapped to 47 = 101111 (precharge of 48 clock periods, 1.5 us);
*  - enl rises at 200 ns with a 5 ns edge and the include's kit buffer (benches/bench.inc) drives the
*    en pin; t_en is taken where en crosses vdd/2;
*  - the 10 uA reference: the include's kit PMOS mirror from vdd into ibias, which follows en, as the
*    radio's reference does;
*  - opguard = 0: the core sits inside the top level (xdut.xcore) and is off at the operating point.
* Figures (each from en rising, in us):
*  settle_us     both outputs stay within 10 mV of their final value (final: average over the run's last
*                0.5 us; the last crossing of the 10 mV band; the worse of outI and outQ)
*  vb_settle_us  VB_I and VB_Q within 1 mV of their final value, the worse of the two
*  ready_us      ready rising
*  vb_release_mv (information) the largest VB disturbance, worse of the two, after the switches open
* A measure that fails, or an output still outside its band at the end of the run, prints an ERROR line
* and leaves its figure out, so that the row fails rather than reading a stale number.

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
.param tend = 4.2u                ; 4 us after en (0.2 us), the row's limit; the last 0.5 us gives the final value

* inputs at VB through 1 kOhm
Rini vbi inI 1k
Rinq vbq inQ 1k
* next stages
Clouti outI 0 2p
Cloutq outQ 0 2p
* ready: one gate of the digital next door
Cready ready 0 10f

* 32 MHz clock, 50 Ohm source, 1 ns edges
Vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n 14.625n 31.25n)
Rclk clk_s clk 50
* reset released before en
Vrst rst_s 0 pwl(0 0 50n 0 55n {vdd})
Rrst rst_s rst_n 1k
* enable: 5 ns edge at 200 ns into the include's kit buffer; precharge comes from the sequencer
Venl enl 0 pwl(0 0 200n 0 205n {vdd})
Vprel prel 0 0                    ; unused: the sequencer makes pre

* count = 47 = 101111, strapped at the pins
XDUT vdd 0 inI inQ outI outQ vbi vbq ibias en clk rst_n vdd 0 vdd vdd vdd vdd ready godualiffilter

* rshunt: 1 TOhm from every node to ground (pd moved by 0.1 nA at tt, 85 C). Without it the op with en
* low fails at ss_cold once the include's kit buffer drives the en pin (gmin, source and transient
* stepping all stop); with en through 1 kOhm from a source it converged.
.options method=gear reltol=1e-4 rshunt=1e12
.save v(vdd) v(outI) v(outQ) v(vbi) v(vbq) v(en) v(ready)
.tran 2n {tend}

.control
run
let fail = 0
let tend = time[length(time)-1]
let vh = v(vdd)[0] / 2
* en rising: the time origin
let t_en = -1
meas tran t_en WHEN v(en)=$&vh RISE=1
if t_en lt 0
  echo "ERROR: en never rose"
  let fail = 1
end
* final values: averages over the last 0.5 us
let t_fin = tend - 0.5u
let fin_i = -1
let fin_q = -1
let fin_vbi = -1
let fin_vbq = -1
meas tran fin_i AVG v(outI) FROM=$&t_fin TO=$&tend
meas tran fin_q AVG v(outQ) FROM=$&t_fin TO=$&tend
meas tran fin_vbi AVG v(vbi) FROM=$&t_fin TO=$&tend
meas tran fin_vbq AVG v(vbq) FROM=$&t_fin TO=$&tend
if (fin_i lt 0) or (fin_q lt 0) or (fin_vbi lt 0) or (fin_vbq lt 0)
  echo "ERROR: final averages failed"
  let fail = 1
end
* distances from final; each must be inside its band over the whole last 0.5 us
let e_i = abs(v(outI) - fin_i)
let e_q = abs(v(outQ) - fin_q)
let e_vbi = abs(v(vbi) - fin_vbi)
let e_vbq = abs(v(vbq) - fin_vbq)
let tail_i = -1
let tail_q = -1
let tail_vbi = -1
let tail_vbq = -1
meas tran tail_i MAX e_i FROM=$&t_fin TO=$&tend
meas tran tail_q MAX e_q FROM=$&t_fin TO=$&tend
meas tran tail_vbi MAX e_vbi FROM=$&t_fin TO=$&tend
meas tran tail_vbq MAX e_vbq FROM=$&t_fin TO=$&tend
if (tail_i lt 0) or (tail_i ge 10m) or (tail_q lt 0) or (tail_q ge 10m)
  echo "ERROR: an output is still outside its 10 mV band at the end of the run"
  let fail = 1
end
if (tail_vbi lt 0) or (tail_vbi ge 1m) or (tail_vbq lt 0) or (tail_vbq ge 1m)
  echo "ERROR: a VB is still outside its 1 mV band at the end of the run"
  let fail = 1
end
let t_rdy = -1
meas tran t_rdy WHEN v(ready)=$&vh RISE=1
if t_rdy lt t_en
  echo "ERROR: ready never rose"
  let fail = 1
end
* outputs: last exit from the 10 mV band, over the whole run (every output starts far outside it: the
* filter is off before en)
let ts_i = -1
let ts_q = -1
meas tran ts_i WHEN e_i=10m CROSS=LAST
meas tran ts_q WHEN e_q=10m CROSS=LAST
if (ts_i lt t_en) or (ts_q lt t_en)
  echo "ERROR: an output settling measure failed"
  let fail = 1
end
* VB: settling before release. Releasing the six switches kicks VB briefly (their channel charge); that
* kick is printed apart (vb_release_mv), and vb_settle_us is the last exit from the 1 mV band before the
* release, taken 20 ns before ready rises (pre falls on the same clock edge, a few ns earlier). Where VB
* is not inside its band by then, the last exit over the whole run is taken instead.
let t_rel = t_rdy - 20n
let ts_vbi = -1
let ts_vbq = -1
let vbi_rel = 1
let vbq_rel = 1
meas tran vbi_rel FIND e_vbi AT=$&t_rel
meas tran vbq_rel FIND e_vbq AT=$&t_rel
if vbi_rel lt 1m
  meas tran ts_vbi WHEN e_vbi=1m CROSS=LAST FROM=$&t_en TO=$&t_rel
else
  meas tran ts_vbi WHEN e_vbi=1m CROSS=LAST
end
if vbq_rel lt 1m
  meas tran ts_vbq WHEN e_vbq=1m CROSS=LAST FROM=$&t_en TO=$&t_rel
else
  meas tran ts_vbq WHEN e_vbq=1m CROSS=LAST
end
if (ts_vbi lt t_en) or (ts_vbq lt t_en)
  echo "ERROR: a VB settling measure failed"
  let fail = 1
end
let kick_i = -1
let kick_q = -1
meas tran kick_i MAX e_vbi FROM=$&t_rel TO=$&tend
meas tran kick_q MAX e_vbq FROM=$&t_rel TO=$&tend
if (kick_i lt 0) or (kick_q lt 0)
  echo "ERROR: VB release kick measure failed"
  let fail = 1
end
if fail eq 0
  let ts_out = ts_i
  if ts_q gt ts_i
    let ts_out = ts_q
  end
  let ts_vb = ts_vbi
  if ts_vbq gt ts_vbi
    let ts_vb = ts_vbq
  end
  let settle_us = (ts_out - t_en) / 1u
  let vb_settle_us = (ts_vb - t_en) / 1u
  let ready_us = (t_rdy - t_en) / 1u
  let vb_release_mv = kick_i / 1m
  if kick_q gt kick_i
    let vb_release_mv = kick_q / 1m
  end
  echo "settle_us = $&settle_us"
  echo "vb_settle_us = $&vb_settle_us"
  echo "ready_us = $&ready_us"
  echo "vb_release_mv = $&vb_release_mv"
else
  echo "ERROR: wake bench failed; no figures"
  quit 1
end
.endc

.end
