# Review table

One line per finding of the plan's design review (numbering kept), with the test or run of this project that
shows it, or the part it comes with. "Bench X" means `signoff run signoff/godualiffilter.toml`, bench X; the
figures it printed are in the README's table with the run that made them.

| # | finding | shown by | state |
|---|---|---|---|
| 1 S | one shared VB turns its ripple into an image | two VB buffers, every resistor returned to the VB of the path it reads (ip/cint.sp, ip/filter.sp); bench ac (image_rejection at five corners); bench vb_loop prints zout_2mhz_ohm | run in CI |
| 2 S | VB noise reaches the outputs with gain 2 to 3 | bench noise prints each block's share (share_uvrms_vb_buffers, share_uvrms_vb_reference, ...) | run in CI (tt) |
| 3 S | noise referral undefined, budget lines wrong | measure/noise.py: per path sqrt of the integral of 2 S_out^2/\|H_w(f)\|^2 over 1 to 3 MHz; tests/test_measure.py checks it on known cases (flat, and gain varying with f) | tested; run in CI |
| 4 S | rppd TC moves the R*C extremes to ss_hot and ff_cold | the five locked corners in every bench; w_IF 1.92 MHz in model/sizing.py; bench ac centre, image, 7 MHz | run in CI |
| 5 S | a source-follower W clips at ss_cold | CFOA's W is a unity-feedback buffer (ip/cfoa.sp; single stage, class A: the class-AB two-stage W had 7 degrees of margin on 2 pF, doc/design-notes.md); bench thd at ss_cold; bench cfoa_loop (pm of the W loop) | run in CI |
| 6 S | the CFOA loop was checked at the benign load only | bench cfoa_loop breaks the X-Y loop of every distinct k, R_X and attached Z outputs and the W loop on 2 pF, printing each and the worst | run in CI |
| 7 S | I-path cross terms lag the Q-path ones | bench cint prints both cross terms' gain and phase at 2 MHz for each section (xgain_err_pct_k, xphase_err_deg_k); it carries no row, so `signoff run` does not run it: `signoff sim signoff/godualiffilter.toml cint --corner tt` (README gives its figures); bench ac image_rejection_mismatch | cint run by hand; ac in CI |
| 8 S | power-down leakage and floating gates | en/enb pull-offs in every block, bench reference follows en; bench pd at 85 C (stretch row powerdown_current) | run in CI |
| 9 S | scope overruns the issues | CFOA one cell placed sixteen times; CI wall time recorded in each closing note | recorded |
| 10 | synchronous bias enable | bias follows en directly (ip/seq.sp enq/enqb); the clock-stopped case comes with the sequencer's self-checking bench | bench not built (signoff/pending: seq_bench) |
| 11 | VB settling ended at release | bench wake prints vb_settle_us beside settle_us | run in CI |
| 12 | Y gate-bulk capacitance is not bootstrapped | model/sizing.py subtracts each node's Y gates, switch, Z outputs and wire from its MIM; tests/test_sizing.py; bench ac centre at tt | tested; run in CI |
| 13 | ideal image rejection at ff_cold too low | prototype 0.95 MHz (model/sizing.py, tests/test_sizing.py: 36.9 dB ideal at tt); bench ac at ff_cold | run in CI |
| 14 | VB loaded by 89 pF through the switches while pre | bench vb_loop, precharging and running, worst printed | run in CI |

The second review's cases are in doc/design_review.rst.
