# Design notes: failures met, with cause and fix

Each entry names the block, what failed, why, and what was changed. Figures name the bench and corner of
the `signoff sim` run that showed them (schematic, estimated wire loads).

## Filter (ip/cint.sp, ip/filter.sp)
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

## Bias (ip/bias.sp)
- **vbp settled with a 0.5 us time constant at wake-up (bench wake, tt).** Cause: about 17 pF of CFOA and
  buffer PMOS gates hang on vbp and vcp, and the PMOS reference branch carried one 5 uA unit. Fix: the
  branch is eight units (40 uA), the resistor RP a eighth (same 0.19 V drop); the lines' values are
  unchanged (bias_char, tt: vbp 0.487 V below vdd).

## CFOA (ip/cfoa.sp)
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
