# godualiffilter

An I/Q complex band-pass channel filter for the low-IF receiver of a duty-cycled 2.4 GHz ZigBee radio on IHP
SG13G2 at 1.2 V (sg13_lv devices): centred at 2 MHz, 2 MHz wide, image rejection of at least 28 dB, ready
within 4 us of enable. A third-order Butterworth low-pass prototype (0.95 MHz) is shifted by s -> s - j w_IF
(w_IF = 2 pi 1.92 MHz) as a leapfrog of current conveyors (CCIIs) with grounded rppd resistors and cap_cmim
capacitors: grounded resistors R_IF,k cross-couple the I and Q lossy integrators ("Low-Voltage Complex
Filters Using Current Feedback Operational Amplifiers", section 2; "General synthesis of complex analogue
filters", section 2). Two VB buffers on references of their own, a bias block with power-down gates, six
precharge switches and a SystemVerilog wake-up sequencer complete it. Section 1 is drawn and extracted
(layout/cint1.py, doc/cint1-layout.png).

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

RESULTS_TABLE

## Use

    make sim     # set-up, then the filter at typical: AC table and doc/response.png (wanted and image)
    make test    # set-up, then pytest and `signoff run` on each configuration in signoff/

Both install the Python packages they need (requirements.txt) and build what the runs use from source: the
sequencer for d_cosim (`make rtl`) and section 1's GDS (`make layout`, never committed). The project needs
these tools on the machine: `signoff` (the sign-off command), ngspice 45 with XSPICE d_cosim and OSDI,
Icarus Verilog, the klayout Python module, and the IHP SG13G2 kit under $PDK_ROOT. `signoff run` ends with
one verdict line, and **only SIGNOFF PASS is signed off**: SIGNOFF OPEN means every failing item stands in
signoff/pending with its reason, and SIGNOFF FAIL (an error exit) means something failed that is not listed
there.

While designing, one bench at one corner: `signoff sim signoff/godualiffilter.toml BENCH --corner tt`.
Outside CI, `make crossings` runs each block's shortest bench at the crossings of the specification's
ranges (doc/crossings.md).

## Layout of the repository

| path | what |
|---|---|
| ip/ccii.sp, ip/doccii.sp, ip/cfoa.sp | CCII (mains, feedback), dual-output CCII (couplers), CFOA (CCII and W, the output mains) |
| ip/pchsw.sp, ip/bias.sp, ip/vbref.sp, ip/vbbuf.sp | precharge switch, bias with power-down, VDD/2 reference, VB buffer |
| ip/cint1.sp, ip/cint2.sp, ip/cint3.sp | the complex integrator sections (mains, couplers, R_X, R_IF,k, C_k, loss Ro, switches) |
| ip/filter.sp, ip/core.sp, ip/godualiffilter.sp | the leapfrog; the analog core; the top with the sequencer |
| ip/seq.sp, rtl/seq.sv | the sequencer in ngspice (d_cosim with Icarus, kit cells at transistor level) and its RTL |
| layout/cint1.py, layout/cint1_png.py | section 1 drawn from the kit's PCells; its picture |
| benches/ | plain ngspice decks, one per row, block characterisation (cint, ccii_char, bias_char, pchsw), the section bench, and bench.inc, the one include they share |
| measure/ | measurement code of the benches (band edges, FFT, noise referral, worst of two outputs) |
| model/sizing.py | Ro, R_IF,k, C_k, R_in, rppd and MIM geometry, trims, peak X currents |
| signoff/ | the configurations (godualiffilter: the filter; cint1: the drawn section), the locked limits (copies of the lock) and the pending list |
| crossings/ | the crossings' configuration, outside CI |
| tests/ | pytest of the measurement and sizing code; tests/faults, the planted faults |
| doc/ | design notes, review table (design_review.rst), crossings, response plot, layout picture |

## Definitions
- Input-referred noise, per path: sqrt of the integral from 1 to 3 MHz of 2 S_out(f)^2 / |H_w(f)|^2, where
  S_out is the output noise density from .noise and H_w the wanted gain at the same frequency. It is an
  estimate from .noise of a continuous-time circuit (the clocked sequencer is static in that run).
- Image rejection: wanted gain at +2 MHz (Q source at -90 degrees) against the gain at -2 MHz (Q source at
  +90 degrees), the worse of the two outputs.
- "Schematic, section 1 extracted": every block from its SPICE schematic (junction areas, estimated wire
  loads) except section 1, which is simulated from the netlist that `signoff` extracts from its layout.
