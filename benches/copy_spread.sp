* ==================================================================================================
* copy_spread.sp: Z/X copy spread of single CCII cells over mismatch
* ==================================================================================================
* cells     24 mains (ccii k = 3.5, R_X = Ro/2) and 24 couplers (doccii k = 2.5, R_IF1), section 1's
*           cells; each an instance of its own, so each device draws its own mismatch (no m=)
* a, bn, bp copy and Z- mirror scales as in ip/cint1.sp; a = b = 1 is the plain cell of sections 2, 3
* drive     Y from one AC source at VB through 1 kOhm each; X into its rppd R_X at VB, Z outputs into VB
* figure    copy gain at 2 MHz: |i_Z / i_X| - 1 in %, i_X the current into R_X; over the 24 cells of a
*           kind, its mean, sd (spread) and the largest distance from the mean
*             m_*    the mains' Z
*             zp_*   the couplers' Z+        zn_*   the couplers' Z- (-i_Z- / i_X)
* run       one mismatch sample holds 24 draws of each kind: `make copy-spread` (ss_cold, seed 1)
.include $ROOT/benches/bench.inc
.csparam opguard = 0
.csparam oppoint = 1
.options method=gear sparse

Venl enl 0 {vdd}
Vprel prel 0 0
Vvb  vb  0 {vdd/2}
Vy   vy  vb dc 0 ac 1
.param a = 2 bn = 4 bp = 2 lag = 5                                              ; as section 1's cells

* one bias block for all: its lines are common to every cell and move no ratio
XPM  ib pdr vdd vdd sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 10 uA, as the include's XPRS
XB   ib en enb vbn vbp vcn vcp vdd 0 bias

* ---- a main of section 1: sensors on X (into R_X) and on Z (into VB)
.subckt cs_main vy vb en enb vbn vbp vcn vcp vdd
Ry   vy y 1k                                                     ; source impedance
XD   y x z op on en enb vbn vbp vcn vcp vdd 0 ccii k=3.5 a={a}
Vx   x xr 0
XRx  xr vb 0 rppd w=2u l=56.80u b=0                              ; R_X, as in cint1
Vz   z vb 0
.ends cs_main

* ---- a coupler of section 1: sensors on X, Z+ and Z-
.subckt cs_coup vy vb en enb vbn vbp vcn vcp vdd
Ry   vy y 1k
XD   y x zp zn en enb vbn vbp vcn vcp vdd 0 doccii k=2.5 a={a} bn={bn} bp={bp} lag={lag}
Vx   x xr 0
XRx  xr vb 0 rppd w=2u l=62.00u b=0                              ; R_IF1, as in cint1
Vzp  zp vb 0
Vzn  zn vb 0
.ends cs_coup

Xm1  vy vb en enb vbn vbp vcn vcp vdd cs_main
Xm2  vy vb en enb vbn vbp vcn vcp vdd cs_main
Xm3  vy vb en enb vbn vbp vcn vcp vdd cs_main
Xm4  vy vb en enb vbn vbp vcn vcp vdd cs_main
Xm5  vy vb en enb vbn vbp vcn vcp vdd cs_main
Xm6  vy vb en enb vbn vbp vcn vcp vdd cs_main
Xm7  vy vb en enb vbn vbp vcn vcp vdd cs_main
Xm8  vy vb en enb vbn vbp vcn vcp vdd cs_main
Xm9  vy vb en enb vbn vbp vcn vcp vdd cs_main
Xm10 vy vb en enb vbn vbp vcn vcp vdd cs_main
Xm11 vy vb en enb vbn vbp vcn vcp vdd cs_main
Xm12 vy vb en enb vbn vbp vcn vcp vdd cs_main
Xm13 vy vb en enb vbn vbp vcn vcp vdd cs_main
Xm14 vy vb en enb vbn vbp vcn vcp vdd cs_main
Xm15 vy vb en enb vbn vbp vcn vcp vdd cs_main
Xm16 vy vb en enb vbn vbp vcn vcp vdd cs_main
Xm17 vy vb en enb vbn vbp vcn vcp vdd cs_main
Xm18 vy vb en enb vbn vbp vcn vcp vdd cs_main
Xm19 vy vb en enb vbn vbp vcn vcp vdd cs_main
Xm20 vy vb en enb vbn vbp vcn vcp vdd cs_main
Xm21 vy vb en enb vbn vbp vcn vcp vdd cs_main
Xm22 vy vb en enb vbn vbp vcn vcp vdd cs_main
Xm23 vy vb en enb vbn vbp vcn vcp vdd cs_main
Xm24 vy vb en enb vbn vbp vcn vcp vdd cs_main

