# godualiffilter: I/Q complex band-pass channel filter, 2 MHz IF, IHP SG13G2, 1.2 V

Every figure here names the run that made it and whether it comes from the schematic, the extracted
section 1 or the Verilog-A model. The runs:

| run | command | date (2026-12-23 unless given) | netlist |
|---|---|---|---|
| A | `signoff run signoff/godualiffilter.toml` (22 min on 8 cores) | 09:10 | every block from its schematic, section 1 extracted from its layout |
| B | `signoff run signoff/cint1.toml` | 09:10 | section 1 alone, extracted |
| C | `signoff sim signoff/godualiffilter.toml noise --corner tt --schematic` | | all schematic (noise shares by block) |
| D | `signoff sim signoff/godualiffilter.toml cint --corner tt,ss_cold,ff_hot,ss_hot,ff_cold` | | section 1 extracted |
| E | `signoff sim signoff/godualiffilter.toml model --corner C --samples 0`, each corner | 16:49 | model against transistors (section 1 extracted) |
| F | `signoff sim signoff/godualiffilter.toml seq_bench` and `seq_flow` | 16:42 | RTL (Icarus) and the stock OpenROAD flow |
| G | `signoff sim signoff/godualiffilter.toml ac --corner C --samples 0` (five corners), `thd --corner ss_hot`, `wake --corner tt`; plots by `make datasheet-plots` | 16:10 to 16:35 | section 1 extracted |
| H | `signoff run signoff/cint1.toml`, section 1 redrawn for its matched cells (layout/cint1.py, ip/cint1.sp as committed) | 2026-12-24 00:37 to 00:44; again 00:53 to 01:00 on the committed sources, the same figures | section 1 alone, extracted |
| I | `signoff sim signoff/godualiffilter.toml ac --corner tt --samples 0`; `cint --corner C --samples 0`, each of the five corners, and at ss_hot and ff_cold with `--schematic`; `cfoa_loop --corner tt` and `--corner ff_cold` | 2026-12-24 00:46 to 00:52 | section 1 extracted (as run H); cfoa_loop: schematic copies with its X loads |
| J | `bash .ci/run` on a clean clone at commit ccceb25 (its `signoff run` of both configurations: SIGNOFF PASS and SIGNOFF PASS; 2475 s) | 2026-12-24 07:23 to 08:05 | section 1 extracted, matched cells with dpantenna diodes |
| K | `signoff run signoff/cint1.toml` on the same layout as run J | 2026-12-24 06:21 | section 1 alone, extracted |
| L | `make datasheet-plots` on a clean clone at commit 8c21a48 (the design of run J): `ac` at the five corners, `wake --corner tt`, `thd --corner ss_hot` | 2026-12-24 08:13 to 08:31 | section 1 extracted |

Runs A to G predate section 1's matched cells (the copies at a = 2, the couplers' Z- mirrors at bn = 4 and
bp = 2, Z+ lag 5, loss 95 um) and its redraw; runs H and I are on them with dantenna diodes, runs J and K
with the dpantenna diodes of the design as committed. Section 4's rows are run J's; a figure of an older run
is named as such. "Schematic" means junction areas on every device and estimated wire loads on the upper levels.

## 1. Description

