* ==================================================================================================
* vbbuf.sp: mid-supply VB buffer (placed twice: VB_I, VB_Q)
* ==================================================================================================
* two-stage Miller amplifier in unity feedback, class-AB push-pull output
* load       about 1 mS of filter resistors a path, 110 uA peak at 2 MHz; 45 pF through switches while pre
* stage 1    NMOS pair (a PMOS pair has no headroom at 0.54 V in, 1.08 V supply), PMOS mirror, node A
* output     MP2 from A; MN2 pulls 300 uA - I_MP2 through mirrors at node E (MS1 1/10 of MP2, MS4 30 uA):
*            a translinear loop would need two stacked |VGS|, about 1.0 V of PMOS at ss_cold
* Cc         2.2 pF MIM with a nulling resistor, vb to A
* about 290 uA a buffer at tt
* en low: tail and MS4 off by the bias lines, A to vdd and E to vss by short-L switches: vb floats.
*
* subcircuits: vbbuf_core ref fb vb ... (fb: the pair's feedback gate, for benches/vb_loop.sp);
*              vbbuf ref vb ... (fb tied to vb)
* ports: ref (VDD/2 from vbref), vb (output), en, enb, vbn, vbp (bias lines), vdd, vss

.subckt vbbuf_core ref fb vb en enb vbn vbp vdd vss

* ---- first stage: 80 uA, gm1 about 0.8 mS (Z_out at 2 MHz and input noise both scale as 1/gm1) ----
* tail: 16 NMOS units (80 uA); VDS about 0.2-0.3 V under the pair
XTA ta vbn vss vss sg13_lv_nmos w=32u l=1u ng=16 as=9.6p ad=9.6p ps=67.2u pd=67.2u
* pair: W = 160u L = 4u at 40 uA each, moderate inversion (gm about 0.8 mS): a low VGS for headroom
* under ref at ss_cold, L = 4u for the output resistance at A (at 2 MHz the node's C already dominates)
XMA1 da fb ta vss sg13_lv_nmos w=160u l=4u ng=16 as=48p ad=48p ps=322.4u pd=322.4u
XMA2 a ref ta vss sg13_lv_nmos w=160u l=4u ng=16 as=48p ad=48p ps=322.4u pd=322.4u
* mirror load W = 18u L = 0.7u (40 uA each): denser than the pair (gm about half of gm1), so that its
* noise stays below the pair's (12u/1u gave the same noise but 9.7 mV of systematic offset at ss_hot,
* 24u/0.5u 1.4 mV but 11 nV/rtHz); small gates put the mirror pole above 300 MHz. Its VSG sits close
* to MP2's, so A and da match and the systematic offset is 3-4 mV.
XMA3 da da vdd vdd sg13_lv_pmos w=18u l=0.7u ng=2 as=5.4p ad=5.4p ps=36.6u pd=36.6u
XMA4 a da vdd vdd sg13_lv_pmos w=18u l=0.7u ng=2 as=5.4p ad=5.4p ps=36.6u pd=36.6u

* ---- output, PMOS side ----
* MP2: W = 120u L = 0.5u, about 160 uA quiescent, gm about 2.2 mS; L = 0.5u halves the gate
* capacitance on A against L = 1u (C at A sets Z_out as w C / (gm1 gm2))
XMP2 vb a vdd vdd sg13_lv_pmos w=120u l=0.5u ng=20 as=36p ad=36p ps=246u pd=246u

* ---- class-AB drive of the NMOS output: I_MN2 = 10 x (30 uA - I_MP2 / 10) ----
* MS1: 1/10 of MP2 (W = 12u L = 0.5u), same gate: a copy of MP2's current, 16 uA quiescent
XMS1 s1 a vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=3.6p ad=3.6p ps=24.6u pd=24.6u
* MS2 diode, MS3 copy: NMOS W = 4.5u L = 0.5u (short L for a fast mirror; its pole sits near 400 MHz)
XMS2 s1 s1 vss vss sg13_lv_nmos w=4.5u l=0.5u ng=1 as=1.35p ad=1.35p ps=9.6u pd=9.6u
XMS3 e s1 vss vss sg13_lv_nmos w=4.5u l=0.5u ng=1 as=1.35p ad=1.35p ps=9.6u pd=9.6u
* MS4: 6 PMOS units (30 uA) into E; the maximum sinking current is 10 x 30 uA = 300 uA (110 uA peak)
XMS4 e vbp vdd vdd sg13_lv_pmos w=36u l=1u ng=6 as=10.8p ad=10.8p ps=73.8u pd=73.8u
* MS5 diode at E and MN2 = 10 x MS5 at L = 0.35u (W = 31.5u): about 160 uA quiescent, gm about
* 2.4 mS; the short L keeps E's pole (MN2's gate on MS5's gm) high: +1.4 deg of margin against 0.5u
XMS5 e e vss vss sg13_lv_nmos w=3.15u l=0.35u ng=1 as=0.945p ad=0.945p ps=6.9u pd=6.9u
XMN2 vb e vss vss sg13_lv_nmos w=31.5u l=0.35u ng=15 as=9.45p ad=9.45p ps=69u pd=69u

* ---- Miller compensation: Cc about 2.2 pF (38u x 38u MIM), Rz about 0.9 kOhm (1u x 3.3u rppd) ----
* Cc sets the loop's crossover (about 30-60 MHz over the corners) below the mirror and output poles:
* 35u gave 60.5 deg at tt, 32u 44 deg at ff_cold. Rz puts a left-half-plane zero near crossover, but
* gm1 Rz must stay well under 1, or the loop gain flattens at gm1 Rz above 1/(Rz Cc) and never
* crosses unity (2.2 kOhm with gm1 = 0.8 mS did that).
* The MIM floats between A and vb; its bottom plate is on vb (low impedance), so its parasitic to the
* substrate loads the output, not the high-impedance node A.
XRZ a z vss rppd w=1u l=3.3u b=0
XCC z vb cap_cmim w=38u l=38u

* ---- power-down: A to vdd, E to vss (short L, open when en is high) ----
XPUA a en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XPDE e enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* est. wire
Cw_vb vb vss 50f
.ends vbbuf_core

.subckt vbbuf ref vb en enb vbn vbp vdd vss
* unity feedback: fb tied to vb here, opened by the loop bench on vbbuf_core
XC ref vb vb en enb vbn vbp vdd vss vbbuf_core
.ends vbbuf
