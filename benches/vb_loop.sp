vb_loop: VB buffer loop gain (running and precharging), Z_out at 2 MHz, VB offset and wake-up settling
* Four VB buffers share one vbref and one bias block (with the CFOAs' gate load on the bias lines):
*  X1  vbbuf_core, running load, loop opened at fb by Tian's double injection  -> pm_run_deg
*  X2  vbbuf_core, running load + precharge load through 1 kOhm switches, Tian   -> pm_pre1k_deg
*  X3  vbbuf_core, running load + precharge load through 5 kOhm switches, Tian   -> pm_pre5k_deg
*  X4  vbbuf (the product cell, fb tied to vb), running load, precharge load through the kit
*      precharge switch ip/pchsw.sp driven by pre; AC current into vb         -> zout_2mhz_ohm
* pm_pre_deg is the worse of the 1k and 5k cases (the precharge switch's R_on lies between them:
* about 2.5 kOhm at ss_cold); phase_margin_deg is the worst of all three.
* Running load per buffer: the filter resistors that return to this VB, as rppd to a stiff vdd/2
* (the worst case for stability): R_X of M1 7.5k; M2, M3, F2, F3 15k each; loss Ro of N1, N3 15k each;
* the opposite path's couplers R_IF 7.42k, 3.71k, 7.42k (1.07 mS in all).
* Precharge load: 11.2 pF, 22.3 pF, 11.2 pF (ideal bench capacitors standing in for the filter's MIMs)
* through 1 kOhm or 5 kOhm resistors standing in for the switch (X2, X3), or through pchsw (X4).
* AC analyses run in the enabled, released state (en high, pre low); then alterparam puts the bench in
* the wake-up state: bias, reference and buffers off, precharge capacitors at 0 V, en rising at 0.2 us
* with a 5 ns edge, pre high for the first 1.5 us after en. vb_settle_us is the time from en until VB
* stays within 1 mV of its final value (4.2 us), worst of X2, X3, X4; vb_offset_mv = VB(X4) - vdd/2
* at the end. Loop-gain formula checked on a circuit with a known return ratio (3.33 and a pole).

.param en0=1 pre0=0
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vmid mid 0 {vdd/2}

* ---- logic inputs: 1 kOhm sources, 5 ns edges, through the kit's cells ----
Ven ens 0 PWL(0 {en0*vdd} 0.2u {en0*vdd} 0.205u {vdd})
Ren ens ens1 1k
Xbe en ens1 vdd 0 sg13g2_buf_2
Xie enb en vdd 0 sg13g2_inv_1
Vpre pres 0 PWL(0 {pre0*vdd} 1.7u {pre0*vdd} 1.705u 0)
Rpre pres pres1 1k
Xbp pre pres1 vdd 0 sg13g2_buf_2
Xip preb pre vdd 0 sg13g2_inv_1
* bench reference 10 uA from vdd, follows en
Iref vdd ibias PWL(0 {en0*10u} 0.2u {en0*10u} 0.205u 10u)

* ---- bias and reference ----
XB ibias en enb vbn vbp vcn vcp vdd 0 bias
XR ref pre en vdd 0 vbref
* gate load of the CFOAs on the bias lines: 63 units a line, in operation, on their own supply
XLN  lns  vbn 0   0    sg13_lv_nmos w=126u l=1u ng=63 as=37.8p ad=37.8p ps=378u pd=378u
XLNC mid  vcn lns 0    sg13_lv_nmos w=126u l=1u ng=63 as=37.8p ad=37.8p ps=378u pd=378u
XLP  lps  vbp vddl vddl sg13_lv_pmos w=378u l=1u ng=63 as=113p ad=113p ps=882u pd=882u
XLPC mid  vcp lps vddl sg13_lv_pmos w=378u l=1u ng=63 as=113p ad=113p ps=882u pd=882u

* ---- running load: the filter resistors returning to one VB, far ends at a stiff vdd/2 ----
.subckt runload v mid vss
XRM1 v mid vss rppd w=1u l=28.7u b=0
XRM2 v mid vss rppd w=1u l=57.8u b=0
XRM3 v mid vss rppd w=1u l=57.8u b=0
XRF2 v mid vss rppd w=1u l=57.8u b=0
XRF3 v mid vss rppd w=1u l=57.8u b=0
XRN1 v mid vss rppd w=1u l=57.8u b=0
XRN3 v mid vss rppd w=1u l=57.8u b=0
XRK1 v mid vss rppd w=1u l=28.4u b=0
XRK2 v mid vss rppd w=1u l=14.1u b=0
XRK3 v mid vss rppd w=1u l=28.4u b=0
.ends runload

* ---- X1: running, Tian probe (Vi1: fb = vb + Vi, Ii1 into vb) ----
X1 ref fb1 vb1 en enb vbn vbp vdd 0 vbbuf_core
Vi1 fb1 vb1 dc 0 ac 1
Ii1 0 vb1 dc 0 ac 0
XL1 vb1 mid 0 runload
Co1 vb1 0 0.1p
* ---- X2: running + precharge through 1 kOhm ----
X2 ref fb2 vb2 en enb vbn vbp vdd 0 vbbuf_core
Vi2 fb2 vb2 dc 0 ac 1
Ii2 0 vb2 dc 0 ac 0
XL2 vb2 mid 0 runload
R21 vb2 c21 1k
R22 vb2 c22 1k
R23 vb2 c23 1k
C21 c21 0 11.2p
C22 c22 0 22.3p
C23 c23 0 11.2p
* ---- X3: running + precharge through 5 kOhm ----
X3 ref fb3 vb3 en enb vbn vbp vdd 0 vbbuf_core
Vi3 fb3 vb3 dc 0 ac 1
Ii3 0 vb3 dc 0 ac 0
XL3 vb3 mid 0 runload
R31 vb3 c31 5k
R32 vb3 c32 5k
R33 vb3 c33 5k
C31 c31 0 11.2p
C32 c32 0 22.3p
C33 c33 0 11.2p
* ---- X4: product cell, running load, precharge through pchsw, AC current for Z_out ----
X4 ref vb4 en enb vbn vbp vdd 0 vbbuf
Iz 0 vb4 dc 0 ac 1
XL4 vb4 mid 0 runload
XS41 c41 vb4 pre preb vdd 0 pchsw
XS42 c42 vb4 pre preb vdd 0 pchsw
XS43 c43 vb4 pre preb vdd 0 pchsw
C41 c41 0 11.2p
C42 c42 0 22.3p
C43 c43 0 11.2p

* precharge capacitors start discharged in the wake-up transient
.ic v(c21)=0 v(c22)=0 v(c23)=0 v(c31)=0 v(c32)=0 v(c33)=0 v(c41)=0 v(c42)=0 v(c43)=0

.options method=gear reltol=1e-4
.control
save v(vb1) v(vb2) v(vb3) v(vb4) v(ref) v(vdd) i(Vi1) i(Vi2) i(Vi3)
let fail = 0
* ---------------- AC: run 1, voltage injection ----------------
ac dec 40 10k 1g
let vx1a = v(vb1)
let ix1a = i(Vi1)
let vx1b = v(vb2)
let ix1b = i(Vi2)
let vx1c = v(vb3)
let ix1c = i(Vi3)
let zo = mag(v(vb4))
* Z_out at 2 MHz: interpolate on the log grid (40 points a decade from 10 kHz)
let fr = frequency
let k = 0
let nf = length(fr)
let zout = -1
while k < nf - 1
  if (real(fr[k]) le 2e6) and (real(fr[k+1]) gt 2e6)
    let zout = zo[k] + (zo[k+1]-zo[k])*(2e6-real(fr[k]))/(real(fr[k+1])-real(fr[k]))
  end
  let k = k + 1
end
* ---------------- AC: run 2, current injection ----------------
alter Vi1 acmag=0
alter Vi2 acmag=0
alter Vi3 acmag=0
alter Ii1 acmag=1
alter Ii2 acmag=1
alter Ii3 acmag=1
ac dec 40 10k 1g
let vx2a = v(vb1)
let ix2a = i(Vi1)
let vx2b = v(vb2)
let ix2b = i(Vi2)
let vx2c = v(vb3)
let ix2c = i(Vi3)
let vx1a = ac1.vx1a
let ix1a = ac1.ix1a
let vx1b = ac1.vx1b
let ix1b = ac1.ix1b
let vx1c = ac1.vx1c
let ix1c = ac1.ix1c
* Tian: T = -1/(1 - 1/(2(I1 V2 - V1 I2) - V1 - I2)), positive at DC for negative feedback
let ta = -1/(1-1/(2*(ix1a*vx2a - vx1a*ix2a) - vx1a - ix2a))
let tb = -1/(1-1/(2*(ix1b*vx2b - vx1b*ix2b) - vx1b - ix2b))
let tc = -1/(1-1/(2*(ix1c*vx2c - vx1c*ix2c) - vx1c - ix2c))
let fr = frequency
let nf = length(fr)
* phase margin: 180 + phase(T) where |T| first falls through 1; -1 if it never does
let pms = vector(3)
let fcs = vector(3)
let t0s = vector(3)
let j = 0
while j < 3
  if j = 0
    let tt = ta
  end
  if j = 1
    let tt = tb
  end
  if j = 2
    let tt = tc
  end
  let tm = mag(tt)
  let tp = 180/pi*cph(tt)
  let t0s[j] = tm[0]
  let pms[j] = -1
  let fcs[j] = 0
  let found = 0
  let k = 0
  while k < nf - 1
    if (found = 0) and (tm[k] ge 1) and (tm[k+1] lt 1)
      let w = (tm[k]-1)/(tm[k]-tm[k+1])
      let pms[j] = 180 + tp[k] + w*(tp[k+1]-tp[k])
      let fcs[j] = real(fr[k]) + w*(real(fr[k+1])-real(fr[k]))
      let found = 1
    end
    let k = k + 1
  end
  let j = j + 1
end
let pm_run_deg = pms[0]
let pm_pre1k_deg = pms[1]
let pm_pre5k_deg = pms[2]
let pm_pre_deg = min(pms[1], pms[2])
let phase_margin_deg = min(pms[0], pm_pre_deg)
let fc_run_mhz = fcs[0]/1e6
let fc_pre1k_mhz = fcs[1]/1e6
let fc_pre5k_mhz = fcs[2]/1e6
let t_dc_run_db = 20*log10(t0s[0])
* a loop that never crosses 1, or a garbled T, prints a failing margin
if (pms[0] < 0) or (pms[1] < 0) or (pms[2] < 0)
  echo "ERROR: a loop gain never fell through 1"
  let phase_margin_deg = -1
end
echo "pm_run_deg = $&pm_run_deg"
echo "pm_pre1k_deg = $&pm_pre1k_deg"
echo "pm_pre5k_deg = $&pm_pre5k_deg"
echo "pm_pre_deg = $&pm_pre_deg"
echo "phase_margin_deg = $&phase_margin_deg"
echo "fc_run_mhz = $&fc_run_mhz"
echo "fc_pre1k_mhz = $&fc_pre1k_mhz"
echo "fc_pre5k_mhz = $&fc_pre5k_mhz"
echo "t_dc_run_db = $&t_dc_run_db"
if zout < 0
  echo "ERROR: Z_out not found at 2 MHz"
  let zout = 1e9
end
echo "zout_2mhz_ohm = $&zout"
* ---------------- wake-up transient ----------------
alterparam en0=0
alterparam pre0=1
reset
tran 1n 4.2u
let nt = length(time)
let vf4 = v(vb4)[nt-1]
let vdf = v(vdd)[nt-1]
let vb_offset_mv = (vf4 - vdf/2)*1000
* last time each VB was more than 1 mV from its final value (scan, so no measure can go stale)
let ts = vector(3)
let j = 0
while j < 3
  if j = 0
    let vv = v(vb2)
  end
  if j = 1
    let vv = v(vb3)
  end
  if j = 2
    let vv = v(vb4)
  end
  let vfin = vv[nt-1]
  let dv = abs(vv - vfin)
  let last = -1
  let k = 0
  while k < nt
    if dv[k] gt 1m
      let last = k
    end
    let k = k + 1
  end
  if last < 0
    let ts[j] = 0
  else
    let ts[j] = time[last] - 0.2u
  end
  if last ge nt - 1
    let ts[j] = 1
  end
  let j = j + 1
end
let vb_settle_pre1k_us = ts[0]/1u
let vb_settle_pre5k_us = ts[1]/1u
let vb_settle_pchsw_us = ts[2]/1u
let vb_settle_us = max(ts[0], max(ts[1], ts[2]))/1u
echo "vb_settle_pre1k_us = $&vb_settle_pre1k_us"
echo "vb_settle_pre5k_us = $&vb_settle_pre5k_us"
echo "vb_settle_pchsw_us = $&vb_settle_pchsw_us"
echo "vb_settle_us = $&vb_settle_us"
echo "vb_offset_mv = $&vb_offset_mv"
.endc
.end