godualiffilter is the channel filter of the low-IF receiver of a duty-cycled 2.4 GHz ZigBee radio: a
sixth-order I/Q complex band-pass centred at 2 MHz, 2 MHz wide, rejecting the image (-2 MHz) by at least
28 dB, and ready within 4 us of enable. A third-order Butterworth low-pass prototype (0.95 MHz) is
shifted by s -> s - j w_IF (w_IF = 2 pi 1.92 MHz) and simulated as a leapfrog of current conveyors with
grounded rppd resistors and grounded cap_cmim capacitors ("Low-Voltage Complex Filters Using Current
Feedback Operational Amplifiers", section 2; "General synthesis of complex analogue filters", section 2).
Grounded resistors R_IF,k cross-couple the I and Q lossy integrators. The IP holds the filter, two VB
buffers on references of their own, a bias block with power-down, six precharge switches and a
SystemVerilog wake-up sequencer; section 1 is drawn and extracted.

```
 inI -[M1I]-N1I-[M2I]-N2I-[M3I]-N3I-W-> outI (2 pF)    C_k: N_k to vss;  loss Ro: N1, N3 to VB
        ^X        ^X                                   X of M1 <- F2 (reads N2),  X of M2 <- F3 (reads N3)
 inQ -[M1Q]-N1Q-[M2Q]-N2Q-[M3Q]-N3Q-W-> outQ           N_kI <- Z- of K_kI (reads N_kQ)
                                                       N_kQ <- Z+ of K_kQ (reads N_kI)
 mains, F: ccii; couplers K: doccii (Z+ and Z-, the unused output to its own path's VB); M3: cfoa (ccii + W)
 vbref -> vbbuf VB_I,  vbref -> vbbuf VB_Q (filtered VDD/2, bypassed while pre)
 bias (10 uA, en) -> vbn vbp vcn vcp ;  seq (clk, rst_n, en, count) -> pre, ready ; pchsw: N_k to its VB while pre
```

Per path, with G = 1/Ro, Ro = 15 kOhm, and x_k the coupler's cross term at node N_k
(x_k = -v_kQ / R_IF,k in the I path, +v_kI / R_IF,k in the Q path):

    s C1 v1 = 2G vin - G v1 - G v2 + x1
    s C2 v2 =   G v1 - G v3        + x2
    s C3 v3 =   G v2 - G v3        + x3

so that (s - j w_IF) C_k v_k replaces s C_k v_k for the complex signal v = vI + j vQ. A positive-frequency
input (Q lagging I by 90 degrees) is the wanted band. Values (model/sizing.py): C1 = C3 = 11.17 pF and
C2 = 22.34 pF as node totals, trimmed by 0.946 for the CCIIs as built; R_IF1 = R_IF3 = 7.42 kOhm and
R_IF2 = 3.71 kOhm, trimmed by 1.05; R_in = Ro/2.

## 2. Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal (1.08 to 1.32 V) |
| inI, inQ | analog in | I and Q inputs, at VB (VDD/2) in DC; 100 mV peak per path for the THD row; from 1 kOhm sources |
| outI, outQ | analog out | I and Q outputs (W of M3I, M3Q), each into a 2 pF next stage |
| vbi, vbq | analog out | VB_I and VB_Q, the paths' mid-supply references (the input stage may sit on them) |
| ibias | current in | 10 uA from vdd; the radio's reference, which follows en |
| en | digital in | 1: on. Bias, VB buffers and CCIIs follow it through kit cells with no clock. Raise it only once the supply is in range and rst_n is high (section 5) |
| clk | digital in | 32 MHz bench clock for the wake-up count |
| rst_n | digital in | asynchronous reset, low active: pre = 1, ready = 0 at once. rst_n or en low while the supply comes up (section 5) |
| count5..count0 | digital in | static precharge length: pre lasts count + 1 clock periods. Set 47 (1.5 us); a much shorter count fails the wake-up row (section 5) |
| ready | digital out | 1 when the precharge has ended and the filter is released |

## 3. Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |
| bias current into ibias | | 10 | | uA |
| clock | | 32 | | MHz |
| source impedance per input | | 1 | | kOhm |
| load per output | | 2 | | pF |
| input amplitude per path | | | 100 | mV peak |

The five corners of every row: tt (tt, 1.2 V, 27 C); ss_cold (ss, 1.08 V, -20 C, R and C wcs: least
headroom); ff_hot (ff, 1.32 V, 85 C, bcs: most leakage); ss_hot (ss, 1.08 V, 85 C, wcs: highest R*C);
ff_cold (ff, 1.32 V, -20 C, bcs: lowest R*C). rppd's resistance rises with temperature (TC1 +170
ppm/K), so R*C is highest at ss_hot and lowest at ff_cold.

## 4. Results

Section 1 extracted, all else schematic (run J), unless the row says otherwise.

