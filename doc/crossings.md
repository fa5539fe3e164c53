# Crossings

Each block's shortest bench at the corners that the specification's ranges allow beyond the five locked
ones, outside CI: `make -j3 crossings` (configuration crossings/godualiffilter.toml, which includes
signoff/godualiffilter.limits.toml; one `signoff sim` per bench and corner, section 1 extracted from
build/layout/cint1.gds). The corners: ss_cold (the locked one, for the benches that carry no row there),
ff_hot_lowv (ff, 1.08 V, 85 C, passives bcs), ss_bcs_cold and ss_bcs_hot (ss, 1.08 V, -20 and 85 C,
passives bcs: the least R*C on slow transistors), ff_wcs_cold and ff_wcs_hot (ff, 1.32 V, -20 and 85 C,
passives wcs).

`signoff sim` judges every row at the corner it is given, also the rows that the specification holds at
tt alone (bandwidth): a crossing's bandwidth verdict is information, not a miss of the specification.

## Campaign 2: the design as committed (2026-12-23, started 08:45)

Every run finished. Misses of rows that hold at every corner: passband_gain at ff_hot_lowv (3.28 dB) and
at ss_bcs_hot (3.47 dB), limit 3; listed in signoff/pending (crossing_passband_gain). The bandwidth
verdicts (1.56 to 2.40 MHz) are the tt-only row's. At ff_wcs_hot the outputs' image rejection stands
2.9 dB apart (41.27 and 38.35 dB); the 2 dB target is the locked corners'.

