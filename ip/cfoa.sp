* cfoa: low-voltage current-feedback op-amp (a CCII+ with a buffered Z), IHP SG13G2, sg13_lv devices.
* Version 2: class-AB X output stage.
*
* i_Z = (vY - VB)/R_X, with R_X (rppd, outside the cell) from X to VB.
* Y-X buffer: an NMOS pair in weak inversion (Y from 0.37 to 0.71 V at 1.08 V, ss, -20 C), folded
* into PMOS cascodes and an NMOS mirror. The output branch of the fold carries a floating class-AB
* control (an NMOS and a PMOS in parallel from Op to On, gates on two translinear stacks): Op drives
* the push (PMOS), On the pull (NMOS). Both are driven by the loop; at idle each carries 5 uA a
* finger, and a full-scale current flows in one of them while the other keeps a floor current.
* Identical push and pull devices at Z, on the same gates and behind matched cascodes (vcp, vcn),
* copy push - pull to Z: current gain +1. Low idle current keeps the Z current noise and the supply
* low; the X range is set by the drive, not by a fixed source.
* Miller capacitors Op-X and On-X (PMOS gate capacitors: MIM bottom plates stay on vss) with a nulling
* rppd in series (the Miller zero at gm_out/Cc sits near the crossover at this idle current) set the X
* loop's crossover for any R_X and X load (benches/cfoa_loop.sp).
* W: a single-stage folded-cascode unity-feedback buffer of Z; its output node is the dominant pole.
* kw = 1 drives a 2 pF next stage; kw = 0.5 is the smallest, for an open W.
*
* k: X/Z current scale; k = 1 is sized for 10 uA peak X current. Bias-contract units (NMOS 2u/1u, PMOS
* 6u/1u, 5 uA) repeated as fingers of the unit width (ng):
*   nt  = 1              Miller capacitor units, for every k: the Miller current flows out of X with
*                        the X stage's and is copied to Z, so it must stay small against v_X / R_X
*                        (with nt = ceil(k) the k = 4.5 mains led by 35 degrees and gained 47 % at 7 MHz)
*   na  = 1              tail and fold units of the Y-X buffer: keeps gm1/Cc, the loop's crossover
*   np  = ceil(k)        push and pull fingers at X and at Z (idle 5 uA a finger: 5 uA per k per device;
*                        a lower idle density made the filter's DC operating point fail to converge)
*   ntw = round(2kw)     W tail and fold units
* Off (en low, enb high): the bias lines go to their off rails (bias block); enb pulls On, F1, the
* NMOS stack and W's mirror gate to vss, en pulls Op and the PMOS stack to vdd.
* Junction areas: the kit PCell's shared-diffusion layout of ng fingers of width Wf (the odd-ng form
* for every ng): as = ad = Wf*(0.34u + (ng-1)*0.19u), ps = pd = Wf*(ng+1) + 0.68u + (ng-1)*0.38u.
*
* cfoa_core has the buffers' feedback gates on their own pins (xf, wf), so that benches/cfoa_loop.sp
* can break the loops there; cfoa (at the end) ties them to x and w.

.subckt cfoa_core y x xf z w wf en enb vbn vbp vcn vcp vdd vss k=1 kw=1
.param nt=1 na=1 np={ceil(k-0.001)} ntw={max(1,floor(2*kw+0.5))}

