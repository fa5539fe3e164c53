* ==================================================================================================
* bench.inc: what every bench shares
* ==================================================================================================
* Supply, the logic levels of en and pre through kit cells, the 10 uA reference into ibias and the
* operating point with its guard. The deck gives:
*   enl, prel              logic sources, 0 or {vdd} (pwl for a wake-up); kit cells make en, enb, pre, preb
*   .csparam oppoint = 1   the operating point is solved here, before the deck's analyses; 0 in decks that
*                          run the sequencer (d_cosim's Icarus engine serves one analysis per process)
*   .csparam opguard = 1   where the analog core is instance xdut: its VB references are checked, else 0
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
* ---- operating point: iteration, then (where it fails, as on some mismatch samples) a 30 us transient
*      in 10 ns steps with the stepping skipped, long enough for the references' filters to settle
if oppoint = 1
  optran 1 1 1 10n 30u 0
  op
end
* A transient fallback that stopped short leaves a reference's filter (several us) half charged and
* every figure after it wrong: each reference must be within 20 mV of VDD/2 (5 mV of divider mismatch
* was seen on a sample at ss_cold).
if opguard = 1
  let vmid_op = v(vdd) / 2
  let vrefi_op = v(xdut.refi)
  let vrefq_op = v(xdut.refq)
  if abs(vrefi_op - vmid_op) > 20m
    echo "operating point off: refi = $&vrefi_op V against $&vmid_op V"
    quit 1
  end
  if abs(vrefq_op - vmid_op) > 20m
    echo "operating point off: refq = $&vrefq_op V against $&vmid_op V"
    quit 1
  end
end
.endc
