* cfoa: low-voltage current-feedback op-amp (a CCII+ with a buffered Z), IHP SG13G2, sg13_lv devices.
*
* i_Z = (vY - VB)/R_X, with R_X (rppd, outside the cell) from X to VB.
* Y-X buffer: an NMOS pair in weak inversion (Y from 0.37 to 0.71 V at 1.08 V, ss, -20 C), folded
* into PMOS cascodes and an NMOS mirror. Its output O drives the X pull device; an identical pull
* device at Z copies it through matched cascodes. The X push is a fixed cascoded PMOS source, copied
* at Z by an identical source, so Z sources (push - pull), the current that leaves X: current gain +1.
* A Miller capacitor O-X (a PMOS gate capacitor: MIM bottom plates stay on vss) sets the X loop's
* crossover at 30..65 MHz for any R_X and X load (benches/cfoa_loop.sp).
* W: a single-stage folded-cascode unity-feedback buffer of Z; its output node is the dominant pole.
* kw = 1 drives a 2 pF next stage; kw = 0.5 is the smallest, for an open W.
*
* k: X/Z current scale; k = 1 is sized for 10 uA peak X current. Every current source is the bias
* contract's unit (NMOS 2u/1u, PMOS 6u/1u, 5 uA) repeated as fingers of the unit width (ng), so that
* each copy carries the unit's current density (one wide finger does not: the kit's narrow-width
* effect moves the current by tens of %):
*   nt  = ceil(k)        tail and fold units of the Y-X buffer
*   np  = ceil(4k)       X push units (20 uA*k): X range about +-20 uA*k; at 1.5 x peak (15 uA*k
*                        sourced) the pull keeps a quarter of its quiescent current and its gm
*   ntw = round(2kw)     W tail and fold units
* Off (en low, enb high): the bias lines go to their off rails (bias block) and enb pulls the
* internal NMOS gates (O, F1 and W's mirror gate) to vss. en is not needed inside.
* Junction areas: the kit PCell's shared-diffusion layout of ng fingers of width Wf (the odd-ng form
* for every ng): as = ad = Wf*(0.34u + (ng-1)*0.19u), ps = pd = Wf*(ng+1) + 0.68u + (ng-1)*0.38u.
*
* cfoa_core has the buffers' feedback gates on their own pins (xf, wf), so that benches/cfoa_loop.sp
* can break the loops there; cfoa (at the end) ties them to x and w.

.subckt cfoa_core y x xf z w wf en enb vbn vbp vcn vcp vdd vss k=1 kw=1
.param nt={ceil(k-0.001)} np={ceil(4*k-0.001)} ntw={max(1,floor(2*kw+0.5))}

