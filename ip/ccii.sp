* ==================================================================================================
* ccii.sp: current conveyor (CCII+), the mains and feedback
* ==================================================================================================
* i_Z = (vY - VB) / R_X, R_X (rppd) outside the cell, from X to VB
* Y-X buffer  NMOS pair in weak inversion folded into PMOS cascodes, Miller MIMs
* X stage     class-AB push (op) and pull (on), floating control; Z a copy of it
* k           X and Z scale: np = ceil(k) fingers a side, 5 uA idle each, about 10 uA peak per unit k
* lag         lag-capacitor fingers of the Z copy per push finger (1; 2 in the couplers, 5 in section 1's)
* a           copy scale for matching: push and pull of X and Z (and the class-AB stack's diodes that set
*             their idle current) drawn a x a larger, a fingers of the same width and a times the L. The
*             same current over a^2 the gate area: threshold mismatch, the copy error's cause, falls by a.
*             1 in sections 2 and 3; 2 in section 1, whose copy error sets the image rejection
* op and on are pins so that the dual-output cell (ip/doccii.sp) puts its Z- on the same gates.
* Junction areas of ng fingers of width Wf: as = ad = Wf (0.34u + (ng-1) 0.19u),
*   ps = pd = Wf (ng+1) + 0.68u + (ng-1) 0.38u.
*
* subcircuits: ccii_core y x xf z op on ... (xf: the pair's feedback gate, for loop benches)
*              ccii      y x z op on ...    (the cell: xf tied to x)

* --------------------------------------------------------------------------------------------------
* Y-X buffer, X stage and Z copy
* --------------------------------------------------------------------------------------------------
.subckt ccii_core y x xf z op on en enb vbn vbp vcn vcp vdd vss k=1 lag=1 a=1
.param np={ceil(k-0.001)}
* ---- error amplifier: 10 uA, gm1 about 0.15 mS: crossover gm1/Cc of 26 to 85 MHz with the cells' X loads
XMT   tl  vbn vss vss sg13_lv_nmos w=6u   ng=3 l=2u   as=1.44p ad=1.44p ps=9.44u  pd=9.44u  ; tail, 10.6 to 11.3 uA: long for output resistance (HD2 at ss)
XM1   p1  xf  tl  vss sg13_lv_nmos w=20u  ng=4 l=0.5u as=4.55p ad=4.55p ps=26.82u pd=26.82u ; pair, X side: weak inversion at 0.37 V; its gate loads X
XM2   p2  y   tl  vss sg13_lv_nmos w=20u  ng=4 l=0.5u as=4.55p ad=4.55p ps=26.82u pd=26.82u ; pair, Y side
XMP1  p1  vbp vdd vdd sg13_lv_pmos w=12u  ng=2 l=1u   as=3.18p ad=3.18p ps=19.06u pd=19.06u ; fold source, 2 units
XMP2  p2  vbp vdd vdd sg13_lv_pmos w=12u  ng=2 l=1u   as=3.18p ad=3.18p ps=19.06u pd=19.06u ; fold source, 2 units
XMC1  f1  vcp p1  vdd sg13_lv_pmos w=6u   ng=2 l=0.3u as=1.59p ad=1.59p ps=10.06u pd=10.06u ; fold cascode: short, fast fold node
XMC2  op  vcp p2  vdd sg13_lv_pmos w=6u   ng=2 l=0.3u as=1.59p ad=1.59p ps=10.06u pd=10.06u ; fold cascode, drives the push gate
XMN1  f1  f1  vss vss sg13_lv_nmos w=2u   ng=2 l=0.5u as=0.53p ad=0.53p ps=4.06u  pd=4.06u  ; fold mirror diode
XMN2  on  f1  vss vss sg13_lv_nmos w=2u   ng=2 l=0.5u as=0.53p ad=0.53p ps=4.06u  pd=4.06u  ; fold mirror, sinks from the pull gate
* ---- floating class-AB control: VGS(pull) + VGS(MFN) = VGS(DNA) + VGS(DNB), and the PMOS image;
*      matched densities set 5 uA a finger of idle in push and pull, and a floor when one side drives
XMFN  op  vgn on  vss sg13_lv_nmos w=4u   ng=2 l=1u   as=1.06p ad=1.06p ps=7.06u  pd=7.06u  ; 1.25 uA a finger, as DNB
XMFP  on  vgp op  vdd sg13_lv_pmos w=12u  ng=2 l=0.5u as=3.18p ad=3.18p ps=19.06u pd=19.06u ; 1.25 uA a finger, as DPB
XBN   vgn vbp vdd vdd sg13_lv_pmos w=6u   ng=1 l=1u   as=2.04p ad=2.04p ps=12.68u pd=12.68u ; NMOS stack feed, 5 uA
XDNB  vgn vgn dna vss sg13_lv_nmos w=8u   ng=4 l=1u   as=1.82p ad=1.82p ps=11.82u pd=11.82u ; stack top, as MFN
XDNA  dna dna vss vss sg13_lv_nmos w={4u*a} ng={a} l={1u*a} as={4u*(0.34u+(a-1)*0.19u)} ad={4u*(0.34u+(a-1)*0.19u)} ps={4u*(a+1)+0.68u+(a-1)*0.38u} pd={4u*(a+1)+0.68u+(a-1)*0.38u} ; stack bottom, as one pull finger
XBP   vgp vbn vss vss sg13_lv_nmos w=2u   ng=1 l=1u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; PMOS stack feed, 5 uA
XDPB  vgp vgp dpa vdd sg13_lv_pmos w=24u  ng=4 l=0.5u as=5.46p ad=5.46p ps=31.82u pd=31.82u ; stack bottom, as MFP
XDPA  dpa dpa vdd vdd sg13_lv_pmos w={6u*a} ng={a} l={0.5u*a} as={6u*(0.34u+(a-1)*0.19u)} ad={6u*(0.34u+(a-1)*0.19u)} ps={6u*(a+1)+0.68u+(a-1)*0.38u} pd={6u*(a+1)+0.68u+(a-1)*0.38u} ; stack top, as one push finger
* ---- Miller compensation: MIM, linear (a MOS capacitor near inversion made HD2 at the fast corners)
XCCP  op  xc  cap_cmim w=11u l=11u                                                          ; 183 fF: 49 degrees at the weakest X load, MIMs at bcs, ss, -20 C
XCCN  on  xc  cap_cmim w=11u l=11u                                                          ; 183 fF
XRZ   x   xc  vss rppd w={0.5u*np} l=15u b=0                                              ; nulling, 7.8 kOhm / np: past 1/gm_out, the zero in the LHP
* ---- power-down: short L, high threshold; push and pull gates to their off rails
XMO1  on  enb vss vss sg13_lv_nmos w=0.3u ng=1 l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO2  f1  enb vss vss sg13_lv_nmos w=0.3u ng=1 l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO3  vgn enb vss vss sg13_lv_nmos w=0.3u ng=1 l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO4  op  en  vdd vdd sg13_lv_pmos w=0.3u ng=1 l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO5  vgp en  vdd vdd sg13_lv_pmos w=0.3u ng=1 l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ---- X stage: np fingers each (a x np of a x L where a > 1), 5 uA a finger idle, up to about 20 uA
XMPX  xp op vdd vdd sg13_lv_pmos w={6u*a*np} ng={a*np} l={0.5u*a} as={6u*(0.34u+(a*np-1)*0.19u)} ad={6u*(0.34u+(a*np-1)*0.19u)} ps={6u*(a*np+1)+0.68u+(a*np-1)*0.38u} pd={6u*(a*np+1)+0.68u+(a*np-1)*0.38u} ; push
XMPXC x   vcp xp  vdd sg13_lv_pmos w={12u*np}  ng={2*np} l=1u   as={6u*(0.34u+(2*np-1)*0.19u)} ad={6u*(0.34u+(2*np-1)*0.19u)} ps={6u*(2*np+1)+0.68u+(2*np-1)*0.38u} pd={6u*(2*np+1)+0.68u+(2*np-1)*0.38u} ; push cascode, unit density at peak
XMNX  xn on vss vss sg13_lv_nmos w={4u*a*np} ng={a*np} l={1u*a} as={4u*(0.34u+(a*np-1)*0.19u)} ad={4u*(0.34u+(a*np-1)*0.19u)} ps={4u*(a*np+1)+0.68u+(a*np-1)*0.38u} pd={4u*(a*np+1)+0.68u+(a*np-1)*0.38u} ; pull
XMNXC x   vcn xn  vss sg13_lv_nmos w={4u*np}   ng={2*np} l=1u   as={2u*(0.34u+(2*np-1)*0.19u)} ad={2u*(0.34u+(2*np-1)*0.19u)} ps={2u*(2*np+1)+0.68u+(2*np-1)*0.38u} pd={2u*(2*np+1)+0.68u+(2*np-1)*0.38u} ; pull cascode
* ---- Z: the X stage copied
XMPZ  zp op vdd vdd sg13_lv_pmos w={6u*a*np} ng={a*np} l={0.5u*a} as={6u*(0.34u+(a*np-1)*0.19u)} ad={6u*(0.34u+(a*np-1)*0.19u)} ps={6u*(a*np+1)+0.68u+(a*np-1)*0.38u} pd={6u*(a*np+1)+0.68u+(a*np-1)*0.38u} ; push copy
XMPZC z   vcp zp  vdd sg13_lv_pmos w={12u*np}  ng={2*np} l=1u   as={6u*(0.34u+(2*np-1)*0.19u)} ad={6u*(0.34u+(2*np-1)*0.19u)} ps={6u*(2*np+1)+0.68u+(2*np-1)*0.38u} pd={6u*(2*np+1)+0.68u+(2*np-1)*0.38u} ; push cascode copy
XMNZ  zn on vss vss sg13_lv_nmos w={4u*a*np} ng={a*np} l={1u*a} as={4u*(0.34u+(a*np-1)*0.19u)} ad={4u*(0.34u+(a*np-1)*0.19u)} ps={4u*(a*np+1)+0.68u+(a*np-1)*0.38u} pd={4u*(a*np+1)+0.68u+(a*np-1)*0.38u} ; pull copy
XMNZC z   vcn zn  vss sg13_lv_nmos w={4u*np}   ng={2*np} l=1u   as={2u*(0.34u+(2*np-1)*0.19u)} ad={2u*(0.34u+(2*np-1)*0.19u)} ps={2u*(2*np+1)+0.68u+(2*np-1)*0.38u} pd={2u*(2*np+1)+0.68u+(2*np-1)*0.38u} ; pull cascode copy
* ---- lag of the Z copy: gate capacitors in inversion at the cascode sources, lag units a push finger.
*      The couplers (ip/doccii.sp) take lag = 2, which matches their Z+ to the two-stage Z- mirrors, so
*      that both cross terms of a section lag alike; the mains and feedback CCIIs keep lag = 1
XCDN  vdd zn  vdd vdd sg13_lv_pmos w={3u*lag*np} ng={lag*np} l=2u as={3u*(0.34u+(lag*np-1)*0.19u)} ad={3u*(0.34u+(lag*np-1)*0.19u)} ps={3u*(lag*np+1)+0.68u+(lag*np-1)*0.38u} pd={3u*(lag*np+1)+0.68u+(lag*np-1)*0.38u} ; as the PMOS mirror's pole, lag units a push finger
XCDP  vss zp  vss vss sg13_lv_nmos w={2u*lag*np} ng={lag*np} l=1.5u as={2u*(0.34u+(lag*np-1)*0.19u)} ad={2u*(0.34u+(lag*np-1)*0.19u)} ps={2u*(lag*np+1)+0.68u+(lag*np-1)*0.38u} pd={2u*(lag*np+1)+0.68u+(lag*np-1)*0.38u} ; as the NMOS mirror's pole
.ends ccii_core

.subckt ccii y x z op on en enb vbn vbp vcn vcp vdd vss k=1 lag=1 a=1
XC y x x z op on en enb vbn vbp vcn vcp vdd vss ccii_core k={k} lag={lag} a={a}
.ends ccii
