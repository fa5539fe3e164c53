* ==================================================================================================
* cfoa_loop.sp: CCII X-Y loops at every X load, and W
* ==================================================================================================
* break     0 V source at the feedback gate (ccii_core xf, cfoa_w wf); voltage and current copies
*           (Middlebrook's double injection, as Tian et al.): T = (Tv Ti - 1) / (Tv + Ti + 2)
* check     XCHK, a loop of known return ratio: the run stops if T differs by 0.01 dB or 0.1 degree
* points    Y at VB and at +-the peak swing of the node it reads (100 mV in): q, hi, lo
*           input 100.0 mV, N1 158.4, N2 115.5, N3 100.0 mV (model/sizing.py node_voltages)
* cases     m1 (k 3.5 with F2's Z on X), m2 (k 4.5 with F3's Z), m3 (cfoa's ccii k 2), f2, f3 (k 1
*           into a main's X), k1, k2, k3 (doccii Z- into N_k), w (W on 2 pF)
* nodes     N1, N3 10.5 pF with Ro, N2 21 pF; a 1 kH inductor holds each Z node's DC at VB
* X loads   section 1 (drawn): the wire capacitance on its X nets in the netlist extracted from
*           layout/cint1.py, all of it taken to ground; sections 2 and 3 and the feedback CCIIs (not
*           drawn): 60 fF, an estimate of the same size
* figures   pm_<case>_<point>_deg, fc_<case>_<point>_mhz; phase_margin_deg the worst (row cfoa_phase_margin)
* A loop with no crossover, or positive feedback at 10 kHz, stops the run.
.include $ROOT/benches/bench.inc
* ip/cfoa.sp and ip/doccii.sp for cfoa_w and doccii_zn: the copies use those parts of the cells, and signoff
* brings a listed cell's file only for an instance of the cell itself (it drops the files' cfoa and doccii)
.include $ROOT/ip/cfoa.sp
.include $ROOT/ip/doccii.sp
.csparam opguard = 0
.csparam oppoint = 1
Venl enl 0 {vdd}
Vprel prel 0 0
Vvb vb 0 {vdd/2}

.param s_in = 0.1000 s_n1 = 0.1584 s_n2 = 0.1155 s_n3 = 0.1000
* X wire loads. Extracted cint1 (the cells.spice of `signoff sim ... ac --corner tt`; every Cw on
* the net summed): xI 60.8 fF, xQ 53.9; xkI 62.7, xkQ 57.4. The larger of I and Q is taken.
.param cx_m1 = 70.8f              ; X of M1: 60.8 fF extracted (xI) + 10 fF F2-to-section-1 wire (filter.sp Cw_x1I)
.param cx_k1 = 62.7f              ; X of K1: 62.7 fF extracted (xkI)
.param cx_est = 60f               ; X of an undrawn CCII (M2, M3, K2, K3, F2, F3): estimate, the size of section 1's
.param a1 = 2 bn1 = 4 bp1 = 2                                    ; section 1's copy and Z- mirror scales, as ip/cint1.sp
.param ainj = 1m
* (the .control lines write ainj as 1e-3)

* ---- each copy's bias: a kit PMOS mirror of the bench reference (gate pdr, as XPRS) into a bias block ----
.subckt lpbias pdr vbn vbp vcn vcp en enb vdd
XPM  ib pdr vdd vdd sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 10 uA, as XPRS
XB   ib en enb vbn vbp vcn vcp vdd 0 bias
.ends lpbias

* ---- m1: M1, k = 3.5, R_X 7.5 kOhm; F2's Z on X; Z into N1; Y from the input's 1 kOhm ----
.subckt lp_m1 pdr vb en enb vdd dy=0 av=0 ai=0
Xb   pdr vbn vbp vcn vcp en enb vdd lpbias
Vi   x xf dc 0 ac {av}
Ii   0 x dc 0 ac {ai}
Vy   ys vb dc {dy}
Ry   ys y 1k                                                    ; the bench's input source
Xd   y x xf z op on en enb vbn vbp vcn vcp vdd 0 ccii_core k=3.5 a={a1}
XRx  x vb 0 rppd w=2u l=56.80u b=0                              ; R_X of section 1 (ip/cint1.sp)
Cwx  x 0 {cx_m1}                                                ; X of M1, extracted
XF   vb xf2 x opf onf en enb vbn vbp vcn vcp vdd 0 ccii k=1     ; F2, Y at VB
XRf  xf2 vb 0 rppd w=2u l=116.13u b=0                           ; its Ro
Cwf  xf2 0 {cx_est}                                             ; X of F2, estimate
Cn   z 0 10.5p                                                  ; N1
XRo  z vb 0 rppd w=2u l=95.00u b=0                              ; section 1's loss (ip/cint1.sp)
Lh   z vb 1k                                                    ; DC hold at VB
.ends lp_m1

* ---- m2: M2, k = 4.5, R_X 15 kOhm; F3's Z on X; Z into N2 ----
.subckt lp_m2 pdr vb en enb vdd dy=0 av=0 ai=0
Xb   pdr vbn vbp vcn vcp en enb vdd lpbias
Vi   x xf dc 0 ac {av}
Ii   0 x dc 0 ac {ai}
Vy   y vb dc {dy}
Xd   y x xf z op on en enb vbn vbp vcn vcp vdd 0 ccii_core k=4.5
XRx  x vb 0 rppd w=2u l=116.13u b=0                             ; R_X = Ro
Cwx  x 0 {cx_est}                                               ; X of M2, estimate
XF   vb xf3 x opf onf en enb vbn vbp vcn vcp vdd 0 ccii k=1     ; F3, Y at VB
XRf  xf3 vb 0 rppd w=2u l=116.13u b=0
Cwf  xf3 0 {cx_est}                                             ; X of F3, estimate
Cn   z 0 21p                                                    ; N2 (lossless)
Lh   z vb 1k
.ends lp_m2

* ---- m3: the ccii of the output cfoa, k = 2, R_X 15 kOhm; Z into N3, which W reads; W on 2 pF ----
.subckt lp_m3 pdr vb en enb vdd dy=0 av=0 ai=0
Xb   pdr vbn vbp vcn vcp en enb vdd lpbias
Vi   x xf dc 0 ac {av}
Ii   0 x dc 0 ac {ai}
Vy   y vb dc {dy}
Xd   y x xf z op on en enb vbn vbp vcn vcp vdd 0 ccii_core k=2
XW   z w w en enb vbn vbp vcn vcp vdd 0 cfoa_w                  ; W, its loop closed
XRx  x vb 0 rppd w=2u l=116.13u b=0
Cwx  x 0 {cx_est}                                               ; X of M3, estimate
Cn   z 0 10.5p                                                  ; N3
XRo  z vb 0 rppd w=2u l=116.13u b=0
Lh   z vb 1k
Cl   w 0 2.03p                                                  ; next stage 2 pF + pin wire
.ends lp_m3

* ---- f2, f3: F, k = 1, R_X 15 kOhm; Z into the X of a main (its Y at VB, its Z into VB) ----
.subckt lp_f2 pdr vb en enb vdd dy=0 av=0 ai=0
Xb   pdr vbn vbp vcn vcp en enb vdd lpbias
Vi   x xf dc 0 ac {av}
Ii   0 x dc 0 ac {ai}
Vy   y vb dc {dy}
Xd   y x xf z op on en enb vbn vbp vcn vcp vdd 0 ccii_core k=1
XRx  x vb 0 rppd w=2u l=116.13u b=0
Cwx  x 0 {cx_est}                                               ; X of F2, estimate
XM   vb z vb opm onm en enb vbn vbp vcn vcp vdd 0 ccii k=3.5 a={a1} ; M1
XRm  z vb 0 rppd w=2u l=56.80u b=0                              ; M1's R_X
Cwm  z 0 {cx_m1}                                                ; X of M1, extracted
.ends lp_f2

.subckt lp_f3 pdr vb en enb vdd dy=0 av=0 ai=0
Xb   pdr vbn vbp vcn vcp en enb vdd lpbias
Vi   x xf dc 0 ac {av}
Ii   0 x dc 0 ac {ai}
Vy   y vb dc {dy}
Xd   y x xf z op on en enb vbn vbp vcn vcp vdd 0 ccii_core k=1
XRx  x vb 0 rppd w=2u l=116.13u b=0
Cwx  x 0 {cx_est}                                               ; X of F3, estimate
XM   vb z vb opm onm en enb vbn vbp vcn vcp vdd 0 ccii k=4.5    ; M2
XRm  z vb 0 rppd w=2u l=116.13u b=0
Cwm  z 0 {cx_est}                                               ; X of M2, estimate
.ends lp_f3

* ---- k1, k3: the coupler doccii, R_IF,k; Z- into N_k (with its loss Ro), Z+ into VB ----
.subckt lp_kl pdr vb en enb vdd dy=0 av=0 ai=0 k=1 cx=60f a=1 bn=1 bp=1 lo=116.13u ri=60.20u
Xb   pdr vbn vbp vcn vcp en enb vdd lpbias
Vi   x xf dc 0 ac {av}
Ii   0 x dc 0 ac {ai}
Vy   y vb dc {dy}
Xd   y x xf vb op on en enb vbn vbp vcn vcp vdd 0 ccii_core k={k} a={a} ; Z+ into VB
XZN  op on z vcn vcp vdd 0 doccii_zn k={k} a={a} bn={bn} bp={bp}   ; Z- into N_k
XRx  x vb 0 rppd w=2u l={ri} b=0                                  ; R_IF3, or section 1's R_IF1
Cwx  x 0 {cx}                                                   ; X: cx_k1 (K1) or cx_est (K3)
Cn   z 0 10.5p                                                     ; N1 or N3
XRo  z vb 0 rppd w=2u l={lo} b=0                                   ; loss: Ro (N3) or section 1's (N1)
Lh   z vb 1k
.ends lp_kl

* ---- k2: the coupler doccii k = 3.5, R_IF2; Z- into N2, Z+ into VB ----
.subckt lp_k2 pdr vb en enb vdd dy=0 av=0 ai=0
Xb   pdr vbn vbp vcn vcp en enb vdd lpbias
Vi   x xf dc 0 ac {av}
Ii   0 x dc 0 ac {ai}
Vy   y vb dc {dy}
Xd   y x xf vb op on en enb vbn vbp vcn vcp vdd 0 ccii_core k=3.5   ; Z+ into VB
XZN  op on z vcn vcp vdd 0 doccii_zn k=3.5                         ; Z- into N2
XRx  x vb 0 rppd w=2u l=29.97u b=0                                 ; R_IF2
Cwx  x 0 {cx_est}                                               ; X of K2, estimate
Cn   z 0 21p                                                       ; N2
Lh   z vb 1k
.ends lp_k2

* ---- w: W of the cfoa k = 2 on 2 pF. Here y is W's input (the ccii's Z, node N3), held at VB + dy;
*      x is W's output and xf its feedback gate, so that every copy is probed alike ----
.subckt lp_w pdr vb en enb vdd dy=0 av=0 ai=0
Xb   pdr vbn vbp vcn vcp en enb vdd lpbias
Vi   x xf dc 0 ac {av}
Ii   0 x dc 0 ac {ai}
Xd   vb xc y op on en enb vbn vbp vcn vcp vdd 0 ccii k=2           ; the ccii of the cfoa, Y at VB
XRx  xc vb 0 rppd w=2u l=116.13u b=0
Cwx  xc 0 {cx_est}                                              ; X of M3, estimate
XW   y x xf en enb vbn vbp vcn vcp vdd 0 cfoa_w
Cn   y 0 10.5p                                                     ; N3
XRo  y vb 0 rppd w=2u l=116.13u b=0
Vh   yh vb dc {dy}
Lh   y yh 1k                                                       ; W's input at VB + dy
Cl   x 0 2.03p                                                     ; next stage 2 pF + pin wire
.ends lp_w

