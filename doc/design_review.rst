Design review table
===================

One table per review round: the failing case, its severity (S serious, M minor), the fix or the reason
for none, and the test or run that covers it. "Bench X" is a bench of ``signoff run
signoff/godualiffilter.toml`` (the figures it printed stand in the README's table with the run that made
them); "cint1" is ``signoff run signoff/cint1.toml``. Benches that carry no row (cint, ccii_char,
bias_char, pchsw) are run with ``signoff sim signoff/godualiffilter.toml BENCH --corner CORNER``.

Round 1: the plan
-----------------

Readings of the whole plan, numbering of the plan's review kept.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - #
     - failing case
     - fix
     - covered by
   * - 1 S
     - one shared VB turns its ripple into an image
     - two VB buffers, each resistor returned to the VB of the path it reads; since the revision also a
       reference of its own for each buffer (round 3, repair 5)
     - bench ac (image_rejection, five corners, and image_rejection_mismatch); bench vb_loop
       (zout_2mhz_ohm)
   * - 2 S
     - VB noise reaches the outputs with gain 2 to 3
     - filtered references, bypassed while pre
     - bench noise prints each block's share (share_uvrms_vb_buffers, share_uvrms_vb_reference); shares
       from a schematic run (round 3, M7)
   * - 3 S
     - noise referral undefined, budget lines wrong
     - per path, sqrt of the integral of 2 S_out^2 / \|H_w(f)\|^2 over 1 to 3 MHz (measure/noise.py)
     - tests/test_measure.py (flat and frequency-dependent gain); bench noise (row input_noise)
   * - 4 S
     - rppd's TC moves the R*C extremes to ss_hot and ff_cold
     - five locked corners; w_IF 1.92 MHz (model/sizing.py)
     - bench ac (centre, image rejection, 7 MHz) at five corners
   * - 5 S
     - a source-follower W clips at ss_cold
     - W is a unity-feedback buffer (ip/cfoa.sp, cfoa_w)
     - bench thd at ss_cold; bench cfoa_loop (case w on 2 pF)
   * - 6 S
     - the CFOA loop was checked at the benign load only
     - every distinct X load broken
     - bench cfoa_loop (row cfoa_phase_margin); since the revision at both swing ends too (round 3,
       repair 2)
   * - 7 S
     - the I-path cross terms lag the Q-path ones
     - both couplers at the node, one dual-output cell (round 3, repair 5)
     - bench cint (xgain_err_pct_k, xphase_err_deg_k); bench ac (image_rejection_db_i and _q)
   * - 8 S
     - power-down leakage and floating gates
     - en/enb pull-offs in every block; the bench reference follows en (benches/bench.inc)
     - bench pd at 85 C (stretch row powerdown_current)
   * - 9 S
     - the scope overruns the time planned for it
     - one CCII cell per role, arrays of MIM and rppd units
     - CI wall time against 30 minutes (README: 1550 s with every bench and fault)
   * - 10
     - synchronous bias enable
     - bias follows en directly (ip/seq.sp enq, enqb)
     - bench seq_bench (row sequencer_bench), case "clock stopped": the clock stopped low and high while
       en is high, before, at and after the synchroniser's edge; pre stays high and ready low (run F of
       doc/datasheet.md: 0 failures)
   * - 11
     - VB settling ended at release
     - VB within 1 mV 1.0 us after en, release at 1.5 us
     - bench wake (vb_settle_us beside settle_us)
   * - 12
     - Y gate-bulk capacitance is not bootstrapped
     - node totals less each node's Y gates, switch, Z outputs and wire (model/sizing.py)
     - tests/test_sizing.py; bench ac centre
   * - 13
     - ideal image rejection at ff_cold too low
     - prototype 0.95 MHz
     - tests/test_sizing.py (36.9 dB ideal at tt); bench ac at ff_cold
   * - 14
     - VB loaded by the precharge capacitors while pre
     - buffer checked in both states
     - bench vb_loop (row vb_phase_margin)