Xk1  vy vb en enb vbn vbp vcn vcp vdd cs_coup
Xk2  vy vb en enb vbn vbp vcn vcp vdd cs_coup
Xk3  vy vb en enb vbn vbp vcn vcp vdd cs_coup
Xk4  vy vb en enb vbn vbp vcn vcp vdd cs_coup
Xk5  vy vb en enb vbn vbp vcn vcp vdd cs_coup
Xk6  vy vb en enb vbn vbp vcn vcp vdd cs_coup
Xk7  vy vb en enb vbn vbp vcn vcp vdd cs_coup
Xk8  vy vb en enb vbn vbp vcn vcp vdd cs_coup
Xk9  vy vb en enb vbn vbp vcn vcp vdd cs_coup
Xk10 vy vb en enb vbn vbp vcn vcp vdd cs_coup
Xk11 vy vb en enb vbn vbp vcn vcp vdd cs_coup
Xk12 vy vb en enb vbn vbp vcn vcp vdd cs_coup
Xk13 vy vb en enb vbn vbp vcn vcp vdd cs_coup
Xk14 vy vb en enb vbn vbp vcn vcp vdd cs_coup
Xk15 vy vb en enb vbn vbp vcn vcp vdd cs_coup
Xk16 vy vb en enb vbn vbp vcn vcp vdd cs_coup
Xk17 vy vb en enb vbn vbp vcn vcp vdd cs_coup
Xk18 vy vb en enb vbn vbp vcn vcp vdd cs_coup
Xk19 vy vb en enb vbn vbp vcn vcp vdd cs_coup
Xk20 vy vb en enb vbn vbp vcn vcp vdd cs_coup
Xk21 vy vb en enb vbn vbp vcn vcp vdd cs_coup
Xk22 vy vb en enb vbn vbp vcn vcp vdd cs_coup
Xk23 vy vb en enb vbn vbp vcn vcp vdd cs_coup
Xk24 vy vb en enb vbn vbp vcn vcp vdd cs_coup

.control
ac lin 1 2e6 2e6
set cells = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 )
* running sums over the cells of each kind: mean, sd and the extremes
let n = 0
let sm = 0
let sm2 = 0
let szp = 0
let szp2 = 0
let szn = 0
let szn2 = 0
let m_hi = -1e9
let m_lo = 1e9
let zp_hi = -1e9
let zp_lo = 1e9
let zn_hi = -1e9
let zn_lo = 1e9
foreach c $cells
  let em = 100*(mag(i(v.xm{$c}.vz)/i(v.xm{$c}.vx)) - 1)
  let ep = 100*(mag(i(v.xk{$c}.vzp)/i(v.xk{$c}.vx)) - 1)
  let en = 100*(mag(-i(v.xk{$c}.vzn)/i(v.xk{$c}.vx)) - 1)
  echo "cell $c: m_err_pct = $&em, zp_err_pct = $&ep, zn_err_pct = $&en"
  let n = n + 1
  let sm = sm + em
  let sm2 = sm2 + em*em
  let szp = szp + ep
  let szp2 = szp2 + ep*ep
  let szn = szn + en
  let szn2 = szn2 + en*en
  let m_hi = max(m_hi, em)
  let m_lo = min(m_lo, em)
  let zp_hi = max(zp_hi, ep)
  let zp_lo = min(zp_lo, ep)
  let zn_hi = max(zn_hi, en)
  let zn_lo = min(zn_lo, en)
end
if n < 24
  echo "ERROR: $&n cells read, 24 expected"
  quit 1
end
let m_mean_pct = sm/n
let zp_mean_pct = szp/n
let zn_mean_pct = szn/n
let m_sd_pct = sqrt((sm2 - n*m_mean_pct^2)/(n - 1))
let zp_sd_pct = sqrt((szp2 - n*zp_mean_pct^2)/(n - 1))
let zn_sd_pct = sqrt((szn2 - n*zn_mean_pct^2)/(n - 1))
let m_far_pct = max(m_hi - m_mean_pct, m_mean_pct - m_lo)
let zp_far_pct = max(zp_hi - zp_mean_pct, zp_mean_pct - zp_lo)
let zn_far_pct = max(zn_hi - zn_mean_pct, zn_mean_pct - zn_lo)
echo "cells = $&n"
echo "m_mean_pct = $&m_mean_pct"
echo "m_sd_pct = $&m_sd_pct"
echo "m_far_pct = $&m_far_pct"
echo "zp_mean_pct = $&zp_mean_pct"
echo "zp_sd_pct = $&zp_sd_pct"
echo "zp_far_pct = $&zp_far_pct"
echo "zn_mean_pct = $&zn_mean_pct"
echo "zn_sd_pct = $&zn_sd_pct"
echo "zn_far_pct = $&zn_far_pct"
.endc
.end