* ---- the known return ratio: two transconductance stages, T = gm1 Z1 gm2 (Zo || Zin) ----
.subckt lp_chk av=0 ai=0
Vi   x xf dc 0 ac {av}
Ii   0 x dc 0 ac {ai}
Rin  xf 0 20k
Cin  xf 0 1p
G1   m 0 xf 0 1m                                                   ; v(m) = -gm1 Z1 v(xf)
R1   m 0 100k
C1   m 0 100p
G2   0 x m 0 1m                                                    ; into x: v(x) = gm2 (Zo || load) v(m)
Ro   x 0 10k
Co   x 0 0.5p
.ends lp_chk

* ---- the copies: case, bias point, injection (v: voltage, i: current) ----
Xm1_q_v pdr vb en enb vdd lp_m1 dy=0 av=1 ai=0
Xm1_q_i pdr vb en enb vdd lp_m1 dy=0 av=0 ai={ainj}
Xm1_hi_v pdr vb en enb vdd lp_m1 dy={s_in} av=1 ai=0
Xm1_hi_i pdr vb en enb vdd lp_m1 dy={s_in} av=0 ai={ainj}
Xm1_lo_v pdr vb en enb vdd lp_m1 dy={-s_in} av=1 ai=0
Xm1_lo_i pdr vb en enb vdd lp_m1 dy={-s_in} av=0 ai={ainj}