* ---------------- Y-X buffer error amplifier (folded cascode) ----------------
* tail: na NMOS units (5 uA each); at Y = 0.37 V, ss_cold, its VDS is about 0.085 V
XMT   tl vbn vss vss sg13_lv_nmos w={2u*na} ng={na} as={2u*(0.34u+(na-1)*0.19u)} ad={2u*(0.34u+(na-1)*0.19u)} ps={2u*(na+1)+0.68u+(na-1)*0.38u} pd={2u*(na+1)+0.68u+(na-1)*0.38u} l=1u
* input pair, feedback side (X): 20u/0.5u per unit, 2.5 uA, weak inversion (VGS 0.29 V at ss_cold)
XM1   p1 xf tl vss sg13_lv_nmos w={5u*4*na} ng={4*na} as={5u*(0.34u+(4*na-1)*0.19u)} ad={5u*(0.34u+(4*na-1)*0.19u)} ps={5u*(4*na+1)+0.68u+(4*na-1)*0.38u} pd={5u*(4*na+1)+0.68u+(4*na-1)*0.38u} l=0.5u
* input pair, input side (Y)
XM2   p2 y tl vss sg13_lv_nmos w={5u*4*na} ng={4*na} as={5u*(0.34u+(4*na-1)*0.19u)} ad={5u*(0.34u+(4*na-1)*0.19u)} ps={5u*(4*na+1)+0.68u+(4*na-1)*0.38u} pd={5u*(4*na+1)+0.68u+(4*na-1)*0.38u} l=0.5u
* fold source: na PMOS units (5 uA each)
XMP1  p1 vbp vdd vdd sg13_lv_pmos w={6u*na} ng={na} as={6u*(0.34u+(na-1)*0.19u)} ad={6u*(0.34u+(na-1)*0.19u)} ps={6u*(na+1)+0.68u+(na-1)*0.38u} pd={6u*(na+1)+0.68u+(na-1)*0.38u} l=1u
* fold source, output side
XMP2  p2 vbp vdd vdd sg13_lv_pmos w={6u*na} ng={na} as={6u*(0.34u+(na-1)*0.19u)} ad={6u*(0.34u+(na-1)*0.19u)} ps={6u*(na+1)+0.68u+(na-1)*0.38u} pd={6u*(na+1)+0.68u+(na-1)*0.38u} l=1u
* fold cascode on vcp: short and narrow for fast fold nodes
XMC1  f1 vcp p1 vdd sg13_lv_pmos w={3u*na} ng={na} as={3u*(0.34u+(na-1)*0.19u)} ad={3u*(0.34u+(na-1)*0.19u)} ps={3u*(na+1)+0.68u+(na-1)*0.38u} pd={3u*(na+1)+0.68u+(na-1)*0.38u} l=0.3u
* fold cascode, output side: drives the push gate Op
XMC2  op vcp p2 vdd sg13_lv_pmos w={3u*na} ng={na} as={3u*(0.34u+(na-1)*0.19u)} ad={3u*(0.34u+(na-1)*0.19u)} ps={3u*(na+1)+0.68u+(na-1)*0.38u} pd={3u*(na+1)+0.68u+(na-1)*0.38u} l=0.3u
* fold mirror diode: 2.5 uA per 1u/0.5u finger
XMN1  f1 f1 vss vss sg13_lv_nmos w={1u*na} ng={na} as={1u*(0.34u+(na-1)*0.19u)} ad={1u*(0.34u+(na-1)*0.19u)} ps={1u*(na+1)+0.68u+(na-1)*0.38u} pd={1u*(na+1)+0.68u+(na-1)*0.38u} l=0.5u
* fold mirror output: sinks the output branch from the pull gate On
XMN2  on f1 vss vss sg13_lv_nmos w={1u*na} ng={na} as={1u*(0.34u+(na-1)*0.19u)} ad={1u*(0.34u+(na-1)*0.19u)} ps={1u*(na+1)+0.68u+(na-1)*0.38u} pd={1u*(na+1)+0.68u+(na-1)*0.38u} l=0.5u