* ---------------- Y-X buffer error amplifier ----------------
* tail: nt NMOS units (5 uA*nt); at Y = 0.37 V, ss_cold its VDS is 0.085 V and it still gives 3.7 uA
XMT   tl  vbn vss vss sg13_lv_nmos w={2u*nt} ng={nt} l=1u as={2u*(0.34u+(nt-1)*0.19u)} ad={2u*(0.34u+(nt-1)*0.19u)} ps={2u*(nt+1)+0.68u+(nt-1)*0.38u} pd={2u*(nt+1)+0.68u+(nt-1)*0.38u}
* input pair: 20u/0.5u per unit (5u fingers), 2.5 uA: weak inversion, VGS 0.29 V at ss_cold
* (feedback side, X)
XM1   p1  xf  tl  vss sg13_lv_nmos w={5u*4*nt} ng={4*nt} l=0.5u as={5u*(0.34u+(4*nt-1)*0.19u)} ad={5u*(0.34u+(4*nt-1)*0.19u)} ps={5u*(4*nt+1)+0.68u+(4*nt-1)*0.38u} pd={5u*(4*nt+1)+0.68u+(4*nt-1)*0.38u}
* (input side, Y)
XM2   p2  y   tl  vss sg13_lv_nmos w={5u*4*nt} ng={4*nt} l=0.5u as={5u*(0.34u+(4*nt-1)*0.19u)} ad={5u*(0.34u+(4*nt-1)*0.19u)} ps={5u*(4*nt+1)+0.68u+(4*nt-1)*0.38u} pd={5u*(4*nt+1)+0.68u+(4*nt-1)*0.38u}
* fold sources: nt PMOS units each (5 uA*nt), VDS held near 0.15 V by the cascodes
XMP1  p1  vbp vdd vdd sg13_lv_pmos w={6u*nt} ng={nt} l=1u as={6u*(0.34u+(nt-1)*0.19u)} ad={6u*(0.34u+(nt-1)*0.19u)} ps={6u*(nt+1)+0.68u+(nt-1)*0.38u} pd={6u*(nt+1)+0.68u+(nt-1)*0.38u}
* (output side)
XMP2  p2  vbp vdd vdd sg13_lv_pmos w={6u*nt} ng={nt} l=1u as={6u*(0.34u+(nt-1)*0.19u)} ad={6u*(0.34u+(nt-1)*0.19u)} ps={6u*(nt+1)+0.68u+(nt-1)*0.38u} pd={6u*(nt+1)+0.68u+(nt-1)*0.38u}
* fold cascodes on vcp: short and narrow for fast fold nodes (a lower VSG than the
* contract cascode only adds VDS to the unit below)
XMC1  f1  vcp p1  vdd sg13_lv_pmos w={3u*nt} ng={nt} l=0.3u as={3u*(0.34u+(nt-1)*0.19u)} ad={3u*(0.34u+(nt-1)*0.19u)} ps={3u*(nt+1)+0.68u+(nt-1)*0.38u} pd={3u*(nt+1)+0.68u+(nt-1)*0.38u}
* (output side: O)
XMC2  o   vcp p2  vdd sg13_lv_pmos w={3u*nt} ng={nt} l=0.3u as={3u*(0.34u+(nt-1)*0.19u)} ad={3u*(0.34u+(nt-1)*0.19u)} ps={3u*(nt+1)+0.68u+(nt-1)*0.38u} pd={3u*(nt+1)+0.68u+(nt-1)*0.38u}
* fold mirror: 2.5 uA per 1u/0.5u finger, near the pull devices' density (small offset)
XMN1  f1  f1  vss vss sg13_lv_nmos w={1u*nt} ng={nt} l=0.5u as={1u*(0.34u+(nt-1)*0.19u)} ad={1u*(0.34u+(nt-1)*0.19u)} ps={1u*(nt+1)+0.68u+(nt-1)*0.38u} pd={1u*(nt+1)+0.68u+(nt-1)*0.38u}
* (output: O)
XMN2  o   f1  vss vss sg13_lv_nmos w={1u*nt} ng={nt} l=0.5u as={1u*(0.34u+(nt-1)*0.19u)} ad={1u*(0.34u+(nt-1)*0.19u)} ps={1u*(nt+1)+0.68u+(nt-1)*0.38u} pd={1u*(nt+1)+0.68u+(nt-1)*0.38u}
* Miller capacitor O-X: gate on X, well and S/D on O (VGB +0.1..+0.4 V: depletion,
* 2.3..2.8 fF/um2, nearly flat over the swing), about 200 fF per nt
XCC   o   x   o   o   sg13_lv_pmos w={9u*nt} ng={nt} l=9u as={9u*(0.34u+(nt-1)*0.19u)} ad={9u*(0.34u+(nt-1)*0.19u)} ps={9u*(nt+1)+0.68u+(nt-1)*0.38u} pd={9u*(nt+1)+0.68u+(nt-1)*0.38u}
* power-down: short L (high threshold, low leakage) pulls O to vss while enb is high
XMO1  o   enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ... and F1
XMO2  f1  enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---------------- X output stage ----------------
* push: np PMOS units (5 uA*np)
XMPX  xp  vbp vdd vdd sg13_lv_pmos w={6u*np} ng={np} l=1u as={6u*(0.34u+(np-1)*0.19u)} ad={6u*(0.34u+(np-1)*0.19u)} ps={6u*(np+1)+0.68u+(np-1)*0.38u} pd={6u*(np+1)+0.68u+(np-1)*0.38u}
* push cascode: np contract cascodes on vcp
XMPXC x   vcp xp  vdd sg13_lv_pmos w={6u*np} ng={np} l=1u as={6u*(0.34u+(np-1)*0.19u)} ad={6u*(0.34u+(np-1)*0.19u)} ps={6u*(np+1)+0.68u+(np-1)*0.38u} pd={6u*(np+1)+0.68u+(np-1)*0.38u}
* pull: 0..10 uA per 2u/0.5u finger from O (fast: keeps O low and the X pole high)
XMNX  xn  o   vss vss sg13_lv_nmos w={2u*np} ng={np} l=0.5u as={2u*(0.34u+(np-1)*0.19u)} ad={2u*(0.34u+(np-1)*0.19u)} ps={2u*(np+1)+0.68u+(np-1)*0.38u} pd={2u*(np+1)+0.68u+(np-1)*0.38u}
* pull cascode: 2*np contract cascodes on vcn (unit density at the pull's peak)
XMNXC x   vcn xn  vss sg13_lv_nmos w={2u*2*np} ng={2*np} l=1u as={2u*(0.34u+(2*np-1)*0.19u)} ad={2u*(0.34u+(2*np-1)*0.19u)} ps={2u*(2*np+1)+0.68u+(2*np-1)*0.38u} pd={2u*(2*np+1)+0.68u+(2*np-1)*0.38u}

* ---------------- Z output: exact copies of the X stage ----------------
* push copy
XMPZ  zp  vbp vdd vdd sg13_lv_pmos w={6u*np} ng={np} l=1u as={6u*(0.34u+(np-1)*0.19u)} ad={6u*(0.34u+(np-1)*0.19u)} ps={6u*(np+1)+0.68u+(np-1)*0.38u} pd={6u*(np+1)+0.68u+(np-1)*0.38u}
* push cascode copy
XMPZC z   vcp zp  vdd sg13_lv_pmos w={6u*np} ng={np} l=1u as={6u*(0.34u+(np-1)*0.19u)} ad={6u*(0.34u+(np-1)*0.19u)} ps={6u*(np+1)+0.68u+(np-1)*0.38u} pd={6u*(np+1)+0.68u+(np-1)*0.38u}
* pull copy (same gate O)
XMNZ  zn  o   vss vss sg13_lv_nmos w={2u*np} ng={np} l=0.5u as={2u*(0.34u+(np-1)*0.19u)} ad={2u*(0.34u+(np-1)*0.19u)} ps={2u*(np+1)+0.68u+(np-1)*0.38u} pd={2u*(np+1)+0.68u+(np-1)*0.38u}
* pull cascode copy
XMNZC z   vcn zn  vss sg13_lv_nmos w={2u*2*np} ng={2*np} l=1u as={2u*(0.34u+(2*np-1)*0.19u)} ad={2u*(0.34u+(2*np-1)*0.19u)} ps={2u*(2*np+1)+0.68u+(2*np-1)*0.38u} pd={2u*(2*np+1)+0.68u+(2*np-1)*0.38u}

* ---------------- W: unity-feedback buffer of Z (scale kw) ----------------
* Single stage: the output node is the dominant pole (2 pF next stage plus the 0.3 pF MIM that keeps
* an open W stable), so no Miller capacitor. kw = 1: 10 uA tail, GBW about 10 MHz into 2.3 pF.
* tail: ntw NMOS units
XWT   wtl vbn vss vss sg13_lv_nmos w={2u*ntw} ng={ntw} l=1u as={2u*(0.34u+(ntw-1)*0.19u)} ad={2u*(0.34u+(ntw-1)*0.19u)} ps={2u*(ntw+1)+0.68u+(ntw-1)*0.38u} pd={2u*(ntw+1)+0.68u+(ntw-1)*0.38u}
* pair as in the Y-X buffer; Z on the mirror-diode side
XW1   wp1 z   wtl vss sg13_lv_nmos w={5u*4*ntw} ng={4*ntw} l=0.5u as={5u*(0.34u+(4*ntw-1)*0.19u)} ad={5u*(0.34u+(4*ntw-1)*0.19u)} ps={5u*(4*ntw+1)+0.68u+(4*ntw-1)*0.38u} pd={5u*(4*ntw+1)+0.68u+(4*ntw-1)*0.38u}
* feedback gate wf on the output side
XW2   wp2 wf  wtl vss sg13_lv_nmos w={5u*4*ntw} ng={4*ntw} l=0.5u as={5u*(0.34u+(4*ntw-1)*0.19u)} ad={5u*(0.34u+(4*ntw-1)*0.19u)} ps={5u*(4*ntw+1)+0.68u+(4*ntw-1)*0.38u} pd={5u*(4*ntw+1)+0.68u+(4*ntw-1)*0.38u}
* fold sources: ntw PMOS units each
XWP1  wp1 vbp vdd vdd sg13_lv_pmos w={6u*ntw} ng={ntw} l=1u as={6u*(0.34u+(ntw-1)*0.19u)} ad={6u*(0.34u+(ntw-1)*0.19u)} ps={6u*(ntw+1)+0.68u+(ntw-1)*0.38u} pd={6u*(ntw+1)+0.68u+(ntw-1)*0.38u}
* (output side)
XWP2  wp2 vbp vdd vdd sg13_lv_pmos w={6u*ntw} ng={ntw} l=1u as={6u*(0.34u+(ntw-1)*0.19u)} ad={6u*(0.34u+(ntw-1)*0.19u)} ps={6u*(ntw+1)+0.68u+(ntw-1)*0.38u} pd={6u*(ntw+1)+0.68u+(ntw-1)*0.38u}
* fold cascodes, as in the Y-X buffer
XWC1  wf1 vcp wp1 vdd sg13_lv_pmos w={3u*ntw} ng={ntw} l=0.3u as={3u*(0.34u+(ntw-1)*0.19u)} ad={3u*(0.34u+(ntw-1)*0.19u)} ps={3u*(ntw+1)+0.68u+(ntw-1)*0.38u} pd={3u*(ntw+1)+0.68u+(ntw-1)*0.38u}
* (output: W)
XWC2  w   vcp wp2 vdd sg13_lv_pmos w={3u*ntw} ng={ntw} l=0.3u as={3u*(0.34u+(ntw-1)*0.19u)} ad={3u*(0.34u+(ntw-1)*0.19u)} ps={3u*(ntw+1)+0.68u+(ntw-1)*0.38u} pd={3u*(ntw+1)+0.68u+(ntw-1)*0.38u}
* output mirror: L = 1u for output resistance (loop gain)
XWN1  wf1 wf1 vss vss sg13_lv_nmos w={1u*ntw} ng={ntw} l=1u as={1u*(0.34u+(ntw-1)*0.19u)} ad={1u*(0.34u+(ntw-1)*0.19u)} ps={1u*(ntw+1)+0.68u+(ntw-1)*0.38u} pd={1u*(ntw+1)+0.68u+(ntw-1)*0.38u}
* (output: W)
XWN2  w   wf1 vss vss sg13_lv_nmos w={1u*ntw} ng={ntw} l=1u as={1u*(0.34u+(ntw-1)*0.19u)} ad={1u*(0.34u+(ntw-1)*0.19u)} ps={1u*(ntw+1)+0.68u+(ntw-1)*0.38u} pd={1u*(ntw+1)+0.68u+(ntw-1)*0.38u}
* load MIM on W, 14u x 14u (about 0.3 pF): an open W keeps its crossover well below the fold poles
XWCL  w   vss cap_cmim w=14u l=14u
* power-down: pulls W's mirror gate to vss while enb is high
XWO2  wf1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* est. wire loads
Cw_o  o   vss 2f
Cw_x  x   vss 3f
Cw_z  z   vss 3f
Cw_w  w   vss 3f
.ends cfoa_core

* The CFOA: the core with each buffer's feedback gate on its own output.
.subckt cfoa y x z w en enb vbn vbp vcn vcp vdd vss k=1 kw=1
Xc y x x z w w en enb vbn vbp vcn vcp vdd vss cfoa_core k={k} kw={kw}
.ends cfoa
