# godualiffilter

An I/Q complex band-pass channel filter for the low-IF receiver of a duty-cycled 2.4 GHz ZigBee radio on IHP
SG13G2 at 1.2 V (sg13_lv devices): centred at 2 MHz, 2 MHz wide, image rejection of at least 28 dB, ready
within 4 us of enable. A third-order Butterworth low-pass prototype (0.95 MHz) is shifted by s -> s - j w_IF
(w_IF = 2 pi 1.92 MHz) as a leapfrog of current conveyors (CCIIs) with grounded rppd resistors and cap_cmim
capacitors: grounded resistors R_IF,k cross-couple the I and Q lossy integrators ("Low-Voltage Complex
Filters Using Current Feedback Operational Amplifiers", section 2; "General synthesis of complex analogue
filters", section 2). Two VB buffers on references of their own, a bias block with power-down gates, six
precharge switches and a SystemVerilog wake-up sequencer complete it. Section 1 is drawn and extracted
(layout/cint1.py, doc/cint1-layout.png). A Verilog-A model agrees with the transistors at every corner.
The datasheet, with pins, timing, plots and the changes from the 1.5 V original: doc/datasheet.md.

```
 inI -[M1I]-N1I-[M2I]-N2I-[M3I]-N3I-W-> outI (2 pF)    C_k: N_k to vss;  loss Ro: N1, N3 to VB
        ^X        ^X                                   X of M1 <- F2 (reads N2),  X of M2 <- F3 (reads N3)
 inQ -[M1Q]-N1Q-[M2Q]-N2Q-[M3Q]-N3Q-W-> outQ           N_kI <- Z- of K_kI (reads N_kQ)
                                                       N_kQ <- Z+ of K_kQ (reads N_kI)
 mains, F: ccii; couplers K: doccii (Z+ and Z-, the unused output to its own path's VB); M3: cfoa (ccii + W)
 vbref -> vbbuf VB_I,  vbref -> vbbuf VB_Q (filtered VDD/2, bypassed while pre)
 bias (10 uA, en) -> vbn vbp vcn vcp ;  seq (clk, rst_n, en, count) -> pre, ready ; pchsw: N_k to its VB while pre
```

## Results

Run J (doc/datasheet.md's run letters): `bash .ci/run` on a clean clone of main at commit ccceb25 beside ../shared with an empty HOME,
2026-12-24 07:23 UTC, 2475 s of wall time on 8 cores (the machine shared with the mismatch campaign until
07:57): its `signoff run signoff/godualiffilter.toml` (SIGNOFF PASS) and `signoff run signoff/cint1.toml`
(SIGNOFF PASS). On an idle machine the same CI on commit cabb110 (same design, later docs) took 1769 s,
both SIGNOFF PASS. Every block is simulated from its schematic except section 1, the netlist extracted from its
layout ("extracted" below), drawn with its cells matched (copies at a = 2, Z- mirrors at bn = 4, bp = 2) and
its dpantenna diodes. Run C: `signoff sim signoff/godualiffilter.toml noise --corner tt --schematic` (noise
shares by block, which the flat extracted section does not keep; before section 1's cells were matched).
Run D: `signoff sim signoff/godualiffilter.toml cint --corner tt,ss_cold,ff_hot,ss_hot,ff_cold` (extracted,
2026-12-24, the matched section before its dpantenna diodes). Run K: `signoff run signoff/cint1.toml`,
2026-12-24 06:21, on the same layout as run J. The rows' corners: tt, ss_cold, ff_hot, ss_hot, ff_cold.

| row | limit | tt | worst (corner) | netlist, run |
|---|---|---|---|---|
| centre frequency | 1.5 to 2.5 MHz | 1.922 | 1.569 (ss_cold), 2.423 (ff_hot) | extracted, J |
| section 1's centre (I and Q nodes) | 1.5 to 2.5 MHz | 1.906 | 1.557 (ss_hot), 2.364 (ff_cold) | extracted, K |
| image rejection, worse output | >= 28 dB | 36.66 | 33.36 (ff_cold) | extracted, J |
| the same, I against Q output | (within 2 dB) | 36.66 / 36.81 | 42.27 / 38.41 (ss_hot, 3.86 apart) | extracted, J |
| image rejection, 12 mismatch samples | >= 28 dB | 33.70 (sample 12) | 30.71 (ff_cold, sample 11) | extracted, J |
| attenuation at 7 MHz | >= 30 dB | 42.32 | 33.99 (ff_cold) | extracted, J |
| THD, 100 mV per path | <= -40 dBc | -45.55 | -42.39 (ss_hot) | extracted, J |
| wake-up time | <= 4 us | 0.376 | 0.500 (ss_hot) | extracted, J |
| input noise, 1 to 3 MHz | <= 250 uVrms | 224.7 | (tt only) | extracted, J |
| noise shares: CCIIs, resistors, VB buffers | | 202, 49, 50 uVrms | (tt only) | schematic, C |
| supply current | <= 3.5 mA | 2.225 | (tt only) | extracted, J |
| passband gain | -3 to 3 dB | 0.66 | 2.80 (ff_hot) | extracted, J |
| bandwidth | 1.8 to 2.2 MHz | 1.881 | (tt only) | extracted, J |
| VB buffer phase margin | >= 60 deg | 71.4 | 65.0 (ff_cold) | schematic (buffers with their load), J |
| CCII/CFOA loop phase margin | >= 45 deg | 60.3 | 51.8 (ss_cold) | schematic cells, X loads from the extraction, J |
| power-down current, 85 C (stretch) | <= 2 uA | 1.17 | **3.63 (ff_hot): missed, pending** | extracted, J |
| cross terms: gain, phase apart | (plan 0.5 %, 1 deg) | 0.08 %, 0.06 deg | 0.46 % (ff_cold), 0.17 deg (ff_hot) | extracted, D |
| section 1: DRC, LVS, area | 0 errors, match | | PASS, 436.97 x 194.17 um, 84846 um2; antenna deck 0 | K, J |
| model's centre against the transistors | <= 3 % | 0.75 % | 0.81 % (ss_hot) | model, J |
| in-band two-tone SFDR (stretch) | >= 40 dB | 42.4 | **30.8 (ff_hot): missed, pending**; 35.0 (ss_hot) | model, J |
| sequencer bench: failures | 0 | 0 | | RTL, J |
| sequencer reset: unknown outputs | 0 | 0 | | RTL, J |
| sequencer flow: route violations, setup, hold slack | 0, >= 0, >= 0 ns | 0, 22.862, 0.109 | slow and fast, 5 % derate | OpenROAD, J |

Run J's planted faults were all caught (signoff's faults check: vb_nulling_resistor, filter_feedback_crossed,
seq_count_off_by_one, and section 1's open Miller node by LVS). signoff's own tables call the figures "on the
schematic" because the filter's top has no layout; its section 1 is the extracted netlist all the same.
Over the 60 mismatch samples of run J the worse output's image rejection has a mean of 35.2 (tt), 35.8
(ss_cold), 34.2 (ff_hot), 38.1 (ss_hot) and 32.6 dB (ff_cold); the 48-sample campaigns at tt and ss_cold
are in doc/mismatch.md. doc/response.png: `make sim` (the filter at tt, section 1 extracted) on a clean clone at
commit 7aa1b87, 2026-12-24 08:35.

## Use

    make sim     # set-up, then the filter at typical: AC table and doc/response.png (wanted and image)
    make test    # set-up, then pytest and `signoff run` on each configuration in signoff/

Both install the Python packages they need (requirements.txt) and build what the runs use from source: the
sequencer for d_cosim (`make rtl`), the model's OSDI file (`make model`) and section 1's GDS (`make layout`,
never committed). The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45
with XSPICE d_cosim and OSDI, Icarus Verilog, OpenVAF (the model), Yosys and OpenROAD with
OpenROAD-flow-scripts in $FLOW_HOME (the sequencer's flow; default /opt/orfs/flow), the klayout Python
module, and the IHP SG13G2 kit under $PDK_ROOT. `signoff run` ends with one verdict line, and **only SIGNOFF
PASS is signed off**: SIGNOFF OPEN means every failing item stands in signoff/pending with its reason, and
SIGNOFF FAIL (an error exit) means something failed that is not listed there.

While designing, one bench at one corner: `signoff sim signoff/godualiffilter.toml BENCH --corner tt`.
Outside CI, `make crossings` runs each block's shortest bench at the crossings of the specification's
ranges (doc/crossings.md); `make mismatch` runs bench ac on 48 mismatch samples at tt and ss_cold and
tables them (doc/mismatch.md); `make copy-spread` prints the Z/X copy spread of section 1's single cells
for each of two samples at ss_cold (campaigns/godualiffilter.toml).

## Layout of the repository

| path | what |
|---|---|
| ip/ccii.sp, ip/doccii.sp, ip/cfoa.sp | CCII (mains, feedback), dual-output CCII (couplers), CFOA (CCII and W, the output mains) |
| ip/pchsw.sp, ip/bias.sp, ip/vbref.sp, ip/vbbuf.sp | precharge switch, bias with power-down, VDD/2 reference, VB buffer |
| ip/cint1.sp, ip/cint2.sp, ip/cint3.sp | the complex integrator sections (mains, couplers, R_X, R_IF,k, C_k, loss Ro, switches) |
| ip/filter.sp, ip/core.sp, ip/godualiffilter.sp | the leapfrog; the analog core; the top with the sequencer |
| ip/seq.sp, rtl/seq.sv | the sequencer in ngspice (d_cosim with Icarus, kit cells at transistor level) and its RTL |
| layout/cint1.py, layout/cint1_png.py | section 1 drawn from the kit's PCells; its picture |
| benches/ | plain ngspice decks, one per row, block characterisation (cint, ccii_char, bias_char, pchsw), the section bench, copy_spread (a campaign), bench.inc, the one include they share, and opguard.inc, its operating-point guard |
| measure/ | measurement code of the benches (band edges, FFT, noise referral, worst of two outputs) and the mismatch campaign's table |
| model/sizing.py | Ro, R_IF,k, C_k, R_in, rppd and MIM geometry, trims, peak X currents |
| model/godualiffilter.va, model/fit_model.py, model/fit.py | the Verilog-A model; its command bench (fit from block runs, model against the transistors) |
| tests/seq/, flow/ | the sequencer's self-checking bench, reference model and reset test; its OpenROAD flow (`make seqtest`, `make flow`) |
| signoff/ | the configurations (godualiffilter: the filter; cint1: the drawn section), the locked limits (copies of the lock) and the pending list |
| crossings/ | the crossings' configuration, outside CI |
| tests/ | pytest of the measurement and sizing code; tests/faults, the planted faults |
| doc/ | datasheet (datasheet.md and its plots, `make datasheet-plots`), design notes, review table (design_review.rst), crossings, response plot, layout picture |

## Definitions
- Input-referred noise, per path: sqrt of the integral from 1 to 3 MHz of 2 S_out(f)^2 / |H_w(f)|^2, where
  S_out is the output noise density from .noise and H_w the wanted gain at the same frequency. It is an
  estimate from .noise of a continuous-time circuit (the clocked sequencer is static in that run).
- Image rejection: wanted gain at +2 MHz (Q source at -90 degrees) against the gain at -2 MHz (Q source at
  +90 degrees), the worse of the two outputs.
- "Schematic, section 1 extracted": every block from its SPICE schematic (junction areas, estimated wire
  loads) except section 1, which is simulated from the netlist that `signoff` extracts from its layout.