| row | limit | tt | ss_cold | ff_hot | ss_hot | ff_cold | run |
|---|---|---|---|---|---|---|---|
| centre frequency (MHz) | 1.5 to 2.5 | 1.922 | 1.569 | 2.423 | 1.582 | 2.377 | J |
| image rejection, worse output (dB) | >= 28 | 36.66 | 37.56 | 34.38 | 38.41 | 33.36 | J |
| image rejection, worst of 12 mismatch samples (dB) | >= 28 | 33.70 | 33.32 | 32.95 | 35.52 | 30.71 | J |
| attenuation at 7 MHz (dB) | >= 30 | 42.3 | 46.9 | 38.2 | 49.8 | 34.0 | J |
| THD, 100 mV per path (dBc) | <= -40 | -45.55 | -43.38 | -46.31 | -42.39 | -47.26 | J |
| wake-up time (us) | <= 4 | 0.376 | 0.476 | 0.317 | 0.500 | 0.298 | J |
| passband gain (dB) | -3 to 3 | 0.66 | 0.07 | 2.80 | 1.14 | 0.44 | J |
| -3 dB width (MHz) | 1.8 to 2.2 at tt | 1.881 | (1.538) | (2.138) | (1.516) | (2.343) | J; held at tt only |
| input noise, 1 to 3 MHz (uVrms) | <= 250 | 224.7 | | | | | J |
| supply current (mA) | <= 3.5 | 2.225 | | | | | J |
| VB buffer phase margin (deg) | >= 60 | 71.4 | 75.9 | 65.9 | 71.1 | 65.0 | J, schematic |
| CCII/CFOA loop phase margin (deg) | >= 45 | 60.3 | 51.8 | 61.1 | 63.3 | 54.1 | J, schematic cells |
| power-down current at 85 C (uA, stretch) | <= 2 | 1.17 | | **3.63** | 0.45 | | J |
| model centre error (%) | <= 3 | 0.75 | 0.74 | 0.47 | 0.81 | 0.77 | J, model |
| in-band SFDR (dB, stretch) | >= 40 | 42.4 | 41.9 | **30.8** | **35.0** | 42.8 | J, model |

Blank cells: the row is judged at tt alone (noise, supply current) or at tt, ss_hot and ff_hot (power-down).
The I and Q outputs' image rejection agree within 0.16 (tt) to 3.86 dB (ss_hot, 42.27 against 38.41; run
J): the worse output is the row's.

Mismatch (twelve fixed seeds at each corner, run J): the worse output's image rejection has a mean of 35.2
(tt), 35.8 (ss_cold), 34.2 (ff_hot), 38.1 (ss_hot) and 32.6 dB (ff_cold); the worst is 30.71 dB at ff_cold
sample 11, against 28 (26.45 dB at ss_cold sample 10 before section 1's cells were matched, run A). The
48-sample campaigns at tt and ss_cold, before and after: doc/mismatch.md (after: worst 32.35 dB at tt, 31.64
at ss_cold, one ss_cold sample failed by the operating-point guard).

Section 1 alone (run K): centre of its I and Q nodes 1.557 (ss_hot) to 2.364 MHz (ff_cold), 1.906 at tt;
DRC 0, LVS match (section 8).

The response at the five corners (run L), the image run drawn at negative frequency:

![response at five corners](datasheet-response.png)

Run L (the same figures as run J): the wanted band is 1.881 MHz wide at tt, centred at 1.922 MHz; the
image (left) stays 33.4 dB or more under the wanted gain at -2 MHz at every corner (33.36 dB at ff_cold,
the R*C-fast corner); ff_hot peaks 2.80 dB at the upper band edge. Widths away from tt follow R*C (1.516 to
2.343 MHz); the width row is held at tt, where the trims set it.

## 5. Wake-up sequence and timing

1. en rises: bias, references and VB buffers start at once, through kit cells, with no clock. The
   references' noise filters are bypassed while pre is high.
2. en is synchronised to clk in two flops. From the edge on which the synchroniser's output rises, pre
   holds every integrating node at its VB for count + 1 clock periods: 1.5 us at 32 MHz with count = 47,
   the setting of every figure here. A much shorter count ends the precharge before the reference's
   filter (0.5 MOhm, 8.4 pF: 4.2 us) has charged; VB and the outputs then creep on that time constant
   after ready, and the wake-up row fails at the slow corners.
3. ready rises and pre falls on the same clock edge: the switches open and the filter runs.
4. en or rst_n low, at any time and with or without a clock: pre = 1 and ready = 0 at once.

Power-up order: rst_n or en must be low while the supply comes up. rst_n or en low is the sequencer's only
clear (it has no power-on clear), so with both high during the ramp the flops start in any state and
ready can rise before the reference has charged; VB and the outputs then settle on its filter's 4.2 us.
en must rise only after the supply is within 1.08 to 1.32 V, with rst_n already high; the wake-up time
counts from that edge. The figures below are taken in that order.

At tt (runs J and L, bench wake, from the unpowered circuit: the supply rises over 100 ns, en at 400 ns): VB
within 1 mV 0.515 us after en; the outputs within 10 mV of their final value 0.376 us after en (they are
held at VB by the switches, so they settle with VB); ready at 1.546 us (count 47); the switches' opening
kicks VB by 4.50 mV, and the outputs stay inside the 10 mV band. At the five corners (run J) the outputs
settle in 0.298 (ff_cold) to 0.500 us (ss_hot), against 4 us; over the run's last 1 us they move by 0.009 mV
at most.

![wake-up at tt](datasheet-wake.png)

The sequencer as logic (run F): a self-checking bench around a reference model (tests/seq) gives 0 failures
over 39,810 checks (every count 0 to 63 with the exact edge of ready; en dropped and rst_n asserted
mid-sequence; en toggled on consecutive clocks; the clock stopped low and high while en is high; en or rst_n
dropped after ready with the clock stopped; count changed mid-sequence; 4,000 random actions from a fixed
seed); the reset test 0 unknown outputs over 2,196 samples (twelve power-up copies: en at 0, 1, x or z, the
clock running, stopped low or stopped high); the kit's stock OpenROAD flow (flow/, sg13g2 cells, 32 MHz,
slow and fast corners with a 5 % derate) routes with 0 violations (route DRC and antenna nets), worst setup
slack 22.862 ns and worst hold slack 0.109 ns over both corners (slow: setup 22.86, hold 0.61 ns; fast:
setup 24.00, hold 0.11 ns, from an OpenROAD timing run on the routed design).

