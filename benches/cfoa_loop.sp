cfoa_loop: CFOA X-Y loop gain at every distinct X load, and the W loop on 2 pF (Tian double injection)
* Each loop is broken at the buffer's feedback gate (cfoa_core pins xf, wf) by a 0 V source, so the DC
* operating point is kept. Two copies of each case run in the same AC analysis: one with a 1 V series
* injection (Tv = -v(out)/v(fb)), one with a 1 A shunt injection into the output node (Ti = -i_ret/i_fb).
* T = (Tv*Ti - 1)/(Tv + Ti + 2) (Middlebrook's double injection, as Tian et al. use it).
* Crossover: the first fall of |T| through 1; phase margin = 180 + phase(T) there. A loop with no
* crossover fails its meas, which voids the run (no figure is printed for it).
* X loads: the instance's R_X (rppd) to VB and the Z outputs of the real neighbouring CFOAs that join
* at its X node (architecture section 2); each Z drives its filter node (MIM and wire as ideal C here).
* Figures: pm_<case>_deg and the crossover fc_<case>_mhz for each case, pm_w_deg (W on 2 pF),
* pm_wopen_deg (an unused W, kw = 0.5), and the worst of all as phase_margin_deg.

.options method=gear reltol=1e-4

Vsup vdd 0 {vdd}
Vvb  vb  0 {vdd/2}
Ven  en  0 {vdd}
Venb enb 0 0

* ---- bias lines: the project's bias block (ip/bias.sp) fed from an ideal 10 uA bench reference ----
* One per DUT (or loop copy), so that the DUTs do not talk through shared bias lines.
.subckt biasstub vbn vbp vcn vcp vdd
Iref vdd ib 10u
Ven  en  0 {vdd}
Xbias ib en 0 vbn vbp vcn vcp vdd 0 bias
.ends biasstub

* ---- M1I: k = 3.5, R_X = 7.5 k, X also takes Z of F2I (k 1), Z of K1I (k 2.5); Z drives N1I: 11.2 pF, 15 k ----
.subckt lp_m1i vdd vb en enb av=0 ai=0
Xb vbn vbp vcn vcp vdd biasstub
Vi x xf dc 0 ac {av}
Ii 0 x dc 0 ac {ai}
Ry vb y 1k
Xd y x xf z w w en enb vbn vbp vcn vcp vdd 0 cfoa_core k=3.5 kw=0.5
XRx x vb 0 rppd w=0.5u l=14.63u b=0
Cz z 0 11.2p
XRz z vb 0 rppd w=0.5u l=29.26u b=0
Xf2i vb xf2i x wf2i en enb vbn vbp vcn vcp vdd 0 cfoa k=1 kw=0.5
XRf2i xf2i vb 0 rppd w=0.5u l=29.26u b=0
Xk1i vb xk1i x wk1i en enb vbn vbp vcn vcp vdd 0 cfoa k=2.5 kw=0.5
XRk1i xk1i vb 0 rppd w=0.5u l=14.48u b=0
.ends lp_m1i
Xm1iv vdd vb en enb lp_m1i av=1 ai=0
Xm1ii vdd vb en enb lp_m1i av=0 ai=1

* ---- M1Q: k = 3.5 (as M1I), R_X = 7.5 k, X also takes Z of F2Q (k 1); Z drives N1Q: 11.2 pF, 15 k ----
.subckt lp_m1q vdd vb en enb av=0 ai=0
Xb vbn vbp vcn vcp vdd biasstub
Vi x xf dc 0 ac {av}
Ii 0 x dc 0 ac {ai}
Ry vb y 1k
Xd y x xf z w w en enb vbn vbp vcn vcp vdd 0 cfoa_core k=3.5 kw=0.5
XRx x vb 0 rppd w=0.5u l=14.63u b=0
Cz z 0 11.2p
XRz z vb 0 rppd w=0.5u l=29.26u b=0
Xf2q vb xf2q x wf2q en enb vbn vbp vcn vcp vdd 0 cfoa k=1 kw=0.5
XRf2q xf2q vb 0 rppd w=0.5u l=29.26u b=0
.ends lp_m1q
Xm1qv vdd vb en enb lp_m1q av=1 ai=0
Xm1qi vdd vb en enb lp_m1q av=0 ai=1

* ---- M2I: k = 4.5, R_X = 15 k, X also takes Z of F3I (k 1), Z of K2I (k 3.5); Z drives N2I: 22.3 pF ----
.subckt lp_m2i vdd vb en enb av=0 ai=0
Xb vbn vbp vcn vcp vdd biasstub
Vi x xf dc 0 ac {av}
Ii 0 x dc 0 ac {ai}
Vy y vb 0
Xd y x xf z w w en enb vbn vbp vcn vcp vdd 0 cfoa_core k=4.5 kw=0.5
XRx x vb 0 rppd w=0.5u l=29.26u b=0
Cz z 0 22.3p
Xf3i vb xf3i x wf3i en enb vbn vbp vcn vcp vdd 0 cfoa k=1 kw=0.5
XRf3i xf3i vb 0 rppd w=0.5u l=29.26u b=0
Xk2i vb xk2i x wk2i en enb vbn vbp vcn vcp vdd 0 cfoa k=3.5 kw=0.5
XRk2i xk2i vb 0 rppd w=0.5u l=7.24u b=0
.ends lp_m2i
Xm2iv vdd vb en enb lp_m2i av=1 ai=0
Xm2ii vdd vb en enb lp_m2i av=0 ai=1

* ---- M2Q: k = 4.5 (as M2I), R_X = 15 k, X also takes Z of F3Q (k 1); Z drives N2Q: 22.3 pF ----
.subckt lp_m2q vdd vb en enb av=0 ai=0
Xb vbn vbp vcn vcp vdd biasstub
Vi x xf dc 0 ac {av}
Ii 0 x dc 0 ac {ai}
Vy y vb 0
Xd y x xf z w w en enb vbn vbp vcn vcp vdd 0 cfoa_core k=4.5 kw=0.5
XRx x vb 0 rppd w=0.5u l=29.26u b=0
Cz z 0 22.3p
Xf3q vb xf3q x wf3q en enb vbn vbp vcn vcp vdd 0 cfoa k=1 kw=0.5
XRf3q xf3q vb 0 rppd w=0.5u l=29.26u b=0
.ends lp_m2q
Xm2qv vdd vb en enb lp_m2q av=1 ai=0
Xm2qi vdd vb en enb lp_m2q av=0 ai=1

* ---- M3I: k = 2, R_X = 15 k, X also takes Z of K3I (k 1.5); Z drives N3I: 11.2 pF, 15 k ----
.subckt lp_m3i vdd vb en enb av=0 ai=0
Xb vbn vbp vcn vcp vdd biasstub
Vi x xf dc 0 ac {av}
Ii 0 x dc 0 ac {ai}
Vy y vb 0
Xd y x xf z w w en enb vbn vbp vcn vcp vdd 0 cfoa_core k=2 kw=1
Cwl w 0 2p
XRx x vb 0 rppd w=0.5u l=29.26u b=0
Cz z 0 11.2p
XRz z vb 0 rppd w=0.5u l=29.26u b=0
Xk3i vb xk3i x wk3i en enb vbn vbp vcn vcp vdd 0 cfoa k=1.5 kw=0.5
XRk3i xk3i vb 0 rppd w=0.5u l=14.48u b=0
.ends lp_m3i
Xm3iv vdd vb en enb lp_m3i av=1 ai=0
Xm3ii vdd vb en enb lp_m3i av=0 ai=1

* ---- M3Q: k = 2 (as M3I), R_X = 15 k, X also takes nothing; Z drives N3Q: 11.2 pF, 15 k ----
.subckt lp_m3q vdd vb en enb av=0 ai=0
Xb vbn vbp vcn vcp vdd biasstub
Vi x xf dc 0 ac {av}
Ii 0 x dc 0 ac {ai}
Vy y vb 0
Xd y x xf z w w en enb vbn vbp vcn vcp vdd 0 cfoa_core k=2 kw=1
Cwl w 0 2p
XRx x vb 0 rppd w=0.5u l=29.26u b=0
Cz z 0 11.2p
XRz z vb 0 rppd w=0.5u l=29.26u b=0
.ends lp_m3q
Xm3qv vdd vb en enb lp_m3q av=1 ai=0
Xm3qi vdd vb en enb lp_m3q av=0 ai=1

* ---- F2: k = 1, R_X = 15 k, X also takes nothing; Z drives X of M1 ----
.subckt lp_f2 vdd vb en enb av=0 ai=0
Xb vbn vbp vcn vcp vdd biasstub
Vi x xf dc 0 ac {av}
Ii 0 x dc 0 ac {ai}
Vy y vb 0
Xd y x xf z w w en enb vbn vbp vcn vcp vdd 0 cfoa_core k=1 kw=0.5
XRx x vb 0 rppd w=0.5u l=29.26u b=0
Vz z vb 0
.ends lp_f2
Xf2v vdd vb en enb lp_f2 av=1 ai=0
Xf2i vdd vb en enb lp_f2 av=0 ai=1

* ---- F3: k = 1, R_X = 15 k, X also takes nothing; Z drives X of M2 ----
.subckt lp_f3 vdd vb en enb av=0 ai=0
Xb vbn vbp vcn vcp vdd biasstub
Vi x xf dc 0 ac {av}
Ii 0 x dc 0 ac {ai}
Vy y vb 0
Xd y x xf z w w en enb vbn vbp vcn vcp vdd 0 cfoa_core k=1 kw=0.5
XRx x vb 0 rppd w=0.5u l=29.26u b=0
Vz z vb 0
.ends lp_f3
Xf3v vdd vb en enb lp_f3 av=1 ai=0
Xf3i vdd vb en enb lp_f3 av=0 ai=1

* ---- K1: k = 2.5, R_X = 7.42 k, X also takes nothing; Z drives X of M1I / N1Q ----
.subckt lp_k1 vdd vb en enb av=0 ai=0
Xb vbn vbp vcn vcp vdd biasstub
Vi x xf dc 0 ac {av}
Ii 0 x dc 0 ac {ai}
Vy y vb 0
Xd y x xf z w w en enb vbn vbp vcn vcp vdd 0 cfoa_core k=2.5 kw=0.5
XRx x vb 0 rppd w=0.5u l=14.48u b=0
Vz z vb 0
.ends lp_k1
Xk1v vdd vb en enb lp_k1 av=1 ai=0
Xk1i vdd vb en enb lp_k1 av=0 ai=1

* ---- K2: k = 3.5, R_X = 3.71 k, X also takes nothing; Z drives X of M2I / N2Q ----
.subckt lp_k2 vdd vb en enb av=0 ai=0
Xb vbn vbp vcn vcp vdd biasstub
Vi x xf dc 0 ac {av}
Ii 0 x dc 0 ac {ai}
Vy y vb 0
Xd y x xf z w w en enb vbn vbp vcn vcp vdd 0 cfoa_core k=3.5 kw=0.5
XRx x vb 0 rppd w=0.5u l=7.24u b=0
Vz z vb 0
.ends lp_k2
Xk2v vdd vb en enb lp_k2 av=1 ai=0
Xk2i vdd vb en enb lp_k2 av=0 ai=1

* ---- K3: k = 1.5, R_X = 7.42 k, X also takes nothing; Z drives X of M3I / N3Q ----
.subckt lp_k3 vdd vb en enb av=0 ai=0
Xb vbn vbp vcn vcp vdd biasstub
Vi x xf dc 0 ac {av}
Ii 0 x dc 0 ac {ai}
Vy y vb 0
Xd y x xf z w w en enb vbn vbp vcn vcp vdd 0 cfoa_core k=1.5 kw=0.5
XRx x vb 0 rppd w=0.5u l=14.48u b=0
Vz z vb 0
.ends lp_k3
Xk3v vdd vb en enb lp_k3 av=1 ai=0
Xk3i vdd vb en enb lp_k3 av=0 ai=1

* ---- W: the W buffer of an M3-type CFOA (k = 1, kw = 1) on 2 pF; Z on N3: 11.2 pF, 15 k ----
.subckt lp_w vdd vb en enb av=0 ai=0
Xb vbn vbp vcn vcp vdd biasstub
Vi x xf dc 0 ac {av}
Ii 0 x dc 0 ac {ai}
Vy y vb 0
Xd y xx xx z x xf en enb vbn vbp vcn vcp vdd 0 cfoa_core k=1 kw=1
Cwl x 0 2p
XRx xx vb 0 rppd w=0.5u l=29.26u b=0
Cz z 0 11.2p
XRz z vb 0 rppd w=0.5u l=29.26u b=0
.ends lp_w
Xwv vdd vb en enb lp_w av=1 ai=0
Xwi vdd vb en enb lp_w av=0 ai=1

* ---- W open (kw = 0.5, as on the fourteen CFOAs whose W is unused): only its own MIM loads it ----
.subckt lp_wopen vdd vb en enb av=0 ai=0
Xb vbn vbp vcn vcp vdd biasstub
Vi x xf dc 0 ac {av}
Ii 0 x dc 0 ac {ai}
Vy y vb 0
Xd y xx xx z x xf en enb vbn vbp vcn vcp vdd 0 cfoa_core k=1 kw=0.5
XRx xx vb 0 rppd w=0.5u l=29.26u b=0
Vz z vb 0
.ends lp_wopen
Xwopenv vdd vb en enb lp_wopen av=1 ai=0
Xwopeni vdd vb en enb lp_wopen av=0 ai=1

.control
ac dec 50 10k 3g
let tv_m1i = -v(xm1iv.x)/v(xm1iv.xf)
let ti_m1i = 1/i(v.xm1ii.vi) - 1
let t_m1i = (tv_m1i*ti_m1i - 1)/(tv_m1i + ti_m1i + 2)
let tm_m1i = mag(t_m1i)
let tp_m1i = 180/pi*cph(t_m1i)
meas ac fc_m1i when tm_m1i=1 fall=1
meas ac ph_m1i find tp_m1i at=fc_m1i
let pm_m1i_deg = 180 + ph_m1i
let fc_m1i_mhz = fc_m1i/1e6
echo "pm_m1i_deg = $&pm_m1i_deg"
echo "fc_m1i_mhz = $&fc_m1i_mhz"
let tv_m1q = -v(xm1qv.x)/v(xm1qv.xf)
let ti_m1q = 1/i(v.xm1qi.vi) - 1
let t_m1q = (tv_m1q*ti_m1q - 1)/(tv_m1q + ti_m1q + 2)
let tm_m1q = mag(t_m1q)
let tp_m1q = 180/pi*cph(t_m1q)
meas ac fc_m1q when tm_m1q=1 fall=1
meas ac ph_m1q find tp_m1q at=fc_m1q
let pm_m1q_deg = 180 + ph_m1q
let fc_m1q_mhz = fc_m1q/1e6
echo "pm_m1q_deg = $&pm_m1q_deg"
echo "fc_m1q_mhz = $&fc_m1q_mhz"
let tv_m2i = -v(xm2iv.x)/v(xm2iv.xf)
let ti_m2i = 1/i(v.xm2ii.vi) - 1
let t_m2i = (tv_m2i*ti_m2i - 1)/(tv_m2i + ti_m2i + 2)
let tm_m2i = mag(t_m2i)
let tp_m2i = 180/pi*cph(t_m2i)
meas ac fc_m2i when tm_m2i=1 fall=1
meas ac ph_m2i find tp_m2i at=fc_m2i
let pm_m2i_deg = 180 + ph_m2i
let fc_m2i_mhz = fc_m2i/1e6
echo "pm_m2i_deg = $&pm_m2i_deg"
echo "fc_m2i_mhz = $&fc_m2i_mhz"
let tv_m2q = -v(xm2qv.x)/v(xm2qv.xf)
let ti_m2q = 1/i(v.xm2qi.vi) - 1
let t_m2q = (tv_m2q*ti_m2q - 1)/(tv_m2q + ti_m2q + 2)
let tm_m2q = mag(t_m2q)
let tp_m2q = 180/pi*cph(t_m2q)
meas ac fc_m2q when tm_m2q=1 fall=1
meas ac ph_m2q find tp_m2q at=fc_m2q
let pm_m2q_deg = 180 + ph_m2q
let fc_m2q_mhz = fc_m2q/1e6
echo "pm_m2q_deg = $&pm_m2q_deg"
echo "fc_m2q_mhz = $&fc_m2q_mhz"
let tv_m3i = -v(xm3iv.x)/v(xm3iv.xf)
let ti_m3i = 1/i(v.xm3ii.vi) - 1
let t_m3i = (tv_m3i*ti_m3i - 1)/(tv_m3i + ti_m3i + 2)
let tm_m3i = mag(t_m3i)
let tp_m3i = 180/pi*cph(t_m3i)
meas ac fc_m3i when tm_m3i=1 fall=1
meas ac ph_m3i find tp_m3i at=fc_m3i
let pm_m3i_deg = 180 + ph_m3i
let fc_m3i_mhz = fc_m3i/1e6
echo "pm_m3i_deg = $&pm_m3i_deg"
echo "fc_m3i_mhz = $&fc_m3i_mhz"
let tv_m3q = -v(xm3qv.x)/v(xm3qv.xf)
let ti_m3q = 1/i(v.xm3qi.vi) - 1
let t_m3q = (tv_m3q*ti_m3q - 1)/(tv_m3q + ti_m3q + 2)
let tm_m3q = mag(t_m3q)
let tp_m3q = 180/pi*cph(t_m3q)
meas ac fc_m3q when tm_m3q=1 fall=1
meas ac ph_m3q find tp_m3q at=fc_m3q
let pm_m3q_deg = 180 + ph_m3q
let fc_m3q_mhz = fc_m3q/1e6
echo "pm_m3q_deg = $&pm_m3q_deg"
echo "fc_m3q_mhz = $&fc_m3q_mhz"
let tv_f2 = -v(xf2v.x)/v(xf2v.xf)
let ti_f2 = 1/i(v.xf2i.vi) - 1
let t_f2 = (tv_f2*ti_f2 - 1)/(tv_f2 + ti_f2 + 2)
let tm_f2 = mag(t_f2)
let tp_f2 = 180/pi*cph(t_f2)
meas ac fc_f2 when tm_f2=1 fall=1
meas ac ph_f2 find tp_f2 at=fc_f2
let pm_f2_deg = 180 + ph_f2
let fc_f2_mhz = fc_f2/1e6
echo "pm_f2_deg = $&pm_f2_deg"
echo "fc_f2_mhz = $&fc_f2_mhz"
let tv_f3 = -v(xf3v.x)/v(xf3v.xf)
let ti_f3 = 1/i(v.xf3i.vi) - 1
let t_f3 = (tv_f3*ti_f3 - 1)/(tv_f3 + ti_f3 + 2)
let tm_f3 = mag(t_f3)
let tp_f3 = 180/pi*cph(t_f3)
meas ac fc_f3 when tm_f3=1 fall=1
meas ac ph_f3 find tp_f3 at=fc_f3
let pm_f3_deg = 180 + ph_f3
let fc_f3_mhz = fc_f3/1e6
echo "pm_f3_deg = $&pm_f3_deg"
echo "fc_f3_mhz = $&fc_f3_mhz"
let tv_k1 = -v(xk1v.x)/v(xk1v.xf)
let ti_k1 = 1/i(v.xk1i.vi) - 1
let t_k1 = (tv_k1*ti_k1 - 1)/(tv_k1 + ti_k1 + 2)
let tm_k1 = mag(t_k1)
let tp_k1 = 180/pi*cph(t_k1)
meas ac fc_k1 when tm_k1=1 fall=1
meas ac ph_k1 find tp_k1 at=fc_k1
let pm_k1_deg = 180 + ph_k1
let fc_k1_mhz = fc_k1/1e6
echo "pm_k1_deg = $&pm_k1_deg"
echo "fc_k1_mhz = $&fc_k1_mhz"
let tv_k2 = -v(xk2v.x)/v(xk2v.xf)
let ti_k2 = 1/i(v.xk2i.vi) - 1
let t_k2 = (tv_k2*ti_k2 - 1)/(tv_k2 + ti_k2 + 2)
let tm_k2 = mag(t_k2)
let tp_k2 = 180/pi*cph(t_k2)
meas ac fc_k2 when tm_k2=1 fall=1
meas ac ph_k2 find tp_k2 at=fc_k2
let pm_k2_deg = 180 + ph_k2
let fc_k2_mhz = fc_k2/1e6
echo "pm_k2_deg = $&pm_k2_deg"
echo "fc_k2_mhz = $&fc_k2_mhz"
let tv_k3 = -v(xk3v.x)/v(xk3v.xf)
let ti_k3 = 1/i(v.xk3i.vi) - 1
let t_k3 = (tv_k3*ti_k3 - 1)/(tv_k3 + ti_k3 + 2)
let tm_k3 = mag(t_k3)
let tp_k3 = 180/pi*cph(t_k3)
meas ac fc_k3 when tm_k3=1 fall=1
meas ac ph_k3 find tp_k3 at=fc_k3
let pm_k3_deg = 180 + ph_k3
let fc_k3_mhz = fc_k3/1e6
echo "pm_k3_deg = $&pm_k3_deg"
echo "fc_k3_mhz = $&fc_k3_mhz"
let tv_w = -v(xwv.x)/v(xwv.xf)
let ti_w = 1/i(v.xwi.vi) - 1
let t_w = (tv_w*ti_w - 1)/(tv_w + ti_w + 2)
let tm_w = mag(t_w)
let tp_w = 180/pi*cph(t_w)
meas ac fc_w when tm_w=1 fall=1
meas ac ph_w find tp_w at=fc_w
let pm_w_deg = 180 + ph_w
let fc_w_mhz = fc_w/1e6
echo "pm_w_deg = $&pm_w_deg"
echo "fc_w_mhz = $&fc_w_mhz"
let tv_wopen = -v(xwopenv.x)/v(xwopenv.xf)
let ti_wopen = 1/i(v.xwopeni.vi) - 1
let t_wopen = (tv_wopen*ti_wopen - 1)/(tv_wopen + ti_wopen + 2)
let tm_wopen = mag(t_wopen)
let tp_wopen = 180/pi*cph(t_wopen)
meas ac fc_wopen when tm_wopen=1 fall=1
meas ac ph_wopen find tp_wopen at=fc_wopen
let pm_wopen_deg = 180 + ph_wopen
let fc_wopen_mhz = fc_wopen/1e6
echo "pm_wopen_deg = $&pm_wopen_deg"
echo "fc_wopen_mhz = $&fc_wopen_mhz"
compose allpm values pm_m1i_deg pm_m1q_deg pm_m2i_deg pm_m2q_deg pm_m3i_deg pm_m3q_deg pm_f2_deg pm_f3_deg pm_k1_deg pm_k2_deg pm_k3_deg pm_w_deg pm_wopen_deg
let phase_margin_deg = vecmin(allpm)
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
