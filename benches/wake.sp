* ==================================================================================================
* wake.sp: wake-up of the top level with its sequencer
* ==================================================================================================
* top level, sequencer through d_cosim (build/seq.vvp); ip/seq.sp included like the upper levels
* inputs    at VB_I, VB_Q through 1 kOhm; outputs into 2 pF
* supply    rises from 0 V over the first 100 ns (vdd_on = 0, benches/bench.inc): the run starts from the
*           unpowered circuit, whose operating point always converges, and the core powers up disabled
*           before en (the disabled core's own operating point found none at ss_cold once section 1 was
*           redrawn: gmin, source and transient stepping all stopped)
* clk       32 MHz through 50 Ohm, 1 ns edges, 142 periods (to 4.45 us: past the row's 4 us from en), then
*           low: after ready the sequencer holds its outputs, and the rest of the run only settles
*           the analog core (at tt the same figures as with the clock running to the end, in 55 %
*           of the time);  rst_n at 150 ns;  count = 47 (1.5 us of precharge)
* en        enl at 400 ns, 5 ns edge, through the include's kit buffer; t_en where en crosses vdd/2
* figures, from en (us):
*   settle_us      both outputs within 10 mV of final (average over the run's last 1 us), the worse
*                  output (row wake_time)
*   vb_settle_us   VB_I and VB_Q within 1 mV of final
*   ready_us       ready rising
*   vb_release_mv  (info) largest VB kick after the switches open
*   drift_mv       (info) the larger output move over the last 1 us: its average over the last 0.25 us
*                  less that over the first 0.25 us of that microsecond
* waveform  wake_wave.txt: outI, outQ, VB_I, VB_Q, pre, ready, en (the datasheet's plot)
* A failed measure, an output outside its band at the end, or an output that moves more than 1 mV over
* the last 1 us (still settling: its final value would be wrong) prints ERROR and leaves its figure out.
* opguard = 0: the core is off at the operating point.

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
.param vdd_on = 0                 ; the supply rises over the first 100 ns
.param tend = 5.4u                ; 5 us after en (0.4 us), 1 us past the row's limit; the last 1 us gives the final value

* inputs at VB through 1 kOhm
Rini vbi inI 1k
Rinq vbq inQ 1k
* next stages
Clouti outI 0 2p
Cloutq outQ 0 2p
* ready: one gate of the digital next door
Cready ready 0 10f

* 32 MHz clock, 50 Ohm source, 1 ns edges; 142 periods, then low
Vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n 14.625n 31.25n 142)
Rclk clk_s clk 50
* reset released once the supply is up, before en
Vrst rst_s 0 pwl(0 0 150n 0 155n {vdd})
Rrst rst_s rst_n 1k
* enable: 5 ns edge at 400 ns into the include's kit buffer; precharge comes from the sequencer
Venl enl 0 pwl(0 0 400n 0 405n {vdd})
Vprel prel 0 0                    ; unused: the sequencer makes pre

* count = 47 = 101111, strapped at the pins
XDUT vdd 0 inI inQ outI outQ vbi vbq ibias en clk rst_n vdd 0 vdd vdd vdd vdd ready godualiffilter

* rshunt: 1 TOhm from every node to ground (pd moved by 0.1 nA at tt, 85 C): a path besides leakage for
* the nodes that float while the core is disabled (it was first added for the disabled core's operating
* point at ss_cold, which now starts unpowered instead).
.options method=gear reltol=1e-4 rshunt=1e12
.save v(vdd) v(outI) v(outQ) v(vbi) v(vbq) v(en) v(ready) v(xdut.pre)
.tran 2n {tend}

.control
run
* the waveform for the datasheet's wake-up plot (measure/plot_datasheet.py); no figure reads it
wrdata wake_wave.txt v(outI) v(outQ) v(vbi) v(vbq) v(xdut.pre) v(ready) v(en)
let fail = 0
let tend = time[length(time)-1]
let vh = v(vdd)[length(time)-1] / 2
* en rising: the time origin
let t_en = -1
meas tran t_en WHEN v(en)=$&vh RISE=1
if t_en lt 0
  echo "ERROR: en never rose"
  let fail = 1
end
* final values: averages over the last 1 us
let t_fin = tend - 1u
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
* distances from final; each must be inside its band over the whole last 1 us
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
* drift: each output's average over the last 0.25 us against that over the first 0.25 us of the last
* 1 us; at most 1 mV
let t_d1 = t_fin + 0.25u
let t_d2 = tend - 0.25u
let d1_i = -1
let d2_i = -1
let d1_q = -1
let d2_q = -1
meas tran d1_i AVG v(outI) FROM=$&t_fin TO=$&t_d1
meas tran d2_i AVG v(outI) FROM=$&t_d2 TO=$&tend
meas tran d1_q AVG v(outQ) FROM=$&t_fin TO=$&t_d1
meas tran d2_q AVG v(outQ) FROM=$&t_d2 TO=$&tend
if (d1_i lt 0) or (d2_i lt 0) or (d1_q lt 0) or (d2_q lt 0)
  echo "ERROR: drift averages failed"
  let fail = 1
end
let drift_i = abs(d2_i - d1_i)
let drift_q = abs(d2_q - d1_q)
let drift_mv = drift_i / 1m
if drift_q gt drift_i
  let drift_mv = drift_q / 1m
end
if drift_mv gt 1
  echo "ERROR: an output moves $&drift_mv mV over the last 1 us (bound 1 mV): not settled"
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
  echo "drift_mv = $&drift_mv"
else
  echo "ERROR: wake bench failed; no figures"
  quit 1
end
.endc

.end