## 6. Power-down

With en low the bias reference path opens, every bias line goes to its off rail through short-L switches,
the VB buffers' internal nodes are pulled off, the references' dividers open, and the sequencer holds pre
high and ready low. Supply current at 85 C (bench pd, run J, the reference's open mirror counted): 1.17 uA
at tt, 0.45 at ss_hot; 3.63 uA at ff_hot against the 2 uA stretch row (missed: leakage of the CCIIs and
switches).

## 7. Noise and linearity

Input-referred noise per path, 1 to 3 MHz: sqrt of the integral of 2 S_out(f)^2 / |H_w(f)|^2, S_out the
output density from .noise and H_w the wanted gain at each frequency: 224.7 uVrms at tt (run J; limit 250;
215.0 before section 1's loss and R_X were re-set for its matched cells, run A). Shares (run C, schematic,
before that re-set): CCIIs 202, resistors 49, VB buffers 50 uVrms. It is an estimate from .noise of a
continuous-time circuit: the clocked sequencer is static in that run.

THD for a 100 mV peak 2 MHz quadrature tone per path (8 whole periods after 6 us of settling): -45.55 dBc
at tt, -42.39 dBc at ss_hot, the worst corner (run J).

At ss_hot (run L, bench thd, 111.5 mV output): outI -44.92 dBc (H2 -45.1, H3 -59.5, H5 -81.5 dBc), outQ
-42.39 dBc (H2 -42.4, H3 -61.8): the second harmonic dominates; the third stays 14 dB under it.

![THD spectrum at ss_hot](datasheet-thd.png)

In-band two-tone SFDR from the model (run J), two 100 mV tones at 1.9 and 2.1 MHz (the largest
third-order product against a tone): 42.4 dB at tt, 41.9 and 42.8 dB at ss_cold and ff_cold, 30.8 dB at
ff_hot and 35.0 dB at ss_hot, under the 40 dB stretch row (pending; run E gave 30.4 and 34.6 before section
1's cells were matched). The transistors miss it too at the hot
corners: the same two tones on the analog core (section 1 extracted, a one-off deck outside the benches,
2026-12-23 17:00) gave 44.08 dB at tt, 38.79 at ff_hot and 33.67 at ss_hot (worse output). The model's
cubic terms come from DC sweeps over +-150 mV and miss the W buffer's dynamic IM3, so the model reads 8 dB
low at ff_hot and 0.9 dB high at ss_hot (doc/design-notes.md).

## 8. Layout of section 1

Section 1 (both paths: mains, couplers, R_X, R_IF1, loss Ro, C1, switches) is drawn from the kit's PCells
by layout/cint1.py: 436.97 x 194.17 um, 84846 um2 (run K: SIGNOFF PASS, DRC 0, LVS match, the planted
open Miller node caught by LVS; run J the same). Like cells sit in adjacent pairs, I over Q (MI and MQ, then KI and KQ),
each pair mirrored about the axis between its two NMOS rows, so that a gradient along the axis moves I
and Q alike. Inside each cell the copies that share a gate and a source are one diffusion, each drain
strip with its two fingers one copy's, in an order whose centroids agree: push and pull X and Z, with
the couplers' Z- copies, and the couplers' Z- mirror pairs (the PMOS pair's 3 + 3 strips 0.92 um apart);
a dummy finger on the rail closes each end. The MIM and rppd units are interleaved I/Q. A kit antenna
diode (dpantenna, 0.61 um2, anode on the track, cathode the PMOS row's NWell on vdd) on the en and the enb
track of each CCII cell, in ip/cint1.sp too, clears the 20 power-down gates (Ant.b): `make layout` runs
the kit's antenna deck (run_drc.py --antenna_only) and fails on any violation (0; 80 without the
diodes). It replaced the kit's dantenna, whose model (internal nodes, tt = 700 ns) stopped the wake
bench's transient at the enb edge (with it the section was 440.28 x 194.17 um, run H; run K gives the
same section centres as run H to the third digit). The area grew from 61133 um2: with the copies at
a = 2, the Z- mirrors' 2 um fingers at bn = 4 and 15 lag fingers, the couplers' NMOS row is 250 um long.

Its extracted netlist (capacitance) is what every filter bench simulates. Run K, section bench: centre of
the I and Q nodes 1.906 and 1.903 MHz at tt, 1.578 / 1.576 (ss_cold), 2.342 / 2.340 (ff_hot), 1.560 /
1.557 (ss_hot, the lowest), 2.364 / 2.362 (ff_cold, the highest); limit 1.5 to 2.5. X wire (every Cw on
the net, run I, ac at tt): xI 60.8 fF, xQ 53.9, xkI 62.7, xkQ 57.4 (benches/cfoa_loop.sp carries 70.8
and 62.7: cfoa_loop's worst margin stays 60.29 degrees at tt and 54.06 at ff_cold, both M2's; K1's is
60.43 and 57.10). Cross terms of section 1 (run I, bench cint), I against Q at 2 MHz:

| figure | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| gain apart, xgain_err_pct_1 (%; plan 0.5) | 0.08 | 0.22 | 0.15 | -0.44 | 0.46 |
| phase apart, xphase_err_deg_1 (deg; plan 1) | 0.06 | 0.13 | -0.17 | -0.08 | 0.07 |
| cross terms' lag, xlag_i / xlag_q_deg_1 (deg) | 3.17 / 3.23 | 2.00 / 2.13 | 5.06 / 4.89 | 4.84 / 4.77 | 2.22 / 2.29 |
| mains' lag, lag_i / lag_q_deg_1 (deg) | 1.33 / 1.42 | 0.33 / 0.42 | 2.66 / 2.74 | 2.35 / 2.44 | 0.76 / 0.84 |

The schematic gives the same gain apart (-0.446 % at ss_hot, 0.467 % at ff_cold; run I with
--schematic): the drawing adds under 0.01 %. Runs I and D predate the dpantenna diodes, which sit on en
and enb only. The filter with the redrawn section at every corner and on its mismatch samples: section 4
(run J).

![section 1](cint1-layout.png)

## 9. Changes from the 1.5 V, 0.35 um original

The original ("Low-Voltage Complex Filters Using Current Feedback Operational Amplifiers", sections 3 and
Table 2) ran from 1.5 V with VB = 1 V on a 0.35 um process: centre and width 1.9 MHz, image rejection
40 dB, 5.6 mW, in-band SFDR 44 dB, post-layout at nominal conditions. This design:

| what | original | here | why |
|---|---|---|---|
| supply, VB | 1.5 V, VB 1 V | 1.2 V (1.08 to 1.32), VB = VDD/2 | the radio's supply; nodes swing +-170 mV about VB at the band edges, so VB sits mid-rail |
| devices | 0.35 um, 10/1 and 74/1 um | sg13_lv, unit fingers 2u/1u NMOS and 6u/1u PMOS at 5 uA | a 1.2 V kit; the model depends on finger width, so every source repeats the unit finger |
| active element | one CFOA type for all | CCII (mains, feedback), dual-output CCII (couplers), CFOA only for the two output mains | W buffers were unused on fourteen of sixteen; the couplers inject at the node by Z- (I) or Z+ (Q) so that both cross terms pass the same path |
| X-Y buffer | simple follower | NMOS pair in weak inversion, folded cascode, class-AB X stage, Miller MIMs | headroom at 1.08 V (a PMOS pair cannot reach VB) and r_X: THD grows about as r_X^1.75 |
| integrator lead | none | a series lead resistor R_S was tried and dropped: the mains' residual lag is -2.8 to +0.5 degrees | the CCIIs' lag is now small and alike in both paths |
| trims | none | node totals x0.946, R_IF x1.05 | the CCIIs' transconductance and lag as built move w_c and w_IF |
| centre | 1.9 MHz | w_IF = 2 pi 1.92 MHz, prototype 0.95 MHz | centres the kit's R*C spread (x0.804 to x1.224 over corners and temperature) inside 1.5 to 2.5 MHz |
| VB | one source | two buffers, VB_I and VB_Q, each on a reference of its own | each path returns 110 uA peak; a shared VB puts that ripple into both paths alike, which is an image |
| corners | nominal | five corners, twelve mismatch seeds, crossings outside CI | the row must hold everywhere |
| wake-up | not addressed | precharge switches and a sequencer, ready within 4 us | duty-cycled receiver |

## 10. Rows still pending

signoff/pending lists every item not met, each printed by CI. Of the specification:

- powerdown_current (stretch) at ff_hot, 85 C: 3.63 uA against 2 (run J).
- sfdr_inband (stretch, the model) at ff_hot and ss_hot: 30.8 and 35.0 dB against 40 (run J); the model's
  distortion and SFDR are to be taken as the specification words them (design review R7 to R9).
- passband gain at two crossings outside the locked corners (ff_hot at 1.08 V: 3.28 dB; ss with bcs
  passives at 85 C: 3.47 dB; limit 3; doc/crossings.md).
- plan budgets inside the limits: THD -45.55 dBc at tt against -50; noise 224.7 against 210 uVrms (run J);
  nominal image rejection 33.36 dB at ff_cold against the revision target of 34 (section 1's extra loss,
  which takes back its matched cells' lag); VB Z_out 25.6 ohm and noise 12.2 nV/rtHz at ss_hot against 20
  and 10; CCII r_X, Z noise and Z output resistance.

## 11. Blocks

**CCII (ip/ccii.sp).** i_Z = (vY - VB)/R_X, R_X an rppd outside the cell. The Y-X buffer is an NMOS pair in
weak inversion folded into PMOS cascodes; a floating class-AB control (Monticelli) drives the push and
pull gates of the X stage, and Z is a copy of the X stage. The error amplifier and the Miller MIMs (183
fF) are the same for every k, so the loop's crossover gm1/Cc stays put; k sets np = ceil(k) push and pull
fingers at 5 uA idle, about 10 uA of peak X current per unit of k. The Z copy carries lag capacitors (lag
fingers per push finger) so that the couplers' Z+ (lag = 2) lags like their two-stage Z- mirrors.
Section 1's cells are drawn for matching (their copy error sets the image rejection over mismatch): a = 2
draws push and pull of X and Z, and the stack diodes that set their idle, as a fingers of a times the L
(four times the area at the same W/L), and its couplers' Z- mirrors take bn = 4 (NMOS, 2u/2u a finger)
and bp = 2 (PMOS, 6u/1u) with lag = 5 on Z+. The copy spread at ss_cold (bench copy_spread, 24 cells
each with its own draw, four samples, campaigns/godualiffilter.toml, 2026-12-24): mains 0.48 to 0.62 %
against 0.93 to 1.25 % for the plain cell, Z- 0.72 to 1.24 % against 2.07 to 3.32 %. The larger gates
lag: section 1's cross terms 2.0 to 5.1 degrees at 2 MHz (bench cint, extracted), which its loss, R_X and
R_IF1 (ip/cint1.sp) are re-set to take back (doc/design-notes.md).

**Dual-output CCII (ip/doccii.sp).** The CCII with a Z- on the same push and pull gates. Both couplers of a
section are this cell, so that they match: the I one injects by Z-, the Q one by Z+, each sending its
unused output to its own path's VB, so that VB ripple stays symmetric under I -> Q, Q -> -I.

**CFOA (ip/cfoa.sp).** The CCII and W, a single-stage folded-cascode buffer in unity feedback whose output
node is the dominant pole; used for M3I and M3Q, which drive the 2 pF next stages.

**Bias (ip/bias.sp).** Four lines (vbn, vbp for the 5 uA NMOS and PMOS units; vcn, vcp for their
cascodes at 0.16 to 0.19 V of |VDS|) from three branches in a chain, none self-biased (no start-up
circuit): R, 10 uA from ibias through a resistor-biased wide-swing cascode diode; P and N, 80 uA each, on
which the lines sit, so that they are low-impedance at 2 MHz (about 0.4 kOhm for vbn and vbp, 2.8 kOhm for
vcn and vcp): the CCIIs' cascode drains swing with the nodes and push current into the lines, and line
ripple reaches both paths alike, which is an image (22 kOhm on vcn gave 2.3 dB between the outputs'
image rejection at ss_hot). With en low the reference path opens and the lines go to their off rails.

**VB reference (ip/vbref.sp).** An rppd divider (2 x 15 kOhm, about 40 uA) and an RC low-pass (0.5 MOhm,
8.4 pF, about 38 kHz) that leaves about 3.5 nV/rtHz at 1 MHz. Its 4 us time constant would spoil the
wake-up, so a transmission gate bypasses the resistor while pre is high (about 65 ns from the divider's
7.5 kOhm). With en low the divider opens and the node is pulled to vss, so a wake-up starts from a known
state.

**VB buffer (ip/vbbuf.sp).** A two-stage Miller amplifier in unity feedback. NMOS input pair (a PMOS pair has
no headroom at 0.54 V and 1.08 V); its output A drives the PMOS output directly, and the NMOS output is
driven by mirrors: a 1/10 copy of the PMOS output current is subtracted from a fixed 30 uA and the rest
mirrored x10, so the NMOS pulls 300 uA - I_P (a translinear class-AB loop would need two stacked |VGS|,
about 1.0 V of PMOS at ss_cold). Quiescent about 160 uA in each output device; 2.2 pF Miller MIM with a
nulling resistor; in the band Z_out is about |G_A + j w C_A| / (gm1 gm2). About 290 uA a buffer at tt.

**Precharge switch (ip/pchsw.sp).** A transmission gate, 5u/1u each side: about 2.5 kOhm at ss_cold (the
NMOS carries it: the PMOS has almost no overdrive at 0.54 V there), 35 pA of off leakage at ff_hot, under
10 fF added. L = 1 um is past the short-channel threshold rise at a fifth of the gate area of L = 4 um.

**Sequencer (rtl/seq.sv, ip/seq.sp).** Described in section 5. In ngspice it runs in Icarus through
XSPICE d_cosim; kit buffers take clk, rst_n and en; kit cells drive pre, preb (one stage shorter, so the
switches' PMOS and NMOS edges stay within a gate delay), ready, and enq/enqb for the analog blocks. The
bridges and d_cosim are the only ideal parts: they stand for the logic itself.

**Model (model/godualiffilter.va).** The six-pole leapfrog in its equations, continuous time only (OpenVAF).
Per path and section the node N_k obeys (gn_k + s cn_k) v_k = m_k - f_{k+1} + x_k: each CCII (main M_k,
coupler K_k, feedback F_k) a transconductance g (1 - s t) on u + a u^3, with t of either sign (the mains
lead at every corner); the output W a one-pole lag with its own cubic; a white input-referred noise
density (215 uVrms over 1 to 3 MHz at tt, 152 nV/rtHz). model/fit_model.py fits every parameter at the
corner from block simulations: the three sections (section 1 extracted) and F2, F3, each node held at VB,
at 13 frequencies from 0.8 to 3.2 MHz, and DC sweeps of +-150 mV for the cubics. The fit uses ideal VB
sources: the VB buffers' output impedance is not in the model (about 0.4 % of the tt centre error). The
model agrees with the transistors on the centre frequency within 0.44 to 0.75 % at the five corners (run E,
limit 3 %, target 1.5 %); its image rejection reads 33.7 to 40.3 dB against the transistors' 34.1 to 39.4.

## 12. Benches

All benches drive I and Q from 1 kOhm sources at VDD/2 (5 ns edges on steps), load each output with 2 pF,
take the 10 uA reference from vdd through a kit PMOS mirror that follows en, and make en, enb, pre and
preb with kit cells (benches/bench.inc). Where the analog core is the device (ac, thd, noise and the model
bench's transistor AC), the operating point that the figures come from is checked first
(benches/opguard.inc): the references within 20 mV of VDD/2, and N1, N2, N3 of each path and both outputs
within 50 mV of their own path's VB (healthy runs: 9.4 mV at most at the five corners, 24.4 mV over 26
mismatch samples); a node that cannot be read fails the run.

- **ac**: Q at -90 degrees (wanted) and at +90 (image); centre = mean of the half-power edges (3.0103
  dB), image rejection = wanted gain at +2 MHz less the image run's gain there, the worse output judged.
- **thd**: precharge for the operating point, released at 20 ns, 6 us of settling (about 17 time
  constants of the slowest pole), then the FFT over exactly 8 periods on a 1 ns grid.
- **noise**: .noise at each output (the sources' 1 kOhm included, a conservative choice) and an AC run
  for H_w on the same grid; the referral of section 7.
- **wake**: the top level with its sequencer, from the unpowered circuit: the supply rises over the first
  100 ns, rst_n at 150 ns, en at 400 ns, count 47, inputs at VB through 1 kOhm, the 32 MHz clock for 142
  periods (to 4.45 us); 5.4 us in all (8.4 us in runs J and L, with the same figures at tt: 0.3755 and
  0.3752 us); settle = last crossing of
  the 10 mV band about the final value (the average over the run's last 1 us), worse output; an output
  that moves more than 1 mV over that last 1 us fails the run (drift_mv); VB settling to 1 mV; ready.
- **idd, pd**: the top level; supply current averaged over 2.7 to 3.2 us after en (ready at about 1.8
  us), and over the last 1 us of 2 us with en low at 85 C.
- **vb_loop**: five buffers on one reference: the loop broken at the feedback gate by Tian's double
  injection with the running load, with the precharge load through 1 kOhm, 5 kOhm and the kit switch;
  Z_out and noise at 2 MHz; a wake-up transient for VB settling and the release step; VB's distortion
  with the load ends swinging 100 mV; the formula checked on a loop of known return ratio (3.33 and a
  pole).
- **cfoa_loop**: each CCII's X-Y loop broken at its feedback gate (Middlebrook's double injection, as Tian
  et al.: T = (Tv Ti - 1) / (Tv + Ti + 2)) at every distinct X load (the mains with the feedback CCII's Z
  on their X, the feedback CCIIs into a main's X, the couplers into the nodes) and the W loop on 2 pF,
  each at VB and at both ends of the swing of the node its Y reads (N1 158.4 mV, N2 115.5, N3 100.0 for
  100 mV in). The X nodes carry section 1's extracted wire (M1 70.8 fF with its filter wire, K1 62.7; run I) and
  60 fF, an estimate, where the CCII is not drawn. A check circuit of known return ratio stops the run if
  T is off by 0.01 dB or 0.1 degree.
  A loop read at -22 degrees there, closed and kicked in a transient, rang at 138 MHz, where the bench put
  its -180 degrees (139 MHz).
- **cint**: each section alone, nodes held at VB by sources that carry the drive: the mains' and cross
  terms' transconductance at 2 MHz, their excess phase and the I/Q differences.
- **section**: section 1 alone, a complex one-pole band-pass, |v1/vin| = 2 / |1 + j (w - w_IF) Ro C1|,
  loaded as the filter loads it; the centre of its I and Q nodes (cint1's row).
- **ccii_char, bias_char, pchsw**: block figures (CCII gain, phase, r_X, Z noise and output resistance;
  bias lines and unit currents under the full gate load; switch on-resistance, leakage, capacitance).
- **model**: one command (model/fit_model.py) per corner: characterisation decks on the
blocks, the fit, the model's AC with the ac bench's drive, the whole core on transistors in the same
command (nothing shared or cached), and the model's two tones; it prints centre_error_pct (the worse
output) and sfdr_db, and every fitted parameter as information. About 40 to 55 s a corner.
- **seq_bench, seq_flow**: section 5.