Round 2: cases found after the first landing
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - #
     - failing case
     - fix
     - covered by
   * - 1 S
     - the loop bench left out the lowest-current X-Y loops (F2, F3, K1, K3, the Q mains)
     - every distinct combination of k, R_X and Z outputs on X broken, the worst printed
     - bench cfoa_loop (row cfoa_phase_margin)
   * - 2 S
     - input noise divided by the peak gain reads about 10 % low
     - the density divided by the wanted gain at each frequency, then integrated
     - tests/test_measure.py (a gain varying with frequency, where the peak-gain division reads more than
       10 % low); bench noise
   * - 3 M
     - the datasheet left the precharge count and power-up order open: a short count, or rst_n and en
       high during the supply ramp, raises ready early
     - doc/datasheet.md sections 2 and 5 state both
     - bench wake, at count 47 in that order

Round 3: the revision before drawing section 1
----------------------------------------------

The repairs asked of this revision and the findings R1 to R5 and M1 to M8 of the plan's second review.
Figures: schematic of ip/ccii.sp, ip/doccii.sp, ip/cfoa.sp with section 1 extracted (layout/cint1.py),
from the run named in each row.

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 30

   * - #
     - failing case
     - fix
     - covered by
   * - repair 1 (S)
     - THD -32.5 dBc at ff_hot and -39.3 at ff_cold (limit -40)
     - the levers weighed in a table (doc/design-notes.md, fourth attempt); MIM Miller capacitors (the MOS
       ones moved with X and made HD2 at the fast corners), error amplifier doubled, couplers at the node
     - bench thd at five corners (row thd): -42.15 (ss_hot) to -46.85 dBc (ff_cold), run A of the README
   * - repair 2 (S)
     - CCII stability shown at the quiescent point only
     - each loop also with Y and X moved together to both ends of the swing its instance sees at 100 mV
     - bench cfoa_loop (row cfoa_phase_margin): 56.9 degrees worst (ff_cold), run A; 49.4 at the crossing
       ss_bcs_cold (doc/crossings.md)
   * - repair 3 (M)
     - fourteen W stages unused, 15 uA and 0.3 pF each
     - ip/ccii.sp (Y, X, Z), ip/doccii.sp (Z+ and Z-), ip/cfoa.sp (ccii and W) for the two output mains
     - bench ccii_char; bench idd (row supply_current)
   * - repair 4 (M)
     - three decks repeated the reference, the logic levels and the operating-point guard; three decks fed
       ibias from ideal sources
     - benches/bench.inc: the kit-PMOS reference that follows en, the logic levels, the guard; every deck
       includes it; the explicit op stays where the guard reads it
     - every bench
   * - repair 5 (S)
     - the I and Q outputs' image rejection 8.5 dB apart (ff_hot): the I coupler passed the main's X-to-Z
     - both couplers inject at the node, the I one by Z- and the Q one by Z+, the unused output into the
       coupler's own path VB; the Z copy given the Z- mirrors' lag (twice that in the couplers since
       section 1 was drawn); a reference for each VB buffer; low-impedance bias lines
     - bench cint at five corners (cross terms within 0.55 % and 0.37 degree, run D); bench ac
       (image_rejection_db_i and _q: 0.07 to 1.96 dB apart, run A)
   * - repair 6, R1, R2 (S)
     - R_S and the trims compensated the old lag; section 1 alone is not centred on w_IF
     - R_S dropped (residual lag of the mains -2.8 to +0.5 degrees); C_TRIM 0.946, RIF_TRIM 1.05
       re-derived; section 1's node wire taken from its extraction
     - bench cint (lag_i_deg_k) at five corners; bench ac (row centre_frequency); cint1, bench section
       (row section_centre_frequency)
   * - R3 (S)
     - halving r_X by idle current alone costs noise over the row
     - r_X lowered by the loop (error amplifier, linear Miller capacitors), not by idle current
     - table in doc/design-notes.md; bench noise (row input_noise); bench thd
   * - R4 (S)
     - a model written as the ideal leapfrog misses the transistors
     - model/godualiffilter.va writes the integrators as built: each node's admittance, each CCII and
       cross term a transconductance with its gain and excess phase fitted per corner by model/fit_model.py
       from block simulations on the extracted section 1; the planted fault breaks the complex symmetry
       (F2I reading N2Q, tests/faults/filter_feedback_crossed.patch)
     - bench model (row model_centre_error): 0.44 (ff_hot) to 0.75 % (ff_cold) at the five corners (run E of doc/datasheet.md); [[fault]]
       filter_feedback_crossed
   * - R5 (S)
     - one CCII cell cannot be both main and coupler; couplers drawn differently do not match
     - two cells drawn, the main (ccii k=3.5) and the coupler (doccii k=2.5), each placed once per path,
       the four in one column sharing a centroid by pairs
     - cint1 (lvs); bench section; bench cint
   * - M1
     - estimated wire capacitors inside cint1 fail LVS
     - ip/cint1.sp holds none; the extraction gives them
     - cint1 (lvs)
   * - M2
     - a first circuit fault aimed at cfoa_loop may meet a row near its limit
     - aimed at vb_loop: the VB buffer's nulling resistor a decimal place short
       (tests/faults/vb_nulling_resistor.patch)
     - [[fault]] vb_nulling_resistor (row vb_phase_margin)
   * - M3
     - dropping the explicit op removes what the guard reads
     - kept in benches/bench.inc
     - every AC-type bench
   * - M4
     - listing unclear once cint1 is drawn
     - cint1 a listed cell with its layout in signoff/godualiffilter.toml; ccii, doccii, cfoa, pchsw listed
       as schematics for cint2 and cint3
     - signoff/godualiffilter.toml
   * - M5
     - mismatch draws differ after extraction
     - target 30 dB on the extracted section, limit 28 unchanged; missed: 26.45 dB (round 4, 3)
     - bench ac (row image_rejection_mismatch, twelve seeds, five corners)
   * - M6
     - the sequencer bench lacked en or rst_n dropped after ready with the clock stopped
     - the case added to tests/seq/seq_tb.sv for every count 0 to 63: en dropped or rst_n asserted after
       ready, the clock stopped low or high; pre and ready must be safe 1 ns later, with no edge
     - bench seq_bench (row sequencer_bench): 0 failures (run F); [[fault]] seq_count_off_by_one
   * - M7
     - noise shares by instance name vanish in the flat extracted section
     - shares from a schematic run of the same bench, the row from the extracted one
     - bench noise (``signoff sim signoff/godualiffilter.toml noise --corner tt --schematic`` for the
       shares)
   * - M8
     - CI time grows
     - faults on short benches
     - CI wall time in the README (1550 s on 8 cores)

