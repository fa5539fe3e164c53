* vbbuf: mid-supply VB buffer of godualiffilter (placed twice, VB_I and VB_Q)
*
* Two-stage Miller amplifier in unity feedback with a class-AB push-pull output, holding VB at ref
* (VDD/2) against the filter's resistors (about 1 mS per path, 110 uA peak of signal current at 2 MHz)
* and, while pre is high, the three precharge switches to 45 pF of integrating capacitors.
*
* Low-voltage class AB by two parallel first stages, both NMOS pairs (a PMOS pair has no headroom at
* 0.54 V input and 1.08 V supply; a translinear class-AB loop needs two stacked |VGS|, which ss_cold
* does not have):
*   path A: NMOS pair MA1/MA2 with PMOS mirror load MA3/MA4; its output A drives the PMOS output MP2.
*           A sits at the mirror diode's level, so MP2 (8 x MA3) carries 8 x 10 uA.
*   path B: NMOS pair MB1/MB2 folded by PMOS unit sources into an NMOS mirror MB5/MB6; its output B
*           drives the NMOS output MN2. B sits at the diode MB5's level, so MN2 (8 x MB5) carries 8 x 10 uA.
* Both outputs rise with vb - ref, so the two output devices move in push-pull: the sinking side is
* not limited by a quiescent current source (class AB); the quiescent current (about 80 uA) is set by
* the mirror ratios, and a mismatch between the two paths is absorbed by a small shift of the input.
* Each path has its own Miller capacitor (with a nulling resistor) from vb to its output node.
* Z_out in the band is about w Cc / (gm1 gm2) (Cc and gm1 of both paths in parallel).
*
* Loop-break pin: the amplifier is vbbuf_core with a separate feedback input fb (the gates of MA1 and
* MB1); vbbuf ties fb to vb. benches/vb_loop.sp opens the loop at fb (Tian's double injection).
* Power-down (en low): the tails (vbn) and the fold sources (vbp) are off through the bias lines, A is
* pulled to vdd and B to vss by short-L switches, so MP2 and MN2 are off and vb floats.
*
* ports: ref (VDD/2 from vbref), vb (output), en, enb, vbn, vbp (bias lines), vdd, vss

.subckt vbbuf_core ref fb vb en enb vbn vbp vdd vss

* ---- path A: NMOS pair, PMOS mirror load -> A (gate of MP2) ----
* tail: 4 NMOS units (20 uA); VDS about 0.17-0.3 V under the pair
XTA ta vbn vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.4p ad=2.4p ps=17.2u pd=17.2u
* pair: W = 20u L = 1u at 10 uA each, weak inversion (gm about 0.3 mS) for gain, noise and a low VGS
XMA1 da fb ta vss sg13_lv_nmos w=20u l=1u ng=4 as=6p ad=6p ps=41.2u pd=41.2u
XMA2 a ref ta vss sg13_lv_nmos w=20u l=1u ng=4 as=6p ad=6p ps=41.2u pd=41.2u
* mirror load: 2 PMOS units each (W = 12u L = 1u, 10 uA); MP2 is 8 of these
XMA3 da da vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=3.6p ad=3.6p ps=24.6u pd=24.6u
XMA4 a da vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=3.6p ad=3.6p ps=24.6u pd=24.6u

* ---- path B: NMOS pair folded into an NMOS mirror -> B (gate of MN2) ----
XTB tb vbn vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.4p ad=2.4p ps=17.2u pd=17.2u
XMB1 fa fb tb vss sg13_lv_nmos w=20u l=1u ng=4 as=6p ad=6p ps=41.2u pd=41.2u
XMB2 b ref tb vss sg13_lv_nmos w=20u l=1u ng=4 as=6p ad=6p ps=41.2u pd=41.2u
* fold sources: 4 PMOS units each (20 uA), so 10 uA is left for the mirror at balance
XMB3 fa vbp vdd vdd sg13_lv_pmos w=24u l=1u ng=4 as=7.2p ad=7.2p ps=49.2u pd=49.2u
XMB4 b vbp vdd vdd sg13_lv_pmos w=24u l=1u ng=4 as=7.2p ad=7.2p ps=49.2u pd=49.2u
* NMOS mirror: 2 units each (W = 4u L = 1u, 10 uA); MN2 is 8 of these
XMB5 fa fa vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.2p ad=1.2p ps=9.2u pd=9.2u
XMB6 b fa vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.2p ad=1.2p ps=9.2u pd=9.2u

* ---- class-AB output ----
* MP2: 8 x MA3 (W = 96u L = 1u), 80 uA quiescent, gm about 1.2 mS; sources up to several hundred uA
XMP2 vb a vdd vdd sg13_lv_pmos w=96u l=1u ng=16 as=28.8p ad=28.8p ps=196u pd=196u
* MN2: 8 x MB5 (W = 32u L = 1u), 80 uA quiescent, gm about 1.4 mS
XMN2 vb b vss vss sg13_lv_nmos w=32u l=1u ng=16 as=9.6p ad=9.6p ps=68u pd=68u

* ---- Miller compensation, one per path: Cc = 1.0 pF (26u x 26u MIM), Rz about 1/gm2 ----
* The MIM floats between vb and the path's output; its bottom plate is on vb (low impedance), so its
* parasitic to the substrate loads the output, not the high-impedance node.
XRZA a za vss rppd w=1u l=3u b=0
XCCA za vb cap_cmim w=26u l=26u
XRZB b zb vss rppd w=1u l=3u b=0
XCCB zb vb cap_cmim w=26u l=26u

* ---- power-down: A to vdd, B to vss (short L, off when en is high) ----
XPUA a en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XPDB b enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* est. wire
Cw_vb vb vss 50f
.ends vbbuf_core

.subckt vbbuf ref vb en enb vbn vbp vdd vss
* unity feedback: fb tied to vb here, opened by the loop bench on vbbuf_core
XC ref vb vb en enb vbn vbp vdd vss vbbuf_core
.ends vbbuf