* ---- floating class-AB control between Op and On (Monticelli): the output branch's 2.5 uA per unit
* flows from Op to On through MFN and MFP. Translinear loops: VGS(pull) + VGS(MFN) = VGS(DNA) + VGS(DNB)
* and VSG(push) + VSG(MFP) = VSG(DPA) + VSG(DPB), each pair at matched current density, so the push
* and pull idle at 2.5 uA a finger; when one side drives hard the other keeps a floor current.
* floating NMOS: about 1.25 uA a finger at idle, the density of DNB
XMFN  op vgn on vss sg13_lv_nmos w={2u*na} ng={na} as={2u*(0.34u+(na-1)*0.19u)} ad={2u*(0.34u+(na-1)*0.19u)} ps={2u*(na+1)+0.68u+(na-1)*0.38u} pd={2u*(na+1)+0.68u+(na-1)*0.38u} l=1u
* floating PMOS: about 1.25 uA a finger at idle, the density of DPB
XMFP  on vgp op vdd sg13_lv_pmos w={6u*na} ng={na} as={6u*(0.34u+(na-1)*0.19u)} ad={6u*(0.34u+(na-1)*0.19u)} ps={6u*(na+1)+0.68u+(na-1)*0.38u} pd={6u*(na+1)+0.68u+(na-1)*0.38u} l=0.5u
* NMOS stack feed: one PMOS unit, 5 uA
XBN   vgn vbp vdd vdd sg13_lv_pmos w=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u l=1u
* stack top, as MFN: 4 fingers at 5 uA (1.25 uA a finger)
XDNB  vgn vgn dna vss sg13_lv_nmos w=8u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u l=1u
* stack bottom, as the pull: 1 fingers at 5 uA (the pull's idle density)
XDNA  dna dna vss vss sg13_lv_nmos w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u l=1u
* PMOS stack feed: one NMOS unit, 5 uA
XBP   vgp vbn vss vss sg13_lv_nmos w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u l=1u
* stack bottom, as MFP: 4 fingers at 5 uA
XDPB  vgp vgp dpa vdd sg13_lv_pmos w=24u ng=4 as=5.46p ad=5.46p ps=31.82u pd=31.82u l=0.5u
* stack top, as the push: 1 fingers at 5 uA
XDPA  dpa dpa vdd vdd sg13_lv_pmos w=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u l=0.5u

* Miller capacitors Op-X and On-X: gate on XC, well and S/D on the gate node (depletion, nearly flat);
* L = 4.5 um, the smallest that keeps 50 degrees at ss_cold: r_X, and the lag it adds to every
* integrator, grows with Cc/(gm1 gm_out) (the passband peaked by 3.4 dB at ff_hot with L = 6 um).
* Nulling resistor X-XC (rppd): moves the Miller right-half-plane zero (at gm_out/Cc, close to the
* crossover at a low idle current) into the left half plane; width scales with np like gm_out.
XRZ   x xc vss rppd w={0.5u*np} l=20u b=0
* push-side Miller capacitor
XCCP  op xc op op sg13_lv_pmos w={9u*nt} ng={nt} as={9u*(0.34u+(nt-1)*0.19u)} ad={9u*(0.34u+(nt-1)*0.19u)} ps={9u*(nt+1)+0.68u+(nt-1)*0.38u} pd={9u*(nt+1)+0.68u+(nt-1)*0.38u} l=4.5u
* pull-side Miller capacitor
XCCN  on xc on on sg13_lv_pmos w={9u*nt} ng={nt} as={9u*(0.34u+(nt-1)*0.19u)} ad={9u*(0.34u+(nt-1)*0.19u)} ps={9u*(nt+1)+0.68u+(nt-1)*0.38u} pd={9u*(nt+1)+0.68u+(nt-1)*0.38u} l=4.5u
* power-down: short L (high threshold, low leakage) switches; push and pull gates to their off rails
XMO1  on  enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO2  f1  enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO3  vgn enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO4  op  en  vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO5  vgp en  vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---------------- X output stage: class AB, np fingers each ----------------
* push: 5 uA a finger at idle (the stack's density: WI, low noise, converges), up to about 20 uA
XMPX  xp op vdd vdd sg13_lv_pmos w={6u*np} ng={np} as={6u*(0.34u+(np-1)*0.19u)} ad={6u*(0.34u+(np-1)*0.19u)} ps={6u*(np+1)+0.68u+(np-1)*0.38u} pd={6u*(np+1)+0.68u+(np-1)*0.38u} l=0.5u
* push cascode: 2 contract cascodes per push finger (unit density at the push's peak)
XMPXC x vcp xp vdd sg13_lv_pmos w={6u*2*np} ng={2*np} as={6u*(0.34u+(2*np-1)*0.19u)} ad={6u*(0.34u+(2*np-1)*0.19u)} ps={6u*(2*np+1)+0.68u+(2*np-1)*0.38u} pd={6u*(2*np+1)+0.68u+(2*np-1)*0.38u} l=1u
* pull: 5 uA a finger at idle, up to about 20 uA
XMNX  xn on vss vss sg13_lv_nmos w={4u*np} ng={np} as={4u*(0.34u+(np-1)*0.19u)} ad={4u*(0.34u+(np-1)*0.19u)} ps={4u*(np+1)+0.68u+(np-1)*0.38u} pd={4u*(np+1)+0.68u+(np-1)*0.38u} l=1u
* pull cascode: 2 contract cascodes per pull finger (unit density at the pull's peak)
XMNXC x vcn xn vss sg13_lv_nmos w={2u*2*np} ng={2*np} as={2u*(0.34u+(2*np-1)*0.19u)} ad={2u*(0.34u+(2*np-1)*0.19u)} ps={2u*(2*np+1)+0.68u+(2*np-1)*0.38u} pd={2u*(2*np+1)+0.68u+(2*np-1)*0.38u} l=1u

* ---------------- Z output: exact copies of the X stage ----------------
* push copy
XMPZ  zp op vdd vdd sg13_lv_pmos w={6u*np} ng={np} as={6u*(0.34u+(np-1)*0.19u)} ad={6u*(0.34u+(np-1)*0.19u)} ps={6u*(np+1)+0.68u+(np-1)*0.38u} pd={6u*(np+1)+0.68u+(np-1)*0.38u} l=0.5u
* push cascode copy
XMPZC z vcp zp vdd sg13_lv_pmos w={6u*2*np} ng={2*np} as={6u*(0.34u+(2*np-1)*0.19u)} ad={6u*(0.34u+(2*np-1)*0.19u)} ps={6u*(2*np+1)+0.68u+(2*np-1)*0.38u} pd={6u*(2*np+1)+0.68u+(2*np-1)*0.38u} l=1u
* pull copy
XMNZ  zn on vss vss sg13_lv_nmos w={4u*np} ng={np} as={4u*(0.34u+(np-1)*0.19u)} ad={4u*(0.34u+(np-1)*0.19u)} ps={4u*(np+1)+0.68u+(np-1)*0.38u} pd={4u*(np+1)+0.68u+(np-1)*0.38u} l=1u
* pull cascode copy
XMNZC z vcn zn vss sg13_lv_nmos w={2u*2*np} ng={2*np} as={2u*(0.34u+(2*np-1)*0.19u)} ad={2u*(0.34u+(2*np-1)*0.19u)} ps={2u*(2*np+1)+0.68u+(2*np-1)*0.38u} pd={2u*(2*np+1)+0.68u+(2*np-1)*0.38u} l=1u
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
Cw_op op  vss 2f
Cw_on on  vss 2f
Cw_x  x   vss 3f
Cw_z  z   vss 3f
Cw_w  w   vss 3f
.ends cfoa_core

* The CFOA: the core with each buffer's feedback gate on its own output.
.subckt cfoa y x z w en enb vbn vbp vcn vcp vdd vss k=1 kw=1
Xc y x x z w w en enb vbn vbp vcn vcp vdd vss cfoa_core k={k} kw={kw}
.ends cfoa
