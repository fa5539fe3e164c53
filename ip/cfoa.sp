* cfoa: low-voltage current-feedback op-amp (CCII+ with a buffered Z), IHP SG13G2 sg13_lv devices.
*
* i_Z = (vY - VB)/R_X with R_X (rppd, outside) from X to VB. Y-X buffer: an NMOS pair in weak
* inversion (Y 0.37..0.71 V at 1.08 V) folded into PMOS cascodes and an NMOS mirror; its output O
* drives the X pull device, and an identical pull device at Z copies it through matched cascodes.
* X push is a fixed cascoded PMOS source of 15 uA*k, copied at Z by an identical source, so
* Z sources (push - pull) = the current that leaves X: current gain +1. Miller capacitor O-X (a PMOS
* gate capacitor: no floating MIM) sets the X loop's crossover near 100 MHz for any R_X and X load.
* W is a unity-feedback buffer of Z of the same kind, scaled by kw (kw = 1 for 2 pF; use kw = 0.2
* where w is open).
*
* k: X/Z current scale: k = 1 gives a +-15 uA X current range (10 uA peak x 1.5). Every current
* source is a repeat of the bias contract's unit (NMOS 2u/1u, PMOS 6u/1u, 5 uA) in width.
* Off (en low, enb high): bias lines go to their off rails (bias block); enb pulls the internal
* NMOS gates (O, F1 and their W copies) to vss.
*
* Junction areas: single finger, as = ad = W*0.3u, ps = pd = 2*(W+0.3u).

.subckt cfoa_core y x xf z w wf en enb vbn vbp vcn vcp vdd vss k=1 kw=1

* ---------------- Y-X buffer error amplifier (scale k) ----------------
* tail: one NMOS bias unit per k (5 uA*k); VDS >= 0.10 V at Y = 0.37 V, ss_cold
XMT   tl  vbn vss vss sg13_lv_nmos w={2u*k} l=1u as={2u*k*0.3u} ad={2u*k*0.3u} ps={2*(2u*k+0.3u)} pd={2*(2u*k+0.3u)}
* input pair: 20u/0.5u per k, 2.5 uA*k each, weak inversion: VGS 0.27 V at ss_cold
XM1   p1  xf  tl  vss sg13_lv_nmos w={20u*k} l=0.5u as={20u*k*0.3u} ad={20u*k*0.3u} ps={2*(20u*k+0.3u)} pd={2*(20u*k+0.3u)}
XM2   p2  y   tl  vss sg13_lv_nmos w={20u*k} l=0.5u as={20u*k*0.3u} ad={20u*k*0.3u} ps={2*(20u*k+0.3u)} pd={2*(20u*k+0.3u)}
* fold sources: one PMOS unit per k each (5 uA*k), VDS held near 0.15 V by the cascodes
XMP1  p1  vbp vdd vdd sg13_lv_pmos w={6u*k} l=1u as={6u*k*0.3u} ad={6u*k*0.3u} ps={2*(6u*k+0.3u)} pd={2*(6u*k+0.3u)}
XMP2  p2  vbp vdd vdd sg13_lv_pmos w={6u*k} l=1u as={6u*k*0.3u} ad={6u*k*0.3u} ps={2*(6u*k+0.3u)} pd={2*(6u*k+0.3u)}
* fold cascodes: unit size, gate vcp
XMC1  f1  vcp p1  vdd sg13_lv_pmos w={6u*k} l=1u as={6u*k*0.3u} ad={6u*k*0.3u} ps={2*(6u*k+0.3u)} pd={2*(6u*k+0.3u)}
XMC2  o   vcp p2  vdd sg13_lv_pmos w={6u*k} l=1u as={6u*k*0.3u} ad={6u*k*0.3u} ps={2*(6u*k+0.3u)} pd={2*(6u*k+0.3u)}
* fold mirror: 2.5 uA*k at the pull devices' current density (no systematic offset)
XMN1  f1  f1  vss vss sg13_lv_nmos w={1u*k} l=0.5u as={1u*k*0.3u} ad={1u*k*0.3u} ps={2*(1u*k+0.3u)} pd={2*(1u*k+0.3u)}
XMN2  o   f1  vss vss sg13_lv_nmos w={1u*k} l=0.5u as={1u*k*0.3u} ad={1u*k*0.3u} ps={2*(1u*k+0.3u)} pd={2*(1u*k+0.3u)}
* Miller capacitor O-X: PMOS gate on O, well and S/D on X (depletion, about 75 fF*k)
XCC   x   o   x   x   sg13_lv_pmos w={4u*k} l=4u as={4u*k*0.3u} ad={4u*k*0.3u} ps={2*(4u*k+0.3u)} pd={2*(4u*k+0.3u)}
* power-down: short L (high threshold, low leakage) pulls O and F1 to vss while enb is high
XMO1  o   enb vss vss sg13_lv_nmos w=0.3u l=0.13u as={0.3u*0.3u} ad={0.3u*0.3u} ps={2*(0.3u+0.3u)} pd={2*(0.3u+0.3u)}
XMO2  f1  enb vss vss sg13_lv_nmos w=0.3u l=0.13u as={0.3u*0.3u} ad={0.3u*0.3u} ps={2*(0.3u+0.3u)} pd={2*(0.3u+0.3u)}

