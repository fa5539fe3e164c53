# Design notes: failures met, with cause and fix

Each entry names the block, what failed, why, and what was changed. Figures name the bench and corner of
the `signoff sim` run that showed them (schematic, estimated wire loads).

## Filter (the sections, ip/filter.sp)
- **Image rejection 27.2 dB at tt with the first CFOA (bench ac).** Cause: the mains of the I and Q paths had
  different scales k (M1 3.5 against 2, M2 4.5 against 1.5, M3 2 against 1), chosen from each one's own peak
  X current. The CFOA's Y-to-Z transconductance error and phase lead grow with k (cfoa_char: 0.5 % and 0.4
  degree at k = 1, 2 to 3 % and 3 to 4 degrees at k = 3.5), so the two paths' integrators differed by a few
  per cent and degrees: an I/Q mismatch, which is an image. Fix: the Q-path main of each section takes the
  I-path main's k (33.3 dB at tt with the same CFOA; +0.26 mA).
- **Centre 1.78 MHz and bandwidth 1.71 MHz at tt (bench ac), against 1.90 to 1.95 and 1.8 to 2.2.** Cause:
  the CFOAs' transconductance is 1 to 3 % below 1/R_X and r_X (130 to 250 ohm at k = 1) adds to every R_X;
  both lower w_c and w_IF. Fix: the node capacitors are trimmed to 0.90 of the ideal node totals and R_IF to
  1.026 of the ideal values (model/sizing.py, C_TRIM and RIF_TRIM); centre 1.91 MHz and bandwidth 1.87 MHz
  at tt after the trim.

## Benches
- **No operating point at ss_cold (bench ac, whole filter).** Cause: the 10 uA bench reference was an ideal
  current source into ibias; during the operating-point search the bias block's input switch is partly off,
  the ideal source has no compliance, and the node runs away to hundreds of volts (rppd 'vmax' warnings, then
  a singular matrix). Fix: the reference reaches ibias through a kit PMOS mirror with real compliance; its
  diode side runs from a separate bench supply so that only the 10 uA is counted in vdd's current.
- **-3 dB edges read 0.1 % off (tests/test_measure.py).** Cause: the edge was taken 3.000 dB below the
  peak; the half-power point is 3.0103 dB down. Fix: measure/ac.py uses 10 log10(2).
- **Noise share lines did not add up.** Cause: ngspice's `print all` of the summary plot prints the
  whole-device lines unreliably (their values are shifted against their names); the generator lines add up
  to onoise_total within 1 %. Fix: measure/noise.py keeps generator lines only and checks their sum against
  the total.
- **`.noise` wrote nothing.** Cause: a `save` list before `.noise` leaves the noise plot empty ("no data
  saved for Noise analysis"). Fix: the noise deck saves nothing.

- **The sequencer went dead in the top-level decks once they used benches/bench.inc ("mismatched
  co-simulator input counts 9/0").** Cause: the include solved an operating point first, and d_cosim's
  Icarus engine serves one analysis per process, so the transient after it found the logic spent. Fix: the
  include solves the operating point only where the deck sets `oppoint = 1`; the decks with the sequencer
  (wake, idd, pd) set 0 and run their one transient.
- **No operating point with en low at ss_cold once the include's kit buffer drove the en pin** (gmin,
  source and transient stepping all stopped; an ideal source, or one through 1 kOhm, converged). Fix:
  `.options rshunt=1e12` in the three top-level decks (1 TOhm from every node to ground: pd moved by
  0.1 nA).
- **The CCII loop copies carried 5 to 10 fF on X; section 1's extraction has 49 to 61 fF there
  (cfoa_loop).** Cause: the copies kept the schematic's wire estimates. The netlist extracted from
  layout/cint1.py (cells.spice of `signoff sim signoff/godualiffilter.toml ac --corner tt`, every Cw on the
  net summed) has 61.2 fF on M1I's X (57.0 on M1Q's) and 49.3 and 53.2 fF on the couplers' X; M1's X takes
  10 fF more of filter wire (ip/filter.sp). Fix: the copies carry M1's 71.2 fF and K1's 53.2 fF, and 60 fF
  (an estimate of that size) on the X of every CCII not drawn yet. Worst margin 62.61 to 60.29 degrees at
  tt and 56.89 to 54.06 at ff_cold, M2 at VB + 158 mV in both (`signoff sim signoff/godualiffilter.toml
  cfoa_loop --corner tt` and `--corner ff_cold`, 2026-12-23, before and after); limit 45.
  With section 1 redrawn for its matched cells (2026-12-24): xI 60.8, xQ 53.9, xkI 62.7, xkQ 57.4 fF;
  the copies carry 70.8 and 62.7 fF, and the worst margin is unchanged (60.29 at tt, 54.06 at ff_cold,
  M2's; K1's 60.43 and 57.10).