The tables below are printed by `python3 -m measure.crossings_table build/crossings` (generated; the
verdict column is the Makefile's: ok, missed, or failed, with the exit code).

### cfoa_loop

| corner | verdict | worst phase margin, deg |
|---|---|---|
| ss_cold | ok (exit 0) | 57.9 |
| ff_hot_lowv | ok (exit 0) | 63.09 |
| ss_bcs_cold | ok (exit 0) | 49.41 |
| ss_bcs_hot | ok (exit 0) | 60.32 |
| ff_wcs_cold | ok (exit 0) | 65.88 |
| ff_wcs_hot | ok (exit 0) | 69.84 |

### vb_loop

| corner | verdict | phase margin, deg | Z_out at 2 MHz, ohm |
|---|---|---|---|
| ss_cold | ok (exit 0) | 75.86 | 16.68 |
| ff_hot_lowv | ok (exit 0) | 65.97 | 20.71 |
| ss_bcs_cold | ok (exit 0) | 66.79 | 15.56 |
| ss_bcs_hot | ok (exit 0) | 67.16 | 23.21 |
| ff_wcs_cold | ok (exit 0) | 75.8 | 12.89 |
| ff_wcs_hot | ok (exit 0) | 72.95 | 20.14 |

### bias_char

| corner | verdict | NMOS cascode unit, uA | PMOS cascode unit, uA | VDS NMOS cascode, V | VDS PMOS cascode, V | bias supply, uA |
|---|---|---|---|---|---|---|
| ss_cold | ok (exit 0) | 4.873 | 4.863 | 0.1849 | 0.1739 | 784.6 |
| ff_hot_lowv | ok (exit 0) | 5.144 | 5.064 | 0.164 | 0.1517 | 888.7 |
| ss_bcs_cold | ok (exit 0) | 4.884 | 4.872 | 0.1554 | 0.1451 | 812.6 |
| ss_bcs_hot | ok (exit 0) | 4.948 | 4.912 | 0.16 | 0.1486 | 841.6 |
| ff_wcs_cold | ok (exit 0) | 5.107 | 5.066 | 0.1957 | 0.1814 | 885.8 |
| ff_wcs_hot | ok (exit 0) | 5.212 | 5.125 | 0.2004 | 0.1842 | 902.8 |

### pchsw

| corner | verdict | R_on mid, kOhm | R_on high end, kOhm | leakage, pA |
|---|---|---|---|---|
| ss_cold | ok (exit 0) | 2.656 | 7.19 | 0.268 |
| ff_hot_lowv | ok (exit 0) | 2.024 | 3.254 | 29.23 |
| ss_bcs_cold | ok (exit 0) | 2.656 | 7.19 | 0.268 |
| ss_bcs_hot | ok (exit 0) | 3.146 | 5.986 | 18.52 |
| ff_wcs_cold | ok (exit 0) | 0.9859 | 1.637 | 4.492 |
| ff_wcs_hot | ok (exit 0) | 1.464 | 2.057 | 33.9 |

### cint

| corner | verdict | mains' lag, deg | cross terms' lag, deg | worst cross-term gain error, % | worst cross-term phase error, deg |
|---|---|---|---|---|---|
| ss_cold | ok (exit 0) | -3.80 to -0.55 | -0.33 to 2.52 | 0.1134 | 0.3732 |
| ff_hot_lowv | ok (exit 0) | -1.38 to 1.41 | 2.07 to 4.71 | 0.3182 | 0.2289 |
| ss_bcs_cold | ok (exit 0) | -2.27 to 0.21 | 0.53 to 2.96 | 0.1107 | 0.3699 |
| ss_bcs_hot | ok (exit 0) | -1.39 to 1.48 | 2.06 to 4.96 | 0.08621 | 0.3827 |
| ff_wcs_cold | ok (exit 0) | -3.87 to -0.77 | -0.61 to 1.90 | 0.4411 | 0.273 |
| ff_wcs_hot | ok (exit 0) | -2.96 to 0.46 | 0.98 to 3.79 | 0.474 | 0.1732 |

### section

| corner | verdict | centre, MHz (I, Q) | cross-term gain error, % | cross-term phase error, deg | X-Y peaking, dB (MI, MQ, KI, KQ) |
|---|---|---|---|---|---|
| ss_cold | ok (exit 0) | 1.592, 1.591 | 0.09577 | 0.3261 | 0.22, 0.19, 0.51, 0.54 |
| ff_hot_lowv | ok (exit 0) | 2.335, 2.333 | -0.2898 | 0.1844 | -0.07, -0.07, -0.10, -0.10 |
| ss_bcs_cold | ok (exit 0) | 2.374, 2.372 | 0.09369 | 0.3274 | 1.21, 1.16, 1.21, 1.25 |
| ss_bcs_hot | ok (exit 0) | 2.339, 2.337 | 0.0908 | 0.3348 | -0.07, -0.07, -0.09, -0.09 |
| ff_wcs_cold | ok (exit 0) | 1.594, 1.594 | 0.443 | 0.2333 | -0.02, -0.02, -0.03, -0.03 |
| ff_wcs_hot | ok (exit 0) | 1.567, 1.565 | -0.4277 | 0.1234 | -0.05, -0.05, -0.07, -0.07 |

### ac

| corner | verdict | centre, MHz | width, MHz | peak gain, dB | image rejection I, Q, dB | 7 MHz, dB |
|---|---|---|---|---|---|---|
| ss_cold | missed (exit 1); bandwidth missed | 1.557 | 1.565 | 0.6413 | 38.92, 38.11 | 47.62 |
| ff_hot_lowv | missed (exit 1); passband_gain missed; bandwidth missed | 2.381 | 2.204 | 3.281 | 35.71, 36.15 | 39.01 |
| ss_bcs_cold | missed (exit 1); bandwidth missed | 2.363 | 2.396 | 1.219 | 34.89, 34.66 | 35.04 |
| ss_bcs_hot | missed (exit 1); passband_gain missed | 2.388 | 2.191 | 3.474 | 36.32, 36.08 | 39.16 |
| ff_wcs_cold | missed (exit 1); bandwidth missed | 1.554 | 1.56 | 0.4718 | 37.74, 38.34 | 47.4 |
| ff_wcs_hot | missed (exit 1); bandwidth missed | 1.556 | 1.585 | 1.025 | 41.27, 38.35 | 49.27 |

### thd

| corner | verdict | THD, dBc (worse output) |
|---|---|---|
| ss_cold | ok (exit 0) | -42.98 |
| ff_hot_lowv | ok (exit 0) | -45.3 |
| ss_bcs_cold | ok (exit 0) | -42.23 |
| ss_bcs_hot | ok (exit 0) | -43.98 |
| ff_wcs_cold | ok (exit 0) | -47.16 |
| ff_wcs_hot | ok (exit 0) | -46.69 |


## Campaign 1: Miller MIMs of 10 um, couplers' lag = 1 (2026-12-23, morning)

`make crossings` as it then was (one run after another), stopped after the first five benches and two
section runs; the logs were read, no table generator existed yet. What it showed:

| bench | corner | result |
|---|---|---|
| cfoa_loop | ss_bcs_cold | **missed: 40.4 degrees** (limit 45); M2's loop at VB + 158 mV |
| cfoa_loop | ss_cold, ff_hot_lowv, ss_bcs_hot, ff_wcs_cold, ff_wcs_hot | 47.6, 57.5, 54.5, 58.5, 64.7 degrees |
| vb_loop | all six | 65.97 to 75.86 degrees (limit 60) |
| bias_char | all six | cascode units 4.87 to 5.21 uA; cascode VDS 0.145 to 0.200 V |
| pchsw | all six | R_on 0.99 to 3.15 kOhm mid-swing, 7.19 kOhm at the high end (ss_cold, ss_bcs_cold) |
| cint | all six | cross-term gain 0.07 to 0.49 %, phase 0.03 to 0.30 degree apart (sections 1 and 2: the logs' summary lines stop before section 3) |
| section | ss_cold | centre 1.591 MHz (I and Q) |
| ac | ff_hot_lowv | centre 2.379 MHz, image rejection 34.53 / 36.88 dB, peak gain 2.87 dB, width 2.224 MHz |

Fix of the miss: Miller MIMs of 11 um (183 fF); campaign 2 gives 49.4 degrees there (doc/design-notes.md,
CCII). The ac run at ff_hot_lowv (2.87 dB then) rose to 3.28 dB with the couplers' lag doubled.
