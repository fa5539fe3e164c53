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
