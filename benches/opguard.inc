* ==================================================================================================
* opguard.inc: the operating-point guard, .included inside a .control block
* ==================================================================================================
* Reads plot op1, the first operating point of the run: bench.inc's own (oppoint = 1), or the one that
* the deck's first analysis solved and kept (oppoint = 2), which is the point its figures come from. It
* echoes what it reads, stops the run if anything failed, and else removes its own vectors and returns
* to the plot it found. Every value starts at 9 V, so that a node it cannot find (a renamed net, a
* missing instance, a vector left out of the deck's save list) fails it: ngspice leaves a failed `let`
* unset, and an `if` on an unset vector is false, which would pass silently.
* opguard = 0: nothing is read, and nothing is added to the plot (a deck may print it whole).
*
* opguard > 0, the references: a transient fallback that stopped short leaves a reference's filter half
* charged and every figure after it wrong: each reference must be within 20 mV of VDD/2 (5 mV of divider
* mismatch was seen on a sample at ss_cold).
* opguard = 2, the filter's nodes N1, N2, N3 of each path (section ports, so that the extracted section 1
* keeps their names) and the two outputs, each against its own path's VB. A healthy core holds them at VB
* plus the CCIIs' X-Y and W offsets times their gains: at most 9.4 mV at the five corners and 24.4 mV
* over 26 mismatch samples at tt and ss_cold, five of them through the fallback (bench ac, schematic). A
* fallback cut to 10 us leaves N1Q 128 mV off (the references 94 mV low), one cut to 3 us 316 mV (the
* references at 41 % of VDD/2), ss_cold. The bound, 50 mV, is twice the largest healthy offset and 2.5
* times under the 10 us fallback's. Decks that hold pre high for the operating point (thd) read nodes
* held by the switches there: that check is on the references and the outputs.
if opguard > 0
  set opguard_back = "$curplot"
  setplot op1
  strcmp opguard_cmp "$curplot" "op1"
  let op_bad = 0
  if $opguard_cmp <> 0
    echo "operating point guard: no operating-point plot op1"
    let op_bad = 1
  end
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
  unlet op_bad vmid_op vrefi_op vrefq_op drefi_op drefq_op
  if opguard = 2
    unlet opnode_max opnode_worst dv_op dvm_op opnode_worst_mv opnode_max_mv
  end
  setplot $opguard_back
end