Round 4: cases found in the corner runs of the drawn section
------------------------------------------------------------

"Run A" and "run D" are the README's; "crossings" is ``make -j3 crossings`` (doc/crossings.md).

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - #
     - failing case
     - fix
     - covered by
   * - 1 S
     - CCII loop 40.4 degrees at the crossing ss_bcs_cold (bcs MIMs, slow cold transistors), limit 45
     - Miller MIMs from 10 to 11 um (183 fF)
     - crossings, bench cfoa_loop: 49.4 degrees; run A: 56.9 worst at the locked corners
   * - 2 S
     - outputs' image rejection 2.40 dB apart at ff_hot once section 1 was extracted (target 2)
     - the couplers' Z+ lag capacitors doubled (lag = 2, ip/doccii.sp, cint1 redrawn)
     - run A, bench ac: 0.07 to 1.96 dB apart (ss_hot the widest)
   * - 3 S
     - image rejection 26.45 dB at ss_cold, mismatch sample 10 (limit 28)
     - none yet: X and Z stages of four times the area weighed on the schematic (+3.0 to +4.2 dB on the
       worst samples); doc/design-notes.md
     - run A, row image_rejection_mismatch; signoff/pending
   * - 4 M
     - passband gain 3.28 dB at ff_hot_lowv and 3.47 at ss_bcs_hot (limit 3), crossings outside the locked
       corners
     - none yet
     - crossings, bench ac; signoff/pending (crossing_passband_gain)

Round 5: the model, the sequencer as logic and the last planted faults
-----------------------------------------------------------------------