- **The operating-point guard read the two references alone, while seven of CI's ac mismatch runs, the
  row's worst among them, reached their operating point only through the transient fallback (design
  review, R13).** A fallback that stops short leaves the core off its point with the references nearly
  right. Fix: the guard (benches/opguard.inc) also reads N1, N2, N3 of each path and both outputs against
  their own path's VB, bound 50 mV. Healthy offsets, bench ac on the schematic (`signoff sim ... ac
  --corner tt` and `--corner ss_cold --samples 2 --schematic`, 2026-12-24, and the operating point alone on
  copies of those runs for seeds 1 to 12 at tt and 3 to 12 at ss_cold and the other three corners): at most
  9.4 mV at the five corners and 24.4 mV over the 26 samples (tt sample 9, N2Q), five of them through the
  fallback (ss_cold samples 2, 5, 10, 11, 12). The fallback forced and cut to 10 us at ss_cold left N1Q 128
  mV off with the references 94 mV low, cut to 3 us 316 mV with them at 41 % of VDD/2 (ngspice on a copy
  of the run): both over the bound. The extracted section keeps the names (`signoff sim ... ac --corner
  tt`, section 1 extracted: the same eight lines, 5.7 mV at most; 6.5 mV on the redrawn section 1).
- **The model bench's .nodeset lines took in the guard's own vectors (op_bad) once the guard ran in
  every deck that solves its operating point in bench.inc.** Cause: `let` adds a vector to the current
  plot, and model/fit_model.py prints the operating point whole to make its nodesets. Fix: the guard reads
  and adds nothing where opguard = 0 and removes its vectors when it passes (tests/test_opguard.py); model
  at tt: 0.728669 %, as before. With the planted fault filter_feedback_crossed the guard passes (offsets
  5 mV at most) and the row still catches it: 15.85 % at tt, 14.80 % at ff_cold (`signoff sim ... model`
  on a patched copy, 2026-12-24).
- **A node that the guard could not read passed it.** Cause: ngspice leaves a failed `let` unset, and an
  `if` on an unset vector is false: a renamed net or a vector left out of a save list would have passed
  silently (the references' guard had the same gap). Fix: every value starts at 9 V, and a value still
  there fails the run as not found; tests/test_opguard.py runs the guard on a stand-in core of DC sources.
- **The wake bench took its final value from its own last 0.5 us and ended at 4.2 us (R12).** Cause: a slow
  drift would move the final value with the run. Fix: 8.2 us, the final value from the last 1 us, and an
  output that moves more than 1 mV over that microsecond fails the run (drift_mv: 0.007 mV at tt, 0.0038 at
  ss_cold, section 1 extracted). The old deck's final values were 0.05 mV low (outputs and VB still creeping
  up): settle_us 0.373219 to 0.373652 at tt, vb_settle_us 0.50995 to 0.513797, vb_release_mv 4.4548 to
  4.50718 (`signoff sim signoff/godualiffilter.toml wake --corner tt` on both decks, 2026-12-24). The longer
  run took 960 s at tt, the clock's edges costing about 50 time steps each. The clock now stops after 136
  periods (4.25 us, past the row's 4 us from en): the sequencer holds its outputs after ready and nothing
  else in the bench reads the clock, so the last 4 us only settle the core. At tt every figure is the same
  as with the clock running to 8.2 us (the four above, and the final values to 7 digits; ngspice on a copy
  of the run), in 531 s against 960 (the machine loaded as in CI); side by side, the old 4.2 us deck took
  555 s and the new one 578 s. settle_us at ss_cold: 0.4748 (`signoff sim ... wake --corner ss_cold`).
- **Every analysis of a deck solved its own operating point: the ac bench's op, wanted and image runs did gmin
  stepping three times, and a sample through the fallback ran its 30 us transient three times (193 s against
  26 s for a sample that converges, ss_cold, schematic; about 375 s against 45 s extracted).** Cause:
  ngspice solves the point again for each analysis, from scratch. Fix: the ac deck (oppoint = 2) keeps the
  point that its wanted run solved (option keepopinfo) and the guard reads that one, the point the figures
  come from; and the core's decks skip the direct iteration, which failed on every run of the core (gmin
  stepping restarts from zero after it). Bench ac at tt, section 1 extracted: 50 s to 25 s, every figure the
  same to the printed digits, as on ss_cold's nominal run and sample 1 (schematic); thd and noise keep their
  own op (keepopinfo renames the noise deck's plots). A run through the fallback moves a little: ss_cold
  sample 4 (ngspice on copies of campaign 1's run, doc/mismatch.md) reads 31.2688 dB before and 31.2718
  after on the worse output (the row), 48.5735 and 48.5913 on the I output, the same with the direct
  iteration kept: the fallback's end point depends on the state that the analysis before it left (the
  explicit op, before), and is itself 0.01 to 0.04 dB from settled (below). Tried and dropped: a fallback
  that starts with precharge on (references charged through the bypass, 5 us): its own operating point was
  settled, but each AC run's own fallback took the precharge source's DC value and started cold, and gave a
  peak gain of -38 dB.
- **The 30 us transient fallback is not quite settled at ss_cold (references 2 to 3 mV short; time
  constant about 6 us).** On ss_cold sample 2 (schematic) the worse output reads 35.340 dB with a 20 us
  fallback, 35.4295 with 30 us and 35.4434 with 60 us (ngspice on copies of the run). Kept at 30 us: a
  shorter one moves the figure by 0.09 dB, and 30 us is within 0.014 dB of the settled point.
- **Fewer AC points were weighed and dropped.** ngspice spreads the 170 points of `ac dec 100 200k 10Meg`
  evenly over 1.7 decades, so 2 MHz falls between 1.978 and 2.025 MHz and the image rejection is
  interpolated; every other point (dec 50) moves it by up to 0.065 dB (ss_cold sample 2), more than the
  0.01 dB allowed. The AC sweeps cost about 7 s of an ac run; the operating points cost the rest.

- **No operating point on two of CI's sixty ac samples once section 1 was redrawn (ff_cold sample 2,
  ss_cold sample 12): gmin and source stepping failed, and the 30 us transient fallback stopped with
  "timestep too small"** (`signoff run signoff/godualiffilter.toml -j 4`, 2026-12-24 01:54, stopped after
  its ac bench; the guard then found no plot and failed the runs, as it should). Cause: the trapezoidal
  rule in the fallback's transient, on the larger cells' cold start. A 1 us supply ramp got both runs
  through, but into a wrong state that the guard's DC bounds did not see (ff_cold sample 2: node offsets
  within 23 mV, yet the filter peaking by 41.5 dB at 0.48 MHz): not taken. Gear with 1 TOhm from every
  node to ground settled both (centre 2.387 MHz, peak gain 0.58 dB, image rejection 30.43 dB at ff_cold
  sample 2; 1.583 MHz, -0.11 dB, 37.18 dB at ss_cold sample 12; ngspice on copies, measure.ac), but taken
  for every run it stopped on others that the trapezoidal rule settles (three of CI's sixty: tt 5, ss_cold
  4 and 6, in a CI run stopped for it; 21 of the 96 samples of a campaign run stopped for it). Fix: the
  trapezoidal fallback first, and gear with the shunts only where it finds no point (benches/bench.inc,
  benches/ac.sp). The guard's DC bounds do not catch a wrong state whose nodes sit near VB; the figures
  do (open: a guard on the AC response's shape).
- **The gear retry could not save a run, and CI stayed red on the wake bench: at ff_cold its transient
  stopped at the enb edge (203.6 ns, "timestep too small ... trouble with node
  xs1.x707.d1#internal", x707 being a dantenna on enb), and at ss_cold the disabled core found no
  operating point (gmin, source and transient stepping all stopped)** (the wake runs' logs of a `bash
  .ci/run` on commit 6d048aa, 2026-12-24 04:05, stopped before its end; the project's CI on 0219394, with
  the same decks, failed its spec check after 2977 s). Causes, from ngspice on copies of CI's runs (2026-12-24 05:45 to
  07:45): (1) signoff voids a run on any ngspice error line, and a retry comes only after the first try
  has printed one, so the retry of commit 6d048aa could never give a figure; (2) ngspice's transient
  operating point starts from the state that the failed gmin and source stepping left (it clears it only
  when it ramps the supplies), so whether it settles is a matter of that state: from a cleared state
  (`optran 0 0 0`) both ac samples settled (30.4352 and 37.1805 dB, the same as the gear retry's), but
  that costs 127 to 393 s a run at ss_cold and ff_cold and over 10 minutes at tt; `optran 0 1 0` (no
  source stepping) stopped on ff_cold sample 5, which source stepping settles; a 10 us supply ramp left
  N2Q 54.6 mV off (the guard failed the run); (3) the kit's dantenna model (three diodes with series
  resistance, internal nodes, 700 ns transit time, "designed for reverse direction") is where the
  solver stopped: with the eight diodes taken out of the extracted netlist the wake bench passed the
  enb edge at ff_cold, and with each replaced by a dpantenna (transit time 1 ps, cathode on the NWell
  at vdd) the wake bench passed it too and both ac samples settled without an error line (source
  stepping at ff_cold sample 2: 30.4346 dB; the transient at ss_cold sample 12: 37.1813 dB). The
  disabled core's operating point at ss_cold failed with the diodes out as well. Fixes: section 1's
  antenna diodes are dpantenna (layout/cint1.py, ip/cint1.sp); the retry is gone (benches/bench.inc,
  benches/ac.sp); the wake bench starts unpowered: its supply rises over the first 100 ns (vdd_on = 0
  in benches/bench.inc), reset is released at 150 ns and en rises at 400 ns, so that its operating point
  is that of the unpowered circuit (it converged at every corner tried) and the core powers up disabled
  before en.
- **Campaign 2's ss_cold sample 36 (not one of CI's seeds): dynamic gmin stepping converged, to a point
  with N2Q 473 mV, N1Q 270 mV and N1I 259 mV off their VB; the guard failed the run** (`make mismatch`,
  2026-12-24 06:48, doc/mismatch.md). The DC equations of that sample have a second solution, which gmin
  stepping can reach. ngspice on a copy of the run with the operating point solved by a transient from
  the cleared state instead (`optran 0 0 0 10n 30u 0`, 180 s) found the proper point (every node within
  10.4 mV of its VB) and 36.10 dB on the worse output (40.18 on I; centre 1.562 MHz). Whether the second
  solution is a state the circuit can hold has not been simulated (the wake bench, which reaches the
  point through the precharge, runs on nominal corners only); left open. The guard is what stops such a
  point from giving figures; the transient from a cleared state for every run costs 127 to 393 s a run
  (over 10 minutes at tt), too much for CI's sixty samples.

## Bias (ip/bias.sp)
- **vbp settled with a 0.5 us time constant at wake-up (bench wake, tt).** Cause: about 17 pF of CFOA and
  buffer PMOS gates hang on vbp and vcp, and the PMOS reference branch carried one 5 uA unit. Fix: the
  branch is eight units (40 uA), the resistor RP a eighth (same 0.19 V drop); the lines' values are
  unchanged (bias_char, tt: vbp 0.487 V below vdd).

## The first CFOA (ip/cfoa.sp before the CCII revision)
- **Wide single fingers carried the wrong current (a 63 um PMOS drew 0.75 uA instead of 52 uA).** Cause: the
  kit model depends on finger width. Fix: every current source repeats the bias contract's unit finger (ng).
- **X-Y loop unstable, -54 degrees at a 175 MHz crossover (cfoa_loop).** Cause: slow fold nodes (6u/1u
  cascodes at 2.5 uA) and the Miller second pole at 100 to 200 MHz. Fix: 3u/0.3u fold cascodes and a larger
  Miller capacitor.
- **Miller MOS capacitor swung 2 to 12 fF/um2 with the signal.** Cause: gate on O, biased at the edge of
  inversion. Fix: gate on X, so it sits in depletion at 2.3 to 2.8 fF/um2.
- **A two-stage W buffer had 7 degrees of margin on 2 pF.** Cause: its output pole (about 14 MHz) lay below
  the crossover. Fix: a single-stage W with a 0.3 pF MIM: 87 to 88 degrees.
- **28 degrees at the edge of the X range (ss_cold) with 15 uA per k of push current.** Fix: 20 uA per k;
  the range edge is still below 45 degrees at ss_cold and ff_cold (38 to 41 degrees with every Y at
  VB + 0.17 V), outside the row's bench, which breaks the loops at VB.
- **Longer NMOS cascodes (L = 2u) for Z output resistance cost 6 to 7 degrees on M2I** through the
  neighbours' Z drains on its X node. Fix: reverted.
- **Loop-gain copies coupled through shared bias lines (cfoa_loop).** Cause: the injection copies drove the
  shared lines below about 1 MHz. Fix: each copy has its own bias block.

## VB buffer and reference (ip/vbbuf.sp, ip/vbref.sp)
- **vbref offset of -3.4 mV at tt.** Cause: unequal on-resistance of the power-down switches at the top and
  bottom of the divider. Fix: switches widened to 16 um and 4 um; +0.3 mV at ss_cold.
- **The first buffer's NMOS path had almost no gain.** Cause: its pair's drain sat 0.08 V above the tail (triode).
  Fix: the NMOS output is driven by current mirrors (a fixed 300 uA sink capacity less a copy of the PMOS
  output's current): push-pull without stacked gate voltages.
- **The first loop measurement was wrong (74 degrees reported).** Cause: every injection was on in one AC run
  and they coupled through the high-impedance reference node. Fix: one source per AC run; the formula checked
  on a circuit with a known return ratio.
- **Z_out 39 ohm at tt, then a loop that never crossed unity.** Cause: low first-stage gain (pair output
  conductance); after doubling gm1 with Rz unchanged, gm1 Rz > 1 flattened the loop gain above unity.
  Fix: pair 160u/4u at 80 uA, Cc 2.2 pF, Rz 0.9 kOhm: Z_out 12 to 18 ohm at four corners, 24.8 ohm at
  ss_hot (vb_loop), margin 65 degrees or more everywhere.
- **Offset 6 to 10 mV.** Cause: the mirror's VSG did not match the output device's. Fix: 18u/0.7u mirror
  (2.5 to 4.4 mV).
- **The noise bench overstated VB noise (10.7 against 9.0 nV/rtHz).** Cause: five buffers on one reference in
  the bench; each buffer's gate noise returns onto the high-impedance ref node. Fix: the buffer pair on a
  reference of its own, as in the filter.

## Sequencer and switches (rtl/seq.sv, ip/seq.sp, ip/pchsw.sp)
- **d_cosim could not open the .vvp.** Cause: signoff fills in $ROOT in decks and their includes, not in
  library cells. Fix: ip/seq.sp is included by the decks, not listed as a cell.
- **Every wake measure failed ("en never rose").** Cause: `{vdd/2}` in a .control measure is read as a
  vector named vdd, which the save list did not hold. Fix: save v(vdd) and use v(vdd)[0]/2.
- **VB settling read the release instant.** Cause: a last crossing over the whole run caught the kick when
  the switches open. Fix: VB settling is measured up to 20 ns before ready; the kick is printed apart
  (vb_release_mv).
- **No operating point on 2 of 12 mismatch samples at ff_cold (bench ac).** Cause: gmin and source
  stepping drove rppd nodes far outside their range (vmax warnings) and the default transient fallback
  stopped on 'timestep too small'. Fix: the AC-type decks find the operating point by a 4 us transient from
  the initial guess with the stepping skipped (`optran 1 1 1 10n 4u 0`).
- **CFOA noise 291 uVrms at the filter's input and THD -38 dBc at tt with the first, class-A X stage (benches
  noise, thd).** Cause: a fixed push source of 20 uA per k and its Z copy carry their full current, and
  noise, all the time; the class-A pull falls to a quarter of its current at the edge of the range.
  Fix: a class-AB X stage (floating Monticelli control between the push and pull gates, translinear stacks
  setting 5 uA a finger at idle), push and pull copied to Z: 204 uVrms and -41 dBc at tt, 16 CFOAs
  about 1.3 mA instead of 1.9 mA.
- **Miller right-half-plane zero at low idle current: 13 to 27 degrees on M1I to M3I (cfoa_loop).** Cause: the
  zero at gm_out/Cc fell near the 35 to 55 MHz crossover. Fix: a nulling rppd in series with the Miller
  capacitors; 61 to 79 degrees over the corners.
- **The filter's operating point failed at 1.25 to 2.5 uA a finger of idle current.** Fix: 5 uA a finger.
- **r_X of the class-AB stage is 460 ohm at k = 1 (target 37).** Cause: r_X follows w Cc/(gm_in gm_out) and
  gm_out is small at the low idle current; the weakest loop (M2I) bounds the loop bandwidth. Not fixed: its
  effect on w_c and w_IF is taken up by the trim in model/sizing.py.

## Filter at the corners
- **THD -32 dBc at ss_cold (bench thd).** Cause: the VB buffers; with ideal buffers the same run gives
  -41.8 dBc, with ideal CFOAs instead -63.6 dBc. Each buffer returns about 110 uA peak of its path's
  resistor currents, which its class-AB output at 1.08 V does not carry linearly.
- **7 MHz attenuation 28.9 dB at ff_cold (limit 30) and a k-dependent lead (bench ac; a transconductance
  bench of one CFOA).** Cause: the Miller capacitors were scaled with k (nt = ceil(k)), and their current
  flows out of X with the X stage's and is copied to Z; against a fixed R_X it grew with k: the k = 4.5 mains'
  transconductance led by 35 degrees and rose by 47 % at 7 MHz. Fix: one Miller unit and one error-amplifier
  unit for every k (gm1/Cc, the crossover, stays put); only the output fingers scale. The transconductance is
  then flat within 2.5 % and 3.6 degrees to 7 MHz; attenuation 32.0 dB at ff_cold, 40.1 at tt.
- **Passband peak of +3.2 dB and a 1.76 MHz band at tt once the lead was gone.** Cause: the CFOAs' remaining
  excess phase lag (r_X rising with frequency, mirror poles) in the integrators raises the ladder's Q. Fix:
  an rppd in series with each node's MIM, for a 4 degree lead at 2 MHz (model/sizing.py LEAD_DEG), and the
  trims retuned (C_TRIM 0.874, RIF_TRIM 1.04): +0.32 dB, 1.86 MHz wide at 1.915 MHz at tt.
- **Noise rose from 204 to 232 uVrms with one error-amplifier unit for every k.** Cause: the big-k mains
  lost their wider input pairs. Not fixed: a wider pair at one Miller unit moved the crossover five times
  higher and the loop went unstable (-18 degrees at tt). The row's limit (250) is met.
- **THD -32 dBc at ss_cold, first blamed on the VB buffers.** Cause: the thd deck's operating point failed
  and ngspice fell back to a short transient, which left the reference filter (0.5 MOhm, 8.4 pF) half
  charged: ref ramped from 0.26 to 0.48 V through the record, the ramp leaked into the harmonic bins and the
  low common mode cost the CFOAs headroom. The ideal-buffer comparison happened to solve its operating point
  and so pointed at the wrong block (the buffer alone, 107 uA peak into its load at ss_cold: -59 dBc).
  Fix: thd.sp holds precharge for the operating point (reference filter bypassed, nodes at VB) and releases
  it at 20 ns; every AC-type deck falls back to a 30 us transient and stops with an error when the
  reference is not within 5 mV of VDD/2 at the operating point. -41.9 dBc at ss_cold.
- **Passband peak of +3.4 dB and THD -31 dBc at ff_hot (full `signoff run`, 23:06 run).** Cause: the
  CFOAs' excess lag grows at the hot, fast corner (cfoa_char: r_X 811 against 464 ohm at k = 1, Y-to-Z phase
  -4.7 against -1.9 degrees at k = 3.5), beyond the fixed 4 degree lead. Fix, in part: Miller capacitors
  shortened from 6 to 4.5 um (r_X down by a quarter; cfoa_loop worst 50 degrees at ss_cold) and the trims
  retuned: +1.95 dB peak at ff_hot. More lead (6 degrees) was tried and dropped: it cut the peak at ff_hot
  only by narrowing every corner's band, and the retrim then pushed ff_hot's centre past 2.5 MHz and
  ff_cold's 7 MHz attenuation under 30 dB.

## THD at the fast corners: three attempts (row thd, limit -40 dBc; still missed)
1. Class-A X stage (first CFOA): -38.2 dBc at tt (I output).
2. Class-AB X stage with a floating Monticelli control: -41.1 at tt, -41.9 at ss_cold, -31.3 at ff_hot.
3. One Miller unit for every k, shorter Miller capacitors and a retrimmed integrator lead: -41.1 at tt,
   -39.3 at ff_cold, -32.5 at ff_hot, all with output amplitudes of 94 to 123 mV (bench thd, `signoff sim`).
   With ideal CFOAs the same ff_hot run gives -53 dBc, so the CFOAs' X stage (crossover of the class-AB
   pair at 5 uA a finger of idle current, with weak-inversion gm falling at 85 C) sets it. Raising the idle
   current trades directly against the input-noise row (235 of 250 uVrms at tt). Open.

## THD at the fast corners: the fourth attempt (CCII revision)
Before the cell was changed, the levers were weighed on one coupler K2 (k = 3.5, R_IF2 3.9 kOhm, the
largest X current, 31 uA peak) in a single-cell bench (2 MHz, 120 mV at Y; Z noise with R_X noiseless;
`ngspice` on the kit models, schematic), then in the filter (bench thd and noise, `signoff sim`):

| lever | r_X at 2 MHz, tt / ff_hot | Z noise, pA/rtHz, tt | cell current, tt | K2's Z THD, tt / ff_hot | filter, expected |
|---|---|---|---|---|---|
| landed CFOA (MOS Miller capacitors, 5 uA tail) | 174 / 255 ohm | 9.8 | 85 uA (W incl.) | -54 / -36 dBc (HD2) | -32.5 dBc at ff_hot (measured) |
| couplers at the node (repair 5) | the I mains' X peak 34 to 16 uA | I mains may drop k | none | unchanged for K | mains' share falls; ideal mains gave -47 dBc at ff_hot |
| higher class-AB floor (idle x2), estimated | x0.5 | x1.4 | +0.9 mA (44 output fingers, X and Z) | HD3 -6 dB | noise about 290 uVrms: over the row |
| Ro = 10 kOhm, C x1.5, estimated | as landed, against 2/3 of R | resistor noise -20 % | +50 % signal current, VB sink 165 of 300 uA | r_X/R x1.5 | no THD gain; not taken |
| MIM Miller capacitors (linear) | 159 / 180 ohm | 9.8 | 85 uA | -52 / -51 dBc | HD2 of the fast corners gone |
| MIM + error amplifier x2 (10 uA) | 90 / 101 ohm | 8.1 | 96 uA | -55 / -53 dBc | unstable at np = 1 (below) |
| taken: MIM 152 fF, 4-finger pair, 10.6 to 11.3 uA tail, Rz 7.8 kOhm/np | 116 / 141 ohm | 8.1 | 77 uA (no W) | -52 / -53 dBc | measured below |
| then: MIM 183 fF (crossing ss_bcs_cold, CCII below) | not measured again | 8.1 | 77 uA (no W) | not measured again | measured below |

The MOS Miller capacitors were the cause at the fast corners: the pull-side one (a PMOS whose well sits on
the pull gate, 0.26 to 0.32 V, its gate on X at 0.66 V) is in accumulation and the push-side one near
inversion, so the compensation moved with X: HD2 of -36 dBc at ff_hot in one cell, where tt gave -62.
Result (bench thd in `signoff run signoff/godualiffilter.toml`, section 1 extracted, Miller MIMs of
183 fF, run A of the README): -45.2 dBc at tt, -43.0 at ss_cold, -45.9 at ff_hot, -42.15 at ss_hot, -46.85
at ff_cold; the row (-40) and the -42 target are met at every corner. What is left is HD2 of the mains at the slow
corners (ideal mains: -53 dBc at ss_cold): the Y-X buffer's error voltage (7 mV at 170 mV, ss_cold)
carries HD2 as the tail's current follows the common mode, and the X stage's cascodes run near the edge of
saturation at the swing's ends at 1.08 V. A 15 uA tail gave -43.2 at ss_hot but 40 degrees of loop margin
for M2 at ff_cold; k of M2 (2.5 to 4.5) does not move that margin.

## CCII (ip/ccii.sp, ip/doccii.sp, ip/cfoa.sp)
- **Every X-Y loop of k = 1 and of M2 rang at 120 to 190 MHz in the filter (VB 50 to 120 mV peak to peak at
  128 MHz at tt; bench thd's spectrum had spurs at H4 to H7).** Cause: the MIM Miller capacitors (75 fF,
  against 200 to 400 fF of the MOS ones) with the error amplifier doubled put gm1/Cc at 160 MHz, and the
  nulling resistor, 42 kOhm at np = 1 (l 80 um), flattened the loop gain at gm1 Rz = 6 above 25 MHz.
  Fix: Miller MIMs of 152 fF (10 um), the pair at 4 fingers (its gate is on X), Rz = 7.8 kOhm / np (l 15 um):
  47.8 degrees worst (M2 at VB + 158 mV, ff_cold; bench cfoa_loop at five corners).
- **40.4 degrees at the crossing ss_bcs_cold (slow transistors, 1.08 V, -20 C, MIMs and rppd bcs; M2 at
  VB + 158 mV), against 45 (`make crossings`, bench cfoa_loop; doc/crossings.md).** Cause: the bcs MIMs put
  the Miller capacitors at their smallest, so gm1/Cc rose while the slow, cold X stage kept its second
  pole low. Fix: Miller MIMs of 11 um (183 fF): 49.4 degrees there, 57.9 at ss_cold and 56.9 at ff_cold
  (`signoff sim crossings/godualiffilter.toml cfoa_loop --corner C`); THD at ss_hot moved from -42.04 to
  -41.98 dBc (bench thd, `signoff sim`).
- **The Z- output read 2.9 % above Z+ at ff_hot (0.5 % at tt).** Cause: its NMOS mirror sat at 0.12 V of
  VDS, the edge of saturation at 85 C, and the two sides differed by 11 mV (DIBL of the 0.5 um cascodes).
  Fix: mirror cascodes of four units a finger (L 1 um): 0.08 to 0.54 % over the corners.
- **The I output's image rejection 2 to 3.5 dB below the Q output's (bench ac).** Three causes, each
  found by making one part ideal in a copy of the ac run at ss_hot:
  the Z- mirrors lag Z+ by 0.40 degree at 2 MHz (NMOS mirror 0.11, PMOS mirror 0.28): fix, gate capacitors
  at the Z copy's cascode sources (PMOS 3u x 2u on the pull side, NMOS 2u x 1.5u on the push side, per
  finger) that give Z+ the same lag, within 0.1 degree at five corners (schematic; the couplers take twice
  these since section 1 was drawn, below);
  one reference node under both VB buffers: each buffer's ripple came back onto the other through the input
  pair's gate capacitance (ideal buffers on the shared reference: 39.0 and 39.3 dB; decoupled bias lines
  with a shared reference: 42.8 and 37.2 dB). Fix: a vbref for each buffer;
  the bias lines, 22 kOhm on vcn: the cascode gates of every CCII take current from the swinging X and Z
  nodes and the lines' ripple reaches both paths. Fix: the bias block's lines from 80 uA branches (0.4 kOhm
  on vbn and vbp, 2.8 kOhm on vcn and vcp). With all three: 0.3 to 1.3 dB apart at the five corners.
- **With section 1 extracted the outputs stood 2.40 dB apart at ff_hot (34.37 dB at outI, 36.77 at outQ;
  bench ac, `signoff sim`, Miller MIMs of 11 um).** Cause, found on a copy of that run (ngspice, the
  extracted cint1 edited): the layout's I/Q asymmetry adds to the schematic's. Grounding every coupling
  capacitor of the extraction gave 1.67 dB; padding the smaller of each I/Q pair of grounded node
  capacitances (at most 11.8 fF) 2.08; lengthening the I couplers' R_IF by their Z- gain error (+0.27 %)
  2.24. The lever was the couplers' Z+ lag: with the lag capacitors doubled in the couplers only (lag = 2
  in ip/doccii.sp, cint1 redrawn) the outputs stand 0.13 (tt), 0.73 (ss_cold), 1.84 (ss_hot), 0.71 (ff_hot)
  and 0.31 dB (ff_cold) apart in the same copy, where 1.5 times the capacitors left 0.6 to 1.9 dB. The
  cross terms no longer match each other: on the extracted section (bench section, signoff/cint1.toml) the
  Q cross term now lags the I one by 0.19 to 0.33 degree (before, it led by 0.1 to 0.2), which balances
  the difference of the nodes' loads (a Z- output cascode on nI, a Z+ one on nQ) and of the drawn wiring.
  The R_IF trim is not taken: it helped at ff_hot and cost 0.5 dB at ss_hot and ss_cold.
- **The mains lead the couplers at 2 MHz (bench cint: mains -2.8 to +0.5 degrees, couplers +0.2 to
  +2.6).** The X stage also charges the X node's capacitance, the Miller capacitors included, and Z copies
  it: a lead of w C_X R_X, 4.7 degrees for 300 fF at 15 kOhm. No fix needed: with the lead resistors R_S
  gone the centre and band sit where the trims put them; the lead lowers the mains' Q as R_S did.

## Layout of section 1 (layout/cint1.py, signoff/cint1.toml)
- **The kit's MOS PCells leave the gates uncontacted** and give 0.16 um source and drain strips. The script
  draws a contacted poly bar over the fingers' upper ends and runs the strips down on Metal1 to Via1 and two
  Metal2 bars. The first one-finger 0.13 um gate (power-down switches) failed M1.d: its Metal1 head,
  0.30 by 0.26 um, is under 0.09 um2. Fix: gate heads at least 0.40 um long.
- **I-Q coupling and node wiring (first full extraction, `signoff extract`): 59 fF from nI to nQ and
  316 fF of wiring on each node**, against 6.95 pF of C1 (0.85 % of cross-coupling, +4.5 % on C1). Cause:
  the switch cell at the far end of the column, its nI and nQ tracks side by side for 150 um to the
  channel; the Y (nI) and Z (nQ) tracks of KQ two pitches apart; every port track of a CCII cell over the
  cell's whole width beside bias tracks 0.26 um away; the vss line 0.4 um from the nI line; the C1 plates
  of I and Q facing across 1 and 2 um. Fix: the switch cell beside the channel with nI and nQ apart; empty
  tracks beside the Y, X, Z and Z- tracks; port tracks only from their first pin to the channel; the
  devices on Y, Z and Z- at the channel's end of the rows; 1.2 um beside the node lines and empty stub
  rows beside theirs; plates 4 um apart with a grounded TopMetal1 cross between them; the right column's
  top plates led out over and under the quad, 6 um clear of the left ones. Now 4 fF from nI to nQ and
  124 and 131 fF on the nodes (1.8 to 1.9 % of C1).
- **Open Miller node when the Miller MIMs grew from 7 to 10 um (LVS: xc in three pieces; DRC M5.c1,
  TM1.b).** Cause: the MIMs, now side by side over the channel, had a Metal5 sheet that did not reach the
  xc track, so its Via4 had no Metal5 over it; and the 10 um PCell's top plate overhangs its MIM by
  0.04 um (the 58.95 um unit's sits 0.495 um inside), so 1.2 um between the MIMs left 1.12 um of
  TopMetal1. Fix: a Metal5 strip from the sheet to the track; 2 um between the Miller MIMs.
- **Resistor parts add heads.** Each path's R_X and R_IF1 are drawn as two parts and Ro as four, mirrored
  about the resistor row's centre (one part per path can share no centroid). Each part adds two heads of
  rzspec/w, 17.5 ohm at 2 um: +35 ohm on R_X and R_IF1 (0.45 %), +105 ohm on Ro (0.7 %). LVS compares the
  summed l, which equals the schematic's; the extracted netlist carries the heads.
- **Like cells were not common-centroid (column MI, KQ, MQ, KI of translated copies; design review M10).**
  {MI, KI} and {MQ, KQ} shared a centroid, but MI and MQ (and KI and KQ) sat a cell apart, so a gradient
  moved the two paths' mains, whose Z/X copies set the image, apart; and each copy was a device of its
  own, X beside Z. Fix (section 1 redrawn for the matched cells, 2026-12-24, run H): the column MI, MQ,
  KI, KQ, each pair one cell and its mirror image about the axis between their NMOS rows; inside a cell
  the copies that share gate and source are one diffusion, each drain strip (two fingers) one copy's, in
  the order whose centroids agree (the couplers' PMOS mirror, 3 + 3 strips, can't: 0.92 um apart), with a
  dummy finger on the rail at each end. The cost is area: the copies at a = 2, the NMOS Z- mirror at
  bn = 4 (2 um fingers, 24 of them at L = 2 um) and 15 lag fingers make the couplers' NMOS row 250 um
  long: 85489 um2 against 61133. C1 (cross-coupled quad) and the resistors share their centroid part by
  part as before.
- **Extracted against schematic (bench section, signoff/cint1.toml):** the centre falls by 1.3 to 1.7 %,
  mostly from the node wiring: 1.892 against 1.921 MHz at tt, 1.548 against 1.569 at ss_hot (the lowest),
  2.346 against 2.387 at ff_cold (the highest). The row holds at every corner.
- **Antennas (Ant.b; signoff does not judge them).** The kit's antenna deck (run_drc.py --antenna_only)
  flagged the 20 power-down gates on en and enb (0.3 by 0.13 um each, no diffusion on either net) against
  their Metal4 tracks and Metal3 lines: 80 markers, Metal4 to TopMetal2. A diode planned at the level
  above was never drawn, and nothing ran the deck. Fix: a kit dantenna (0.78 by 0.78 um, 0.61 um2, in the
  NMOS row) on the en and the enb track of each CCII cell, the eight diodes in ip/cint1.sp too (LVS
  merges them by net, so a missing one fails it); `make layout` runs the deck on the new GDS and keeps
  the GDS only at 0 violations, printing the count (0 now, 80 with the diodes left out).
- **The wake bench's transient stopped at the enb edge on a dantenna's internal node.** At ff_cold ngspice
  gave up at 203.6 ns: "Timestep too small; time = 2.03622e-07, timestep = 2.5e-21: trouble with node
  d.xdut.xcore.xflt.xs1.x707.d1#internal" (x707 is an enb diode), so the bench gave no figure. Cause:
  the kit's dantenna model (models/diodes.lib), three diodes with series resistance and internal nodes
  and tt = 700 ns, made for the reverse direction; with the eight diodes taken out of the extracted
  netlist, or each replaced by a dpantenna, the run passes the edge (ngspice on copies of the run,
  2026-12-24). Fix: the kit's dpantenna (p+ in NWell, 0.78 by 0.78 um, tt = 1 ps) on the same tracks,
  anode on the track and cathode on vdd (ip/cint1.sp: XDE* en/enb vdd dpantenna). The diodes now open
  each CCII cell's PMOS row, inside its NWell, so the PCell's own 1.4 um NWell (which has no tap) merges
  with the row's, on vdd by the row's ntap strip; no NWell spacing to the NMOS rows is added. Magic
  extracts the device as dpantenna (pdiode, nwell) = (track, vdd). `make layout`: antenna deck 0
  violations; 436.97 x 194.17 um (3.31 um narrower: the NMOS rows, which held the diodes, were the longer
  rows). `signoff run signoff/cint1.toml` (2026-12-24 06:21): SIGNOFF PASS, DRC 0, LVS match, the planted
  open Miller node caught by LVS, area 84846 um2; section centres I / Q: 1.906 / 1.903 MHz at tt, 1.578 /
  1.576 (ss_cold), 2.342 / 2.340 (ff_hot), 1.560 / 1.557 (ss_hot, the lowest), 2.364 / 2.362 (ff_cold),
  the same as run H to the third digit. One diode left out of the schematic fails LVS, and none drawn
  gives the antenna deck's 80 violations again (copies). The wake bench on the new extracted section
  (`signoff sim signoff/godualiffilter.toml wake --corner ff_cold --samples 0 -j 1`, 2026-12-24, 12 min)
  runs to its end: settle 0.301 us (row wake_time, at most 4), VB settle 0.409 us, ready 1.559 us, VB
  kick 4.81 mV, drift 0.009 mV. Every bench at every corner on this netlist: CI's run of 2026-12-24 07:23
  (README, run J).

## Image rejection with mismatch (row image_rejection_mismatch, limit 28 dB; revision target 30)
- **26.45 dB at ss_cold, sample 10 (27.96 at tt, 28.41 at ff_cold; the Q output), once the couplers' lag
  capacitors doubled (`signoff run signoff/godualiffilter.toml`, 2026-12-23 09:10 run).** The run before
  (Miller MIMs of 10 um, lag = 1) gave 29.10 dB worst. Cause: the extracted section 1 has one device per
  finger and the kit draws mismatch per device in netlist order, so the twelve extra lag-capacitor fingers
  of cint1 move every later draw: sample 10 is a new draw, not the same one made worse (the old cells on
  the new sample's seed: 34.21 and 43.99 dB, ngspice on a copy of the run). The row's margin is the
  problem: on the schematic at ss_cold the twelve samples spread from 29.24 to 37.58 dB (`signoff sim
  signoff/godualiffilter.toml ac --corner ss_cold --samples 12 --schematic`).
  Where the mismatch acts was found on the schematic, each block's devices at four times the area (W and
  L doubled: the same draws, half the sigma), on the four worst samples (8, 4, 9, 2; ngspice on copies of
  the runs), worse output against 29.24, 31.43, 30.99 and 31.81 dB:
  1. The couplers' Z- NMOS mirror, drawn at 2u/0.5u a finger (ip/doccii.sp; its sigma of VT, 2.8 mV a
     pair, is the largest of the cell), taken to 4u/1u a finger: 30.26 dB worst of the twelve, +1.2 dB on
     their mean. Not taken alone: its pole falls four times and the I/Q lag balance (above) would have to
     be set again.
  2. The error amplifiers (tail, pair, folds, cascodes): -0.3 to +0.5 dB. The VB buffers, reference and
     bias: -0.9 to -0.1 dB (three samples; the fourth run did not finish its operating point). The
     class-AB control: -0.3 to +1.9 dB.
  3. The X and Z stages of every CCII, the Z- mirrors and the W stages together: 33.17, 35.59, 34.80 and
     34.85 dB (+3.0 to +4.2). The NMOS or the PMOS half alone moved the class-AB operating point and gave
     21 to 34 dB, so the halves have to change together with the translinear stacks.
  The fix is the third: X and Z copy devices of four times the area (the Z/X current ratio sets each
  integrator's gain), with the translinear stacks scaled alike and the loop, THD, the lag balance and
  section 1's drawing checked again.
- **Section 1's cells drawn for matching (ip/ccii.sp a, ip/doccii.sp bn, bp; ip/cint1.sp).** Only section
  1's four cells: its copies carry most of the image variance (M1 64 %, K1's Z- 28 %). a = 2 draws push
  and pull of X and Z, and the stack diodes that set their idle, as a fingers of a times the L (four
  times the area, the same W/L and so the same gm/I: at ss_cold the X stage sits at 18 to 21 /V, weak
  inversion, where only area lowers the copy error); the couplers' Z- mirrors take bn = 4 (NMOS, 16x
  area) and bp = 2 (PMOS, 4x; the PMOS sigma is 2.2 against 3.9 mV um). The copy spread, bench
  copy_spread (24 mains and 24 couplers each with its own draw, ss_cold, four samples: `signoff sim
  campaigns/godualiffilter.toml copy_spread --corner ss_cold --samples 4`, 2026-12-24; the plain cells
  with `--at a=1 --at bn=1 --at bp=1 --at lag=2`), sd of |i_Z/i_X| - 1 over the 24 cells, per sample:
  mains 0.93 to 1.25 % plain, 0.48 to 0.62 % drawn; Z+ 1.13 to 1.67 against 0.56 to 0.85; Z- 2.07 to
  3.32 against 0.72 to 1.24. Against the targets (mains 0.6 %, Z- 1.2 %) three of the four samples are
  inside for each; sample 4's mains (0.617) and sample 2's Z- (1.236) are not. bn = bp = 4 gave Z- 0.70
  to 1.16 and bn = 3, bp = 1.5 0.84 to 1.43 (the same bench, earlier runs); bn = 4, bp = 2 was kept for
  the PMOS mirror's lag.
- **The larger gates lag: peak gain 4.04 dB at ff_hot (row passband_gain, at most 3).** Each side of the
  X stage at a = 2 adds about 0.75 degree to the main's lag at 2 MHz (ss_hot: 1.00 plain, 1.75 with the
  pull or the push alone, 2.50 with both; bench cint on copies); halving the Miller MIMs' area moved it
  by 0.2 degree only, so it is not the X-Y loop's crossover. The couplers lag 2.2 to 3.6 degrees more
  (copies 2.15, Z- mirrors with their balancing Z+ lag 1.5, at ss_hot). Cross terms that lag alike keep
  the image away but add G_IF sin(phi) of negative conductance at N1: the filter's peak gain went from
  2.56 to 4.04 dB at ff_hot, THD at ss_hot from -42.03 to -41.38 dBc (schematic runs). Fix: section 1's
  loss resistor from 116.13 to 95 um (4.04 to 2.59 dB at ff_hot); that cost 0.5 dB of in-band gain and
  took the input noise to 226.8 uVrms (tt), so R_X went 2 % shorter (56.80 um: 223.8 uVrms, 2.74 dB at
  ff_hot); the lag and the loss also moved section 1's centre up 2.4 % (2.477 MHz at ff_cold against
  2.5), so R_IF1 went 3 % longer (62.00 um: 2.405 MHz). Schematic figures of the result (`signoff sim
  signoff/godualiffilter.toml BENCH --corner C --samples 0 --schematic`, 2026-12-24): peak gain 0.66 (tt)
  to 2.74 dB (ff_hot), centre 1.572 (ss_cold) to 2.423 MHz (ff_hot), section 1's centre 1.577 (ss_hot)
  to 2.405 (ff_cold), THD -42.28 dBc at ss_hot, noise 223.8 uVrms, nominal image rejection 33.68 dB at
  ff_cold (33.91 with the plain cells, the same bench), cross terms within 0.47 % and 0.16 degree at
  every corner, loop margins 51.8 degrees or more at the five corners and 45.65 at ss_bcs_cold (f2,
  unchanged cells with their 60 fF estimated X loads).

## Model (model/godualiffilter.va, model/fit_model.py; bench model)
- **The bench took 2 min 37 s at tt.** Cause: each of the characterisation deck's 16 analyses solved its
  own operating point by gmin stepping, about 7 s each. Fix: one deck solves the operating point once and
  the characterisation deck starts from it through .nodeset on every node that no source holds (0.25 s an
  AC analysis); the DC sweeps for the cubic terms run outward from VB in two halves, so that they start
  near the nodesets (12 s each before).
- **Centre error 1.31 % at ff_hot.** Cause: the W buffer on 2 pF lags 5 to 18 degrees over the band and
  loses 4 % of its gain, which the zero form g (1 - s t) cannot follow (5 % fit residual). Fix: a one-pole
  lag for W: ff_hot 0.44 %; tt rose from 0.36 to 0.73 %, since the earlier form had partly offset the error
  of fitting on ideal VB sources (with ideal VB the transistors' tt centre is 1.8956 MHz, not 1.9034).
- **A fitted excess-phase time came out negative.** Cause: the mains lead at every corner. Fix: the model's
  transconductance g (1 - s t) takes t of either sign.
- **The two-tone transient stopped with 'timestep too small' on its first step at ss_hot.** Cause: abstol
  1e-14 and vntol 1e-8 on the model's internal nodes. Fix: reltol 1e-6 with gear integration; SFDR moved
  by less than 0.1 dB at the other corners.
- **In-band SFDR from the model 30.4 dB at ff_hot and 34.6 at ss_hot (stretch row 40).** The transistors miss
  too: a two-tone on the analog core (drive of the model, section 1 extracted; a one-off deck outside the
  benches) gave 39.46 / 38.79 dB (I / Q) at ff_hot, 33.73 / 33.67 at ss_hot, 44.60 / 44.08 at tt. The model is
  off in both directions. Causes, from held-node two-tones at 2 MHz: (1) each CCII's cubic is c3/c1 of a DC fit
  over +-150 mV, while the nodes swing 90 to 125 mV a tone (up to 250 mV peak): coupler K2I 0.58 /V^2 at 125 mV
  a tone against 1.18 fitted at ff_hot, 0.54 against 0.31 at ss_hot; (2) the W buffer on 2 pF makes -46 dBc
  (ff_hot) and -41.7 dBc (ss_hot) of IM3 at about -105 degrees to the fundamental, where its DC sweep gives -78
  dBc, and in the filter it partly cancels the IM3 at N3; (3) M2's X stage carrying F3's current gave 4 dB less
  IM3 into N2 than the two drives apart. Hand-set effective cubics with a dynamic W term gave 36.7 (ff_hot) and
  32.5 dB (ss_hot). Fix (model): cubics from a held-node two-tone at the working swing, a two-tone W term, the
  cubic on the summed X current; not built. Fix (circuit): the W stage's and couplers' distortion at the hot
  corners; not done. Listed in signoff/pending (sfdr_inband_model).

## CI time (target: `.ci/run` within 27 min on 8 cores)
The last CI's `signoff run signoff/godualiffilter.toml` spent 1592 s on the filter's rows, before the wake
bench's doubled length (R12). Neither `.ci/run` nor a whole `signoff run` was run for the figures below:
each bench ran once alone (`signoff sim signoff/godualiffilter.toml BENCH --corner tt --samples 0 -j 1`,
section 1 extracted, 2026-12-24, the machine 6 to 8 of its 8 cores busy as in CI), and a run's cost in
`signoff run` is its time (ngspice, or the command's) times its runs (corners, samples, and the planted
faults' reruns), over 8 cores. Benches with no row (cint, ccii_char, bias_char, pchsw; 25, 39, 4 and 1 s)
are left out. Where a change was timed, the run before and the run after ran side by side.

| bench | runs | one run before, s | cost before, core-s | one run after, s | cost after, core-s |
|---|---|---|---|---|---|
| ac, operating point converges | 58 | 50 | 2900 | 25 | 1450 |
| ac, through the transient fallback (ss_cold sample 4) | 7 | 394 | 2758 | 250 | 1750 |
| wake | 5 | 555 (4.2 us); 1045 at 8.2 us with the clock running | 2775; 5225 | 578 (8.2 us) | 2890 |
| thd | 5 | 133 | 665 | 133 | 665 |
| idd | 1 | 414 | 414 | 414 | 414 |
| pd (85 C) | 3 | 233 | 699 | 233 | 699 |
| cfoa_loop | 5 | 104 | 520 | 104 | 520 |
| model (and its fault) | 10 | 50 | 500 | 50 | 500 |
| vb_loop (and its fault) | 10 | 23 | 230 | 23 | 230 |
| noise | 1 | 88 | 88 | 70 | 70 |
| seq_flow (two threads) | 1 | 74 | 148 | 74 | 148 |
| seq_bench (and its fault) | 2 | 1 | 2 | 1 | 2 |
| sum over 8 cores | | | 1462 s (1769 s with R12 as first written) | | 1167 s |

The times: ac 50 and 25 s alone, 47 and 27 s side by side, every figure the same to the printed digits (tt;
ss_cold nominal and sample 1 on the schematic); the fallback sample, ngspice on copies of campaign 1's run
(doc/mismatch.md) with the old and the new control blocks, side by side, two of its three 30 us transients
left (its worse output 31.2688 and 31.2718 dB, in Benches above); wake 555 s for the old 4.2 us deck and 578
s for the new one side by side, and 960 s with the clock running to 8.2 us against 531 s with it stopped
(tt, 2026-12-24 00:10 and 00:38, ngspice on a copy of the run for the second), the 1045 s above scaled from
those; noise 88 and 70 s. The model from these single runs gives 1462 s for the filter before the changes,
against the 1592 s CI measured (scheduling and start-up), and 1167 s after: 20 % less than before R12 and 34
% less than R12 as first written, about 320 s off CI's 1592 s at the same ratio.

Measured since (2026-12-24): `bash .ci/run` on a clean clone at commit ccceb25 took 2475 s, with the
48-sample mismatch campaign (3 ngspice runs) sharing the machine for its first 34 minutes; its filter
`signoff run` spent 2144 s on the rows. The project's CI on commit 0219394 took 2977 s and failed, with
the gear retry's two voided samples and the wake bench failing at two corners. On an idle machine,
`bash .ci/run` on commit cabb110 (the same design and benches as ccceb25; 2026-12-24 08:32) took 1769 s
(29.5 min), its filter `signoff run` 1418 s on the rows: over the 27-minute target by 149 s. The wake
bench (five runs of 924 to 1090 s, the clock's edges) and the ac
samples that reach their point through the 30 us transient (seven at ss_cold, 370 to 528 s) are the long poles.

The wake bench runs 5.4 us instead of 8.4 (en at 0.4 us; the final value is the average over 4.4 to 5.4
us, 1 us past the row's 4 us from en, and the drift guard still fails an output that moves more than 1 mV
over that last 1 us). At tt (`signoff sim signoff/godualiffilter.toml wake --corner tt --samples 0 -j 1`,
2026-12-24 14:00, section 1 extracted, three other workers' runs sharing the machine) it took 490 s and
gave settle_us 0.3752, vb_settle_us 0.5118, ready_us 1.5464, drift_mv 0.013 (CI's run J at 8.4 us: 0.3755,
0.5146, 1.5464, 0.007, 683 s).