* ---------------- X output stage (scale k) ----------------
* push: three PMOS units per k (15 uA*k = X current range), cascoded (vcp)
XMPX  xp  vbp vdd vdd sg13_lv_pmos w={18u*k} l=1u as={18u*k*0.3u} ad={18u*k*0.3u} ps={2*(18u*k+0.3u)} pd={2*(18u*k+0.3u)}
XMPXC x   vcp xp  vdd sg13_lv_pmos w={18u*k} l=1u as={18u*k*0.3u} ad={18u*k*0.3u} ps={2*(18u*k+0.3u)} pd={2*(18u*k+0.3u)}
* pull: 0..30 uA*k, driven from O; 6u/0.5u per k keeps O low and the pole at O fast
XMNX  xn  o   vss vss sg13_lv_nmos w={6u*k} l=0.5u as={6u*k*0.3u} ad={6u*k*0.3u} ps={2*(6u*k+0.3u)} pd={2*(6u*k+0.3u)}
* pull cascode: six NMOS units per k (unit density at the 30 uA*k peak)
XMNXC x   vcn xn  vss sg13_lv_nmos w={12u*k} l=1u as={12u*k*0.3u} ad={12u*k*0.3u} ps={2*(12u*k+0.3u)} pd={2*(12u*k+0.3u)}

* ---------------- Z output: exact copies of the X stage ----------------
XMPZ  zp  vbp vdd vdd sg13_lv_pmos w={18u*k} l=1u as={18u*k*0.3u} ad={18u*k*0.3u} ps={2*(18u*k+0.3u)} pd={2*(18u*k+0.3u)}
XMPZC z   vcp zp  vdd sg13_lv_pmos w={18u*k} l=1u as={18u*k*0.3u} ad={18u*k*0.3u} ps={2*(18u*k+0.3u)} pd={2*(18u*k+0.3u)}
XMNZ  zn  o   vss vss sg13_lv_nmos w={6u*k} l=0.5u as={6u*k*0.3u} ad={6u*k*0.3u} ps={2*(6u*k+0.3u)} pd={2*(6u*k+0.3u)}
XMNZC z   vcn zn  vss sg13_lv_nmos w={12u*k} l=1u as={12u*k*0.3u} ad={12u*k*0.3u} ps={2*(12u*k+0.3u)} pd={2*(12u*k+0.3u)}