Xm2_q_v pdr vb en enb vdd lp_m2 dy=0 av=1 ai=0
Xm2_q_i pdr vb en enb vdd lp_m2 dy=0 av=0 ai={ainj}
Xm2_hi_v pdr vb en enb vdd lp_m2 dy={s_n1} av=1 ai=0
Xm2_hi_i pdr vb en enb vdd lp_m2 dy={s_n1} av=0 ai={ainj}
Xm2_lo_v pdr vb en enb vdd lp_m2 dy={-s_n1} av=1 ai=0
Xm2_lo_i pdr vb en enb vdd lp_m2 dy={-s_n1} av=0 ai={ainj}

Xm3_q_v pdr vb en enb vdd lp_m3 dy=0 av=1 ai=0
Xm3_q_i pdr vb en enb vdd lp_m3 dy=0 av=0 ai={ainj}
Xm3_hi_v pdr vb en enb vdd lp_m3 dy={s_n2} av=1 ai=0
Xm3_hi_i pdr vb en enb vdd lp_m3 dy={s_n2} av=0 ai={ainj}
Xm3_lo_v pdr vb en enb vdd lp_m3 dy={-s_n2} av=1 ai=0
Xm3_lo_i pdr vb en enb vdd lp_m3 dy={-s_n2} av=0 ai={ainj}

