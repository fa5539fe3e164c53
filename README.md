# godualiffilter

An I/Q complex band-pass channel filter for the low-IF receiver of a duty-cycled 2.4 GHz ZigBee radio on IHP
SG13G2 at 1.2 V (sg13_lv devices): centred at 2 MHz, 2 MHz wide, image rejection of at least 28 dB, ready
within 4 us of enable. A third-order Butterworth low-pass prototype (0.95 MHz) is shifted by s -> s - j w_IF
(w_IF = 2 pi 1.92 MHz) as a CFOA leapfrog with grounded rppd resistors and cap_cmim capacitors: the grounded
resistors R_IF,k cross-couple the I and Q lossy integrators ("Low-Voltage Complex Filters Using Current
Feedback Operational Amplifiers", section 2; "General synthesis of complex analogue filters", section 2). Two
VB buffers, a bias block with power-down gates, six precharge switches and a SystemVerilog wake-up sequencer
complete it.

```
 inI -[M1I]-N1I-[M2I]-N2I-[M3I]-N3I-W-> outI (2 pF)     C_k: N_k to vss;  loss Ro: N1, N3 to VB
        ^X        ^X         ^X                       X of M1I <- F2I (reads N2I), K1I (reads N1Q)
 inQ -[M1Q]-N1Q-[M2Q]-N2Q-[M3Q]-N3Q-W-> outQ           X of M2I <- F3I (reads N3I), K2I (reads N2Q)
        ^X        ^X         ^X                       X of M3I <- K3I (reads N3Q)
 N_kQ <- K_kQ (reads N_kI) at the node.   Q path: F2Q, F3Q as in I.
 vbref (VDD/2, filtered, bypassed while pre) -> vbbuf VB_I, vbbuf VB_Q
 bias (10 uA, en) -> vbn vbp vcn vcp ;  seq (clk, rst_n, en, count) -> pre, ready ; pchsw: N_k to its VB while pre
```

## Results

Every figure below is from `signoff run signoff/godualiffilter.toml` on 2026-12-22 (23:38 start), on the
schematic with estimated wire loads (no drawn layout yet, no model yet), worst of the I and Q outputs. Only
SIGNOFF PASS is signed off; this run ends SIGNOFF OPEN at best: the items in signoff/pending are open.

| row (limit) | tt | ss_cold | ff_hot | ss_hot | ff_cold | state |
|---|---|---|---|---|---|---|
| centre frequency, MHz (1.5 to 2.5) | 1.888 | 1.543 | 2.458 | 1.571 | 2.318 | met |
| -3 dB bandwidth, MHz (1.8 to 2.2, tt) | 1.848 | | | | | met |
| passband gain, dB (-3 to 3) | 0.03 | -0.39 | 1.95 | 0.25 | -0.07 | met |
| image rejection, dB (>= 28) | 33.5 | 34.3 | 31.5 | 35.3 | 31.0 | met |
| image rejection, 12 mismatch samples, worst, dB (>= 28) | 31.1 | 29.5 | 29.6 | 31.2 | 29.6 | met (ss_cold from `signoff sim ... ac --corner ss_cold`, after the operating-point guard was widened) |
| attenuation at 7 MHz, dB (>= 30) | 39.9 | 44.8 | 35.9 | 45.3 | 32.0 | met |
| THD, 100 mV peak 2 MHz, dBc (<= -40) | -41.1 | -42.5 | **-32.5** | -41.7 | **-39.3** | missed at ff_hot, ff_cold (pending) |
| wake-up from en, us (<= 4) | 0.42 | 0.50 | 0.41 | 0.53 | 0.37 | met |
| input-referred noise 1-3 MHz, uVrms (<= 250, tt) | 235 | | | | | met |
| supply current, mA (<= 3.5, tt) | 1.73 | | | | | met |
| VB buffer phase margin, deg (>= 60) | 71.4 | 76.1 | 66.1 | 71.2 | 65.2 | met |
| CFOA phase margin, worst loop, deg (>= 45) | 57.1 | 50.2 | 77.0 | 59.4 | 56.9 | met |
| power-down current at 85 C, uA (<= 2, stretch) | 0.96 | | 2.87 | 0.39 | | missed at ff_hot |
| model's centre error; SFDR (model); sequencer bench, reset, flow | | | | | | not built (pending) |

Beside the rows, from `signoff sim signoff/godualiffilter.toml BENCH --corner tt` (schematic): the cross
terms of the three complex integrators at 2 MHz agree within 0.55 % and 1.2 degrees (bench cint); VB
settles within 1 mV 0.43 us after en and ready rises 1.56 us after en (bench wake); VB Z_out at 2 MHz is
17 ohm (bench vb_loop, 12 to 25 ohm over the corners). doc/response.png is the wanted and image response at
tt (`make sim`):

![wanted and image response at tt](doc/response.png)

## Use

    make sim     # set-up, then the filter at typical: AC table and doc/response.png (wanted and image)
    make test    # set-up, then pytest and `signoff run` on each configuration in signoff/

Both install the Python packages they need (requirements.txt). The project needs these tools on the machine:
`signoff` (the sign-off command), ngspice 45 with XSPICE d_cosim and OSDI, Icarus Verilog, and the IHP
SG13G2 kit under $PDK_ROOT. `signoff run` ends with one verdict line, and **only SIGNOFF PASS is signed
off**: SIGNOFF OPEN means every failing item stands in signoff/pending with its reason, and SIGNOFF FAIL (an
error exit) means something failed that is not listed there.

While designing, one bench at one corner: `signoff sim signoff/godualiffilter.toml BENCH --corner tt`.

## Layout of the repository

| path | what |
|---|---|
| ip/cfoa.sp | CFOA: differential-pair X-Y buffer, X stage copied to Z by wide-swing cascode mirrors, W buffer; scale k |
| ip/pchsw.sp, ip/bias.sp, ip/vbref.sp, ip/vbbuf.sp | precharge switch, bias with power-down, VDD/2 reference, VB buffer |
| ip/cint.sp | complex integrators cint1, cint2, cint3 (M_k, K_k, R_X, R_IF,k, C_k, loss Ro, switches) |
| ip/filter.sp, ip/core.sp, ip/godualiffilter.sp | the leapfrog; the analog core; the top with the sequencer |
| ip/seq.sp, rtl/seq.sv | the sequencer in ngspice (d_cosim with Icarus, kit cells at transistor level) and its RTL |
| benches/ | plain ngspice decks, one per row, plus block characterisation (cint, cfoa_char, bias_char, pchsw) |
| measure/ | measurement code of the benches (band edges, FFT, noise referral, worst of two outputs) |
| model/sizing.py | Ro, R_IF,k, C_k, R_in, rppd and MIM geometry, CFOA scales |
| signoff/ | the sign-off configuration, the locked limits (a copy of the lock) and the pending list |
| doc/ | review table, second review's cases, design notes, response plot |

## Definitions
- Input-referred noise, per path: sqrt of the integral from 1 to 3 MHz of 2 S_out(f)^2 / |H_w(f)|^2, where
  S_out is the output noise density from .noise and H_w the wanted gain at the same frequency. It is an
  estimate from .noise of a continuous-time circuit (the clocked sequencer is static in that run).
- Image rejection: wanted gain at +2 MHz (Q source at -90 degrees) against the gain at -2 MHz (Q source at
  +90 degrees), the worse of the two outputs.
