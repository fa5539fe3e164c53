* ==================================================================================================
* bench.inc: what every bench shares
* ==================================================================================================
* Supply, the logic levels of en and pre through kit cells, the 10 uA reference into ibias and the
* operating point with its guard. The deck gives:
*   .param vdd_on = 0      (wake) the supply rises from 0 V over the first 100 ns of the transient, so that
*                          the run starts from the unpowered circuit; default 1, the supply at vdd throughout
*   enl, prel              logic sources, 0 or {vdd} (pwl for a wake-up); kit cells make en, enb, pre, preb
*   .csparam oppoint = 1   the operating point is solved here, before the deck's analyses, and guarded;
*            oppoint = 2   the deck's first analysis solves it and keeps it, and the deck includes
*                          benches/opguard.inc right after that analysis (ac: the point its figures use)
*            oppoint = 0   in decks that run the sequencer (d_cosim's Icarus engine serves one analysis
*                          per process)
*   .csparam opguard = 1   where instance xdut holds the VB references refi and refq: they are checked
*            opguard = 2   where xdut is the analog core (gdcore) and its outputs are the deck's outI and
*                          outQ: also the filter's six integrating nodes and the two outputs (ac, thd, noise)
*            opguard = 0   nothing is checked (benches/opguard.inc: the guard and its bounds)
* The reference: 10 uA out of vdd into ibias through a kit PMOS mirror, with real compliance; its diode
* side runs from a bench supply, so that only the 10 uA is counted in vdd's current. A kit PMOS in series
* opens it while en is low: the reference follows en, as the radio's does.

.param vdd_on = 1
vdd  vdd  0 dc {vdd} pwl(0 {vdd*vdd_on} 100n {vdd})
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
*      mismatch samples) a transient of 30 us in steps of at most 10 ns, long enough for
*      the references' filters (time constant about 6 us at ss_cold) to settle. The analog core
*      (opguard = 2) skips the iteration: it failed on every run of the core (its 100 steps cost a fifth of
*      an ac run), and gmin stepping starts afresh after it, so the point found is the same.
*      The transient starts from the state that the failed stepping left (ngspice clears it only when
*      it ramps the supplies, and a ramp settled two samples in a wrong state), so where it stops no
*      second try in the same run can help: ngspice has printed its error, and the run is void. On the
*      redrawn section 1 it stopped at two of CI's sixty ac samples on the kit dantenna diodes' internal
*      nodes; with dpantenna diodes both settle (doc/design-notes.md, Benches).
if oppoint > 0
  if opguard = 2
    optran 0 1 1 10n 30u 0
  else
    optran 1 1 1 10n 30u 0
  end
end
* oppoint = 1: the operating point here, then its guard. oppoint = 2: the deck's first analysis solves it
* and keeps it (plot op1); the deck includes benches/opguard.inc right after that analysis.
if oppoint = 1
  op
.include $ROOT/benches/opguard.inc
end
if oppoint = 2
  option keepopinfo
end
.endc