Xf2_q_v pdr vb en enb vdd lp_f2 dy=0 av=1 ai=0
Xf2_q_i pdr vb en enb vdd lp_f2 dy=0 av=0 ai={ainj}
Xf2_hi_v pdr vb en enb vdd lp_f2 dy={s_n2} av=1 ai=0
Xf2_hi_i pdr vb en enb vdd lp_f2 dy={s_n2} av=0 ai={ainj}
Xf2_lo_v pdr vb en enb vdd lp_f2 dy={-s_n2} av=1 ai=0
Xf2_lo_i pdr vb en enb vdd lp_f2 dy={-s_n2} av=0 ai={ainj}

Xf3_q_v pdr vb en enb vdd lp_f3 dy=0 av=1 ai=0
Xf3_q_i pdr vb en enb vdd lp_f3 dy=0 av=0 ai={ainj}
Xf3_hi_v pdr vb en enb vdd lp_f3 dy={s_n3} av=1 ai=0
Xf3_hi_i pdr vb en enb vdd lp_f3 dy={s_n3} av=0 ai={ainj}
Xf3_lo_v pdr vb en enb vdd lp_f3 dy={-s_n3} av=1 ai=0
Xf3_lo_i pdr vb en enb vdd lp_f3 dy={-s_n3} av=0 ai={ainj}