"Run E" and "run F" are doc/datasheet.md's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - #
     - failing case
     - fix
     - covered by
   * - 1 S
     - a slip in the leapfrog's wiring that no block bench sees: F2I reading N2Q in place of N2I
     - none needed in the design: the model bench compares the model, fitted from the blocks, with the
       whole filter on transistors
     - [[fault]] filter_feedback_crossed (row model_centre_error): 13.1 to 20.4 % at the five corners
       (CI's ``signoff run``, 2026-12-23 17:30); on a patched copy at tt (``signoff sim ... model``) the
       transistors' centre moved to 2.245 MHz and the model's stayed at 1.890
   * - 2 S
     - the sequencer's end-of-count compare written with > for >=: ready one period late, and never with
       count 63
     - none needed in the design: the bench checks the exact edge of ready for every count
     - [[fault]] seq_count_off_by_one (row sequencer_bench): 567 failures (CI's ``signoff run``)
   * - 3 M
     - an unknown on pre or ready after reset would leave the switches undefined
     - asynchronous clear from rst_n and en on every flop
     - bench seq_bench (row sequencer_reset): 0 unknowns over twelve power-up copies (run F)
   * - 4 M
     - hold at the fast corner with the stock flow's one-corner repair
     - CORNERS = slow fast, HOLD_SLACK_MARGIN 0.1 ns (flow/config.mk)
     - bench seq_flow (row sequencer_hold_slack): 0.109 ns (run F)

Round 6: the third review, on the built design
----------------------------------------------

The third round of the design review (three readers on the built design and a clean-clone CI run), its
numbering kept; a row is added here as each finding is answered. "Run A" is the README's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - #
     - failing case
     - fix
     - covered by
   * - R6 S
     - image rejection over mismatch 26.45 dB at ss_cold, sample 10 (limit 28): section 1's I/Q input
       gain, M1's Z/X copies 64 % of the image variance and K1's Z- mirror 28 %
     - section 1's cells drawn for matching: copies at a = 2 (four times the area at the same W/L), the
       couplers' Z- mirrors at bn = 4, bp = 2 and Z+ lag 5 (ip/ccii.sp, ip/doccii.sp, ip/cint1.sp); the
       extra lag this brings taken back by section 1's loss (95 um), R_X (56.80 um) and R_IF1 (62.00 um)
       (doc/design-notes.md)
     - bench ac (row image_rejection_mismatch): 30.71 dB worst over CI's sixty samples (ff_cold, sample
       11), from 26.45 (``bash .ci/run`` on a clean clone at commit ccceb25, 2026-12-24 07:23, run J:
       SIGNOFF PASS); the 48-sample campaigns at tt and ss_cold (doc/mismatch.md: after, worst 32.35 and
       31.64 dB, one ss_cold sample failed by the guard); bench copy_spread (doc/design-notes.md)
   * - R7 S
     - the model's distortion has no H2 and its H3 is 10 to 13 dB low at tt and ss_hot
     - not built yet
     - signoff/pending (review_r7_model_distortion)
   * - R8 S
     - the SFDR figure is fundamental less IM3, not the original's 2/3 (IIP3 - N_in)
     - not built yet
     - signoff/pending (review_r8_sfdr_definition)
   * - R9 S
     - the model's noise is a typed constant from a tt run
     - not built yet
     - signoff/pending (review_r9_model_noise)
   * - R10 S
     - antenna violations (Ant.b on the 20 power-down gates on en and enb) that signoff does not judge
     - a kit dpantenna diode (anode on the track, cathode the PMOS row's NWell on vdd) on the en and the
       enb track of each of section 1's four CCII cells, in ip/cint1.sp too (not dantenna: its model's
       internal nodes and 700 ns transit time stopped the wake bench's transient at the enb edge);
       ``make layout`` runs the kit's antenna deck on the GDS and fails on a violation
     - ``make layout``: 0 violations (80 with the diodes taken out, a copy); cint1's ``signoff run``
       (run H, doc/datasheet.md): LVS match with the diodes, and a mismatch with one left out of the
       schematic (a copy); with dpantenna (2026-12-24 06:21): SIGNOFF PASS, LVS match, and again a
       mismatch with one left out (``--only lvs`` on a copy), 80 violations with none drawn (a copy)
   * - R11
     - cfoa_phase_margin used 5 to 10 fF of X wire; the extracted section 1 has 49 to 71 fF there (2.4 to
       2.7 degrees lost at ff_cold), and the undrawn sections will lose as much
     - the loop copies carry section 1's extracted X loads (since its redraw M1 70.8 fF with its filter
       wire, K1 62.7 fF; 71.2 and 53.2 before) and 60 fF, an estimate, on the X of every CCII not drawn
       (benches/cfoa_loop.sp); section 1's loop copies carry its copy and mirror scales a = 2, bn = 4,
       bp = 2
     - bench cfoa_loop (row cfoa_phase_margin): 60.29 degrees worst at tt (``signoff sim
       signoff/godualiffilter.toml cfoa_loop --corner tt -j 1``, 2026-12-24, section 1 redrawn; 60.23
       before the redraw's loads); 62.61 to 60.29 at tt and 56.89 to 54.06 at ff_cold when the loads went
       in (doc/design-notes.md, benches)
   * - R12
     - the wake bench ended at 4.2 us and took the final value from its own last 0.5 us: a drift of up to
       20 mV would pass unseen
     - run to 8 us after en, final value from the last 1 us, and an output that moves more than
       1 mV over that microsecond fails the run (drift_mv printed beside the row); the clock runs
       past the row's 4 us from en and stops: the outputs' last 4 us only settle the core,
       with the same figures at tt as with the clock running to the end, in 55 % of the time
     - bench wake (row wake_time; drift_mv beside it): 0.3737 us at tt and 0.4748 at ss_cold, drift
       0.007 and 0.0038 mV (``signoff sim signoff/godualiffilter.toml wake --corner tt`` and ``--corner
       ss_cold``, section 1 extracted, 2026-12-24); the 4.2 us deck gave 0.3732 at tt, its final values
       0.05 mV low (doc/design-notes.md, benches)
   * - R13
     - seven of CI's ac mismatch runs, the row's worst among them, reach their operating point only
       through the transient fallback, and the guard read the two references alone
     - benches/opguard.inc: N1, N2, N3 of each path and both outputs against their own path's VB, within
       50 mV (healthy: 9.4 mV at most at the five corners, 24.4 mV over 26 mismatch samples; a fallback
       cut to 10 us leaves 128 mV), in ac, thd, noise and the model bench's transistor AC; a node that
       cannot be read fails the run; in ac the guard reads the operating point of the first AC run itself
     - tests/test_opguard.py (the guard on a stand-in core: offsets either side of the bound in both
       paths and signs, each path against its own VB, a reference off, a missing node, the analysis's
       own operating point); bench ac at tt and ss_cold with samples 1 and 2 (``signoff sim ... ac
       --schematic``, 2026-12-24): 9.8 mV at most, sample 2 through the fallback; the fallback forced and
       cut to 10 and 3 us at ss_cold (ngspice on copies of the run): 128 and 316 mV on N1Q, both over the
       bound
   * - M9
     - the coupler mirror was described as 4u x 1u in the design notes (the netlist has 2u/0.5u); the
       datasheet left ff_hot's THD blank and said eight fit frequencies (13 in the code); the transistor
       two-tone figures come from an uncommitted deck
     - notes and datasheet corrected: the mirror drawn at 2u/0.5u a finger and tried at 4u/1u, ff_hot's
       THD -45.9 dBc (run A), 13 fit frequencies; the two-tone bench goes with R8, not yet committed
     - doc/datasheet.md (sections 4 and 11), doc/design-notes.md (image rejection with mismatch); run A
       for the THD figure; the two-tone deck: open, with R8
   * - M10
     - the CCII column centred I on Q, but like cells were not common-centroid, so gradients added into
       the image
     - like cells adjacent and mirrored (MI with MQ, KI with KQ, each pair about the axis between its NMOS
       rows); the X and Z copies interleaved by drain strip within each cell, with end dummies
       (layout/cint1.py)
     - doc/cint1-layout.png; cint1's ``signoff run`` (run H); bench ac's mismatch row (R6)
