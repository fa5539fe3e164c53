* ==================================================================================================
* bench.inc: what every bench shares
* ==================================================================================================
* Supply, the logic levels of en and pre through kit cells, the 10 uA reference into ibias and the
* operating point with its guard. The deck gives:
*   enl, prel              logic sources, 0 or {vdd} (pwl for a wake-up); kit cells make en, enb, pre, preb
*   .csparam oppoint = 1   the operating point is solved here, before the deck's analyses; 0 in decks that
*                          run the sequencer (d_cosim's Icarus engine serves one analysis per process)
*   .csparam opguard = 1   where instance xdut holds the VB references refi and refq: they are checked
*            opguard = 2   where xdut is the analog core (gdcore) and its outputs are the deck's outI and
*                          outQ: also the filter's six integrating nodes and the two outputs (ac, thd, noise)
*            opguard = 0   nothing is checked
* The reference: 10 uA out of vdd into ibias through a kit PMOS mirror, with real compliance; its diode
* side runs from a bench supply, so that only the 10 uA is counted in vdd's current. A kit PMOS in series
* opens it while en is low: the reference follows en, as the radio's does.

vdd  vdd  0 {vdd}
* ---- logic levels
XBE  en   enl  vdd 0 sg13g2_buf_2
XIE  enb  enl  vdd 0 sg13g2_inv_2
XBP  pre  prel vdd 0 sg13g2_buf_2
XIP  preb prel vdd 0 sg13g2_inv_2
* ---- 10 uA reference
vddr vddr 0 {vdd}
Irf  pdr  0 10u
XPRD pdr   pdr vddr vddr sg13_lv_pmos w=6u l=2u    ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; diode, bench supply
XPRS ibr   pdr vdd  vdd  sg13_lv_pmos w=6u l=2u    ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; mirror output, from vdd
XPRE ibias enb ibr  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; follows en

.control
* ---- operating point: iteration, gmin stepping and source stepping; where all three fail (as on some
*      mismatch samples) a transient of 30 us in steps of at most 10 ns from a cold start, long enough for
*      the references' filters (time constant about 6 us at ss_cold) to settle
if oppoint = 1
  optran 1 1 1 10n 30u 0
  op
end
* ---- operating-point guard: it echoes what it reads, then stops the run if anything failed. Every value
*      starts at 9 V, so that a node it cannot find (a renamed net, a missing instance) fails it: ngspice
*      leaves a failed `let` unset, and an `if` on an unset vector is false, which would pass silently.
let op_bad = 0
* opguard > 0: a transient fallback that stopped short leaves a reference's filter half charged and every
* figure after it wrong: each reference must be within 20 mV of VDD/2 (5 mV of divider mismatch was seen
* on a sample at ss_cold).
if opguard > 0
  let vmid_op = v(vdd) / 2
  let vrefi_op = 9
  let vrefq_op = 9
  let vrefi_op = v(xdut.refi)
  let vrefq_op = v(xdut.refq)
  if (vrefi_op > 8) or (vrefq_op > 8)
    echo "operating point guard: xdut.refi or xdut.refq not found"
    let op_bad = 1
  else
    let drefi_op = (vrefi_op - vmid_op) / 1m
    let drefq_op = (vrefq_op - vmid_op) / 1m
    echo "operating point: refi - vdd/2 = $&drefi_op mV, refq - vdd/2 = $&drefq_op mV"
    if abs(vrefi_op - vmid_op) > 20m
      echo "operating point off: refi = $&vrefi_op V against $&vmid_op V"
      let op_bad = 1
    end
    if abs(vrefq_op - vmid_op) > 20m
      echo "operating point off: refq = $&vrefq_op V against $&vmid_op V"
      let op_bad = 1
    end
  end
end
* opguard = 2: the filter's nodes N1, N2, N3 of each path (section ports, so that the extracted section 1
* keeps their names) and the two outputs, each against its own path's VB. A healthy core holds them at VB
* plus the CCIIs' X-Y and W offsets times their gains: at most 9.4 mV at the five corners and 24.4 mV
* over 26 mismatch samples at tt and ss_cold, five of them through the fallback (bench ac, schematic). A
* fallback cut to 10 us leaves N1Q 128 mV off (the references 94 mV low), one cut to 3 us 316 mV (the
* references at 41 % of VDD/2), ss_cold. The bound, 50 mV, is twice the largest healthy offset and 2.5
* times under the 10 us fallback's.
* Decks that hold pre high for the operating point (thd) read nodes held by the switches there: that check
* is on the references and the outputs.
if opguard = 2
  let opnode_max = 50m
  let opnode_worst = 0
  set opnode_at = none
  foreach nd xdut.xflt.n1i xdut.xflt.n2i xdut.xflt.n3i outi
    let dv_op = 9
    let dv_op = v($nd) - v(vbi)
    if dv_op > 8
      echo "operating point guard: $nd or vbi not found"
      let op_bad = 1
    else
      let dvm_op = dv_op / 1m
      echo "operating point: $nd - vbi = $&dvm_op mV"
      if abs(dv_op) > opnode_worst
        let opnode_worst = abs(dv_op)
        set opnode_at = $nd
      end
    end
  end
  foreach nd xdut.xflt.n1q xdut.xflt.n2q xdut.xflt.n3q outq
    let dv_op = 9
    let dv_op = v($nd) - v(vbq)
    if dv_op > 8
      echo "operating point guard: $nd or vbq not found"
      let op_bad = 1
    else
      let dvm_op = dv_op / 1m
      echo "operating point: $nd - vbq = $&dvm_op mV"
      if abs(dv_op) > opnode_worst
        let opnode_worst = abs(dv_op)
        set opnode_at = $nd
      end
    end
  end
  let opnode_worst_mv = opnode_worst / 1m
  let opnode_max_mv = opnode_max / 1m
  if opnode_worst > opnode_max
    echo "operating point off: $opnode_at is $&opnode_worst_mv mV from its VB (bound $&opnode_max_mv mV)"
    let op_bad = 1
  end
end
if op_bad > 0
  quit 1
end
.endc