Xk1_q_v pdr vb en enb vdd lp_kl dy=0 av=1 ai=0 k=2.5 cx={cx_k1} a={a1} bn={bn1} bp={bp1} lo=95.00u ri=62.00u
Xk1_q_i pdr vb en enb vdd lp_kl dy=0 av=0 ai={ainj} k=2.5 cx={cx_k1} a={a1} bn={bn1} bp={bp1} lo=95.00u ri=62.00u
Xk1_hi_v pdr vb en enb vdd lp_kl dy={s_n1} av=1 ai=0 k=2.5 cx={cx_k1} a={a1} bn={bn1} bp={bp1} lo=95.00u ri=62.00u
Xk1_hi_i pdr vb en enb vdd lp_kl dy={s_n1} av=0 ai={ainj} k=2.5 cx={cx_k1} a={a1} bn={bn1} bp={bp1} lo=95.00u ri=62.00u
Xk1_lo_v pdr vb en enb vdd lp_kl dy={-s_n1} av=1 ai=0 k=2.5 cx={cx_k1} a={a1} bn={bn1} bp={bp1} lo=95.00u ri=62.00u
Xk1_lo_i pdr vb en enb vdd lp_kl dy={-s_n1} av=0 ai={ainj} k=2.5 cx={cx_k1} a={a1} bn={bn1} bp={bp1} lo=95.00u ri=62.00u

Xk2_q_v pdr vb en enb vdd lp_k2 dy=0 av=1 ai=0
Xk2_q_i pdr vb en enb vdd lp_k2 dy=0 av=0 ai={ainj}
Xk2_hi_v pdr vb en enb vdd lp_k2 dy={s_n2} av=1 ai=0
Xk2_hi_i pdr vb en enb vdd lp_k2 dy={s_n2} av=0 ai={ainj}
Xk2_lo_v pdr vb en enb vdd lp_k2 dy={-s_n2} av=1 ai=0
Xk2_lo_i pdr vb en enb vdd lp_k2 dy={-s_n2} av=0 ai={ainj}

Xk3_q_v pdr vb en enb vdd lp_kl dy=0 av=1 ai=0 k=1.5 cx={cx_est}
Xk3_q_i pdr vb en enb vdd lp_kl dy=0 av=0 ai={ainj} k=1.5 cx={cx_est}
Xk3_hi_v pdr vb en enb vdd lp_kl dy={s_n3} av=1 ai=0 k=1.5 cx={cx_est}
Xk3_hi_i pdr vb en enb vdd lp_kl dy={s_n3} av=0 ai={ainj} k=1.5 cx={cx_est}
Xk3_lo_v pdr vb en enb vdd lp_kl dy={-s_n3} av=1 ai=0 k=1.5 cx={cx_est}
Xk3_lo_i pdr vb en enb vdd lp_kl dy={-s_n3} av=0 ai={ainj} k=1.5 cx={cx_est}

Xw_q_v pdr vb en enb vdd lp_w dy=0 av=1 ai=0
Xw_q_i pdr vb en enb vdd lp_w dy=0 av=0 ai={ainj}
Xw_hi_v pdr vb en enb vdd lp_w dy={s_n3} av=1 ai=0
Xw_hi_i pdr vb en enb vdd lp_w dy={s_n3} av=0 ai={ainj}
Xw_lo_v pdr vb en enb vdd lp_w dy={-s_n3} av=1 ai=0
Xw_lo_i pdr vb en enb vdd lp_w dy={-s_n3} av=0 ai={ainj}

Xchk_v lp_chk av=1 ai=0
Xchk_i lp_chk av=0 ai={ainj}

.control
set cases = ( m1_q m1_hi m1_lo m2_q m2_hi m2_lo m3_q m3_hi m3_lo f2_q f2_hi f2_lo f3_q f3_hi f3_lo k1_q k1_hi k1_lo k2_q k2_hi k2_lo k3_q k3_hi k3_lo w_q w_hi w_lo )
* ---- the DC point: each buffer follows its input (a stage out of its range would not)
let dcw = 0
foreach c $cases
  let dce = abs(v(x{$c}_v.x) - v(x{$c}_v.y))
  if dce > dcw
    let dcw = dce
  end
  if dce > 0.05
    echo "cfoa_loop: $c does not follow its input at DC: x - y = $&dce V"
    quit 1
  end