* ---------------- W: unity-feedback buffer of Z (scale kw) ----------------
XWT   wtl vbn vss vss sg13_lv_nmos w={2u*kw} l=1u as={2u*kw*0.3u} ad={2u*kw*0.3u} ps={2*(2u*kw+0.3u)} pd={2*(2u*kw+0.3u)}
XW1   wp1 wf  wtl vss sg13_lv_nmos w={20u*kw} l=0.5u as={20u*kw*0.3u} ad={20u*kw*0.3u} ps={2*(20u*kw+0.3u)} pd={2*(20u*kw+0.3u)}
XW2   wp2 z   wtl vss sg13_lv_nmos w={20u*kw} l=0.5u as={20u*kw*0.3u} ad={20u*kw*0.3u} ps={2*(20u*kw+0.3u)} pd={2*(20u*kw+0.3u)}
XWP1  wp1 vbp vdd vdd sg13_lv_pmos w={6u*kw} l=1u as={6u*kw*0.3u} ad={6u*kw*0.3u} ps={2*(6u*kw+0.3u)} pd={2*(6u*kw+0.3u)}
XWP2  wp2 vbp vdd vdd sg13_lv_pmos w={6u*kw} l=1u as={6u*kw*0.3u} ad={6u*kw*0.3u} ps={2*(6u*kw+0.3u)} pd={2*(6u*kw+0.3u)}
XWC1  wf1 vcp wp1 vdd sg13_lv_pmos w={6u*kw} l=1u as={6u*kw*0.3u} ad={6u*kw*0.3u} ps={2*(6u*kw+0.3u)} pd={2*(6u*kw+0.3u)}
XWC2  wg  vcp wp2 vdd sg13_lv_pmos w={6u*kw} l=1u as={6u*kw*0.3u} ad={6u*kw*0.3u} ps={2*(6u*kw+0.3u)} pd={2*(6u*kw+0.3u)}
XWN1  wf1 wf1 vss vss sg13_lv_nmos w={1u*kw} l=0.5u as={1u*kw*0.3u} ad={1u*kw*0.3u} ps={2*(1u*kw+0.3u)} pd={2*(1u*kw+0.3u)}
XWN2  wg  wf1 vss vss sg13_lv_nmos w={1u*kw} l=0.5u as={1u*kw*0.3u} ad={1u*kw*0.3u} ps={2*(1u*kw+0.3u)} pd={2*(1u*kw+0.3u)}
* Miller capacitor WG-W (2 pF load: crossover below the output pole gm/2pF)
XWCC  w   wg  w   w   sg13_lv_pmos w={10u*kw} l=10u as={10u*kw*0.3u} ad={10u*kw*0.3u} ps={2*(10u*kw+0.3u)} pd={2*(10u*kw+0.3u)}
* output: push two PMOS units (10 uA*kw, slews 2 pF at 5 V/us), pull 0..20 uA*kw from WG
XWPO  w   vbp vdd vdd sg13_lv_pmos w={12u*kw} l=1u as={12u*kw*0.3u} ad={12u*kw*0.3u} ps={2*(12u*kw+0.3u)} pd={2*(12u*kw+0.3u)}
XWNO  w   wg  vss vss sg13_lv_nmos w={4u*kw} l=0.5u as={4u*kw*0.3u} ad={4u*kw*0.3u} ps={2*(4u*kw+0.3u)} pd={2*(4u*kw+0.3u)}
XWO1  wg  enb vss vss sg13_lv_nmos w=0.3u l=0.13u as={0.3u*0.3u} ad={0.3u*0.3u} ps={2*(0.3u+0.3u)} pd={2*(0.3u+0.3u)}
XWO2  wf1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u as={0.3u*0.3u} ad={0.3u*0.3u} ps={2*(0.3u+0.3u)} pd={2*(0.3u+0.3u)}

* est. wire loads
Cw_o  o   vss 2f
Cw_x  x   vss 3f
Cw_z  z   vss 3f
Cw_wo wg  vss 2f
.ends cfoa_core

* The CFOA: the core with each buffer's feedback input on its own output. cfoa_core exists so
* that benches/cfoa_loop.sp can break the X-Y and W loops at the feedback gates (xf, wf).
.subckt cfoa y x z w en enb vbn vbp vcn vcp vdd vss k=1 kw=1
Xc y x x z w w en enb vbn vbp vcn vcp vdd vss cfoa_core k={k} kw={kw}
.ends cfoa