end
let dcw_mv = 1000 * dcw
echo "largest X-Y offset at the operating points: $&dcw_mv mV"

ac dec 30 10k 1g
let npt = length(frequency)
let lf = ln(real(frequency))

* ---- the formula on the known return ratio
let tv = -v(xchk_v.x) / v(xchk_v.xf)
let ti = 1e-3 / i(v.xchk_i.vi) - 1
let t = (tv * ti - 1) / (tv + ti + 2)
let s = j(2 * pi * real(frequency))
let z1 = 100e3 / (1 + s * 100e3 * 100e-12)
let zo = 10e3 / (1 + s * 10e3 * 0.5e-12)
let zin = 20e3 / (1 + s * 20e3 * 1e-12)
let tk = 1e-3 * z1 * 1e-3 * zo * zin / (zo + zin)
let chk_db = vecmax(abs(db(t) - db(tk)))
let chk_deg = vecmax(abs(cph(t) - cph(tk))) * 180 / pi
let chkv_db = db(tv[0]) - db(tk[0])
let chki_db = db(ti[0]) - db(tk[0])
echo "formula check, known return ratio: largest error $&chk_db dB, $&chk_deg degrees (Tv alone $&chkv_db dB, Ti alone $&chki_db dB off at 10 kHz)"
if chk_db > 0.01
  echo "cfoa_loop: the loop-gain formula fails its check"
  quit 1
end
if chk_deg > 0.1
  echo "cfoa_loop: the loop-gain formula fails its check"
  quit 1
end

* ---- every case and bias point
let worst = 1000
set worstcase = none
foreach c $cases
  let tv = -v(x{$c}_v.x) / v(x{$c}_v.xf)
  let ti = 1e-3 / i(v.x{$c}_i.vi) - 1
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tm = mag(t)
  let tp = cph(t) * 180 / pi
  let tm0 = tm[0]
  let tp0 = tp[0]
  if tm0 < 1
    echo "cfoa_loop: $c has no loop gain at 10 kHz: $&tm0"
    quit 1
  end
  if abs(tp0) > 90
    echo "cfoa_loop: $c starts at $&tp0 degrees: not a negative-feedback loop"
    quit 1
  end
  let fc = -1
  meas ac fc when tm=1 fall=1
  if fc < 0
    echo "cfoa_loop: $c has no crossover below 1 GHz"
    quit 1
  end
  meas ac ph find tp at=$&fc
  let lvl = tm0 / sqrt(2)
  meas ac f3 when tm=$&lvl fall=1
  let f180 = -1
  let gmar = 0
  let past = vecmax(tp lt -180)
  if past > 0
    meas ac f180 when tp=-180 fall=1
    meas ac tm180 find tm at=$&f180
    let gmar = -20 * log10(tm180)
  end
  let again = vecmax((tm gt 1) * (real(frequency) gt fc))
  if again > 0
    echo "note: the loop gain of $c rises above 1 again after its crossover"
  end
  let t0db = 20 * log10(tm0)
  let f3m = f3 / 1e6
  let f180m = f180 / 1e6
  echo "loop $c: |T| $&t0db dB at 10 kHz, 3 dB down at $&f3m MHz, -180 degrees at $&f180m MHz (gain margin $&gmar dB; -1e-06 MHz and 0 dB: never reached)"
  let pm = 180 + ph
  let fcm = fc / 1e6
  echo "pm_{$c}_deg = $&pm"
  echo "fc_{$c}_mhz = $&fcm"
  if pm < worst
    let worst = pm
    set worstcase = $c
  end
end
let phase_margin_deg = worst
echo "phase_margin_deg = $&phase_margin_deg"
echo "worst case: $worstcase"
.endc
.end
