* ==================================================================================================
* vb_loop.sp: VB buffer: loop, Z_out, noise, offset, settling
* ==================================================================================================
* five buffers on one vbref and one bias block (with the CCIIs' gate load on the lines):
*   X1  vbbuf_core, running load, Tian at fb                            pm_run_deg
*   X2  as X1 + precharge load through 1 kOhm                           pm_pre1k_deg
*   X3  as X1 + precharge load through 5 kOhm                           pm_pre5k_deg
*   X5  as X1 + precharge load through pchsw, closed                    pm_pchsw_deg
*   X4  vbbuf, running and precharge load, AC current into vb           zout_2mhz_ohm, vb_noise_nv
*   X6  vbbuf on its own vbref (as VB_Q)
*   X7  vbbuf on its own vbref, load ends swinging 100 mV at 2 MHz      vb_hd_dbc and its parts
* running load   the filter's resistors on this VB, rppd to a stiff vdd/2: 1.07 mS
* precharge      11.2, 22.3, 11.2 pF (bench capacitors for the MIMs)
* pm_pre_deg the worst of X2, X3, X5; phase_margin_deg the worst of all
* wake-up (alterparam): off, caps at 0 V, en at 0.2 us, pre for 1.5 us: vb_settle_us (1 mV),
*   vb_release_step_mv, vb_release_ns (X4)
* distortion: DFT of v(vb7) over 3.2 to 4.2 us, mean and slope taken out: vb_ripple_uv, vb_hd2_uv,
*   vb_hd3_uv; vb_hd_dbc referred to the 100 mV node signal
* vb_offset_mv = VB(X4) - vdd/2 at the end; the loop formula checked on a known return ratio
.include $ROOT/benches/bench.inc
.csparam opguard = 0
.csparam oppoint = 1
.param en0=1 pre0=0
Vddl vddl 0 {vdd}                 ; bench supply of the gate-load banks
Vmid mid 0 {vdd/2}                ; far ends of the running loads

* ---- logic: enl and prel into the include's kit cells (en, enb, pre, preb), 5 ns edges; the include's
*      10 uA reference follows en ----
Venl enl 0 PWL(0 {en0*vdd} 0.2u {en0*vdd} 0.205u {vdd})
Vprel prel 0 PWL(0 {pre0*vdd} 1.7u {pre0*vdd} 1.705u 0)
* X5's switch line: closed (pre5 high) in the AC runs, the bench's pre in the transient; a line of its
* own through the same kit cells
Vpre5 pres5 0 PWL(0 {vdd} 1.7u {vdd} 1.705u 0)
Xbp5 pre5 pres5 vdd 0 sg13g2_buf_2
Xip5 preb5 pres5 vdd 0 sg13g2_inv_2

* ---- bias (from the include's 10 uA reference) and references ----
XB ibias en enb vbn vbp vcn vcp vdd 0 bias
XR ref pre en vdd 0 vbref
* the product buffers VB_I (X4) and VB_Q (X6), each on a reference of its own, as in the filter
* (ip/core.sp), so that X4's noise counts its own reference and what its input puts back on it
XR2 ref2 pre en vdd 0 vbref
XR4 ref4 pre en vdd 0 vbref
* gate load of the CCIIs and CFOAs on the bias lines: 63 units a line, in operation, on their own supply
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
Vi1 fb1 vb1 dc 0 ac 0
Ii1 0 vb1 dc 0 ac 0
XL1 vb1 mid 0 runload
Co1 vb1 0 0.1p
* ---- X2: running + precharge through 1 kOhm ----
X2 ref fb2 vb2 en enb vbn vbp vdd 0 vbbuf_core
Vi2 fb2 vb2 dc 0 ac 0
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
Vi3 fb3 vb3 dc 0 ac 0
Ii3 0 vb3 dc 0 ac 0
XL3 vb3 mid 0 runload
R31 vb3 c31 5k
R32 vb3 c32 5k
R33 vb3 c33 5k
C31 c31 0 11.2p
C32 c32 0 22.3p
C33 c33 0 11.2p
* ---- X4: product cell, running load, precharge through pchsw, AC current for Z_out ----
X4 ref2 vb4 en enb vbn vbp vdd 0 vbbuf
Iz 0 vb4 dc 0 ac 1
XL4 vb4 mid 0 runload
XS41 c41 vb4 pre preb vdd 0 pchsw
XS42 c42 vb4 pre preb vdd 0 pchsw
XS43 c43 vb4 pre preb vdd 0 pchsw
C41 c41 0 11.2p
C42 c42 0 22.3p
C43 c43 0 11.2p

* ---- X5: running + precharge through the kit switch (closed), Tian ----
X5 ref fb5 vb5 en enb vbn vbp vdd 0 vbbuf_core
Vi5 fb5 vb5 dc 0 ac 0
Ii5 0 vb5 dc 0 ac 0
XL5 vb5 mid 0 runload
XS51 c51 vb5 pre5 preb5 vdd 0 pchsw
XS52 c52 vb5 pre5 preb5 vdd 0 pchsw
XS53 c53 vb5 pre5 preb5 vdd 0 pchsw
C51 c51 0 11.2p
C52 c52 0 22.3p
C53 c53 0 11.2p

* ---- X6: the other product buffer on its own reference, running load ----
X6 ref4 vb6 en enb vbn vbp vdd 0 vbbuf
XL6 vb6 mid 0 runload

* ---- X7: product cell, running load driven at its far ends by a 2 MHz 100 mV tone (distortion) ----
XR3 ref3 pre en vdd 0 vbref
X7 ref3 vb7 en enb vbn vbp vdd 0 vbbuf
Vs7 s7 0 dc {vdd/2} sin({vdd/2} 0.1 2Meg 0 0 0)
XL7 vb7 s7 0 runload

* precharge capacitors start discharged in the wake-up transient (its step is held to 2 ns for X7's DFT)
.ic v(c21)=0 v(c22)=0 v(c23)=0 v(c31)=0 v(c32)=0 v(c33)=0 v(c41)=0 v(c42)=0 v(c43)=0 v(c51)=0 v(c52)=0 v(c53)=0

.options method=gear reltol=1e-4
* .noise needs the sparse solver (KLU breaks it)
.options sparse
.control
* ---------------- noise at VB of X4 (all devices; Iz only names an input);
* run before the save list, which would drop the noise vectors ----------------
noise v(vb4) Iz dec 40 100k 10meg
* the spectrum plot comes before the integrated one
setplot previous
let nd = onoise_spectrum
let fr = frequency
let nf = length(fr)
let vb_noise_nv = -1
let vb_noise_max_nv = -1
let k = 0
while k < nf - 1
  if (real(fr[k]) le 2e6) and (real(fr[k+1]) gt 2e6)
    let vb_noise_nv = 1e9*(nd[k] + (nd[k+1]-nd[k])*(2e6-real(fr[k]))/(real(fr[k+1])-real(fr[k])))
  end
  if (real(fr[k]) ge 0.999e6) and (real(fr[k]) le 3.001e6) and (1e9*nd[k] gt vb_noise_max_nv)
    let vb_noise_max_nv = 1e9*nd[k]
  end
  let k = k + 1
end
set noplot = $curplot
save v(vb1) v(vb2) v(vb3) v(vb4) v(vb5) v(vb7) v(ref) v(vdd) i(Vi1) i(Vi2) i(Vi3) i(Vi5)
let fail = 0
* Each AC run has one source on, so that no injection reaches another loop through the shared ref
* and bias lines (Tian's method needs the two runs of a loop to differ only by its own injection).
* ---------------- AC: Z_out of X4, AC current into vb4 ----------------
ac dec 40 10k 1g
let zo = mag(v(vb4))
let fr = frequency
let nf = length(fr)
let k = 0
let zout = -1
while k < nf - 1
  if (real(fr[k]) le 2e6) and (real(fr[k+1]) gt 2e6)
    let zout = zo[k] + (zo[k+1]-zo[k])*(2e6-real(fr[k]))/(real(fr[k+1])-real(fr[k]))
  end
  let k = k + 1
end
set zplot = $curplot
alter Iz acmag=0
* ---------------- Tian double injection on X1, X2, X3, X5: voltage run, then current run ----------------
alter Vi1 acmag=1
ac dec 40 10k 1g
let vx1 = v(vb1)
let ix1 = i(Vi1)
set p1 = $curplot
alter Vi1 acmag=0
alter Ii1 acmag=1
ac dec 40 10k 1g
let vx1 = {$p1}.vx1
let ix1 = {$p1}.ix1
let ta = -1/(1-1/(2*(ix1*v(vb1) - vx1*i(Vi1)) - vx1 - i(Vi1)))
set pa = $curplot
alter Ii1 acmag=0
alter Vi2 acmag=1
ac dec 40 10k 1g
let vx1 = v(vb2)
let ix1 = i(Vi2)
set p1 = $curplot
alter Vi2 acmag=0
alter Ii2 acmag=1
ac dec 40 10k 1g
let vx1 = {$p1}.vx1
let ix1 = {$p1}.ix1
let tb = -1/(1-1/(2*(ix1*v(vb2) - vx1*i(Vi2)) - vx1 - i(Vi2)))
set pb = $curplot
alter Ii2 acmag=0
alter Vi3 acmag=1
ac dec 40 10k 1g
let vx1 = v(vb3)
let ix1 = i(Vi3)
set p1 = $curplot
alter Vi3 acmag=0
alter Ii3 acmag=1
ac dec 40 10k 1g
let vx1 = {$p1}.vx1
let ix1 = {$p1}.ix1
let tc = -1/(1-1/(2*(ix1*v(vb3) - vx1*i(Vi3)) - vx1 - i(Vi3)))
set pc = $curplot
alter Ii3 acmag=0
alter Vi5 acmag=1
ac dec 40 10k 1g
let vx1 = v(vb5)
let ix1 = i(Vi5)
set p1 = $curplot
alter Vi5 acmag=0
alter Ii5 acmag=1
ac dec 40 10k 1g
let vx1 = {$p1}.vx1
let ix1 = {$p1}.ix1
let td = -1/(1-1/(2*(ix1*v(vb5) - vx1*i(Vi5)) - vx1 - i(Vi5)))
alter Ii5 acmag=0
let ta = {$pa}.ta
let tb = {$pb}.tb
let tc = {$pc}.tc
let zout = {$zplot}.zout
let vb_noise_nv = {$noplot}.vb_noise_nv
let vb_noise_max_nv = {$noplot}.vb_noise_max_nv
let fr = frequency
let nf = length(fr)
* phase margin: 180 + phase(T) where |T| first falls through 1; -1 if it never does
let pms = vector(4)
let fcs = vector(4)
let t0s = vector(4)
let j = 0
while j < 4
  if j = 0
    let tt = ta
  end
  if j = 1
    let tt = tb
  end
  if j = 2
    let tt = tc
  end
  if j = 3
    let tt = td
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
let pm_pchsw_deg = pms[3]
let pm_pre_deg = min(min(pms[1], pms[2]), pms[3])
let phase_margin_deg = min(pms[0], pm_pre_deg)
let fc_run_mhz = fcs[0]/1e6
let fc_pre1k_mhz = fcs[1]/1e6
let fc_pre5k_mhz = fcs[2]/1e6
let fc_pchsw_mhz = fcs[3]/1e6
let t_dc_run_db = 20*log10(t0s[0])
* a loop that never crosses 1, or a garbled T, prints a failing margin
if (pms[0] < 0) or (pms[1] < 0) or (pms[2] < 0) or (pms[3] < 0)
  echo "ERROR: a loop gain never fell through 1"
  let phase_margin_deg = -1
end
echo "pm_run_deg = $&pm_run_deg"
echo "pm_pre1k_deg = $&pm_pre1k_deg"
echo "pm_pre5k_deg = $&pm_pre5k_deg"
echo "pm_pchsw_deg = $&pm_pchsw_deg"
echo "pm_pre_deg = $&pm_pre_deg"
echo "phase_margin_deg = $&phase_margin_deg"
echo "fc_run_mhz = $&fc_run_mhz"
echo "fc_pre1k_mhz = $&fc_pre1k_mhz"
echo "fc_pre5k_mhz = $&fc_pre5k_mhz"
echo "fc_pchsw_mhz = $&fc_pchsw_mhz"
echo "t_dc_run_db = $&t_dc_run_db"
if zout < 0
  echo "ERROR: Z_out not found at 2 MHz"
  let zout = 1e9
end
echo "zout_2mhz_ohm = $&zout"
if (vb_noise_nv < 0) or (vb_noise_max_nv < 0)
  echo "ERROR: noise density not found at 1-3 MHz"
  let vb_noise_nv = 1e9
  let vb_noise_max_nv = 1e9
end
echo "vb_noise_nv = $&vb_noise_nv"
echo "vb_noise_max_nv = $&vb_noise_max_nv"
* ---------------- wake-up transient ----------------
alterparam en0=0
alterparam pre0=1
reset
tran 1n 4.2u 0 2n
let nt = length(time)
let vf4 = v(vb4)[nt-1]
let vdf = v(vdd)[nt-1]
let vb_offset_mv = (vf4 - vdf/2)*1000
* index of the last point before the release (pre falls at 1.7 us, 1.5 us after en)
let krel = 0
let k = 0
while k < nt
  if time[k] lt 1.695u
    let krel = k
  end
  let k = k + 1
end
* wake-up: last time before the release at which VB was more than 1 mV from its value at the
* release (a scan, so that no measure can go stale); 1 (us) if it never settled
let ts = vector(4)
let j = 0
while j < 4
  if j = 0
    let vv = v(vb2)
  end
  if j = 1
    let vv = v(vb3)
  end
  if j = 2
    let vv = v(vb4)
  end
  if j = 3
    let vv = v(vb5)
  end
  let vfin = vv[krel]
  let dv = abs(vv - vfin)
  let last = -1
  let k = 0
  while k le krel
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
  if last ge krel - 1
    let ts[j] = 10u
  end
  let j = j + 1
end
let vb_settle_pre1k_us = ts[0]/1u
let vb_settle_pre5k_us = ts[1]/1u
let vb_settle_prod_us = ts[2]/1u
let vb_settle_pchsw_us = ts[3]/1u
let vb_settle_us = max(max(ts[0], ts[1]), max(ts[2], ts[3]))/1u
* X4 with the kit switch, after the release: the largest step of VB, and the time from the release
* until VB stays within 1 mV of its final value
let vv = v(vb4)
let vfin = vv[nt-1]
let dv = abs(vv - vfin)
let glitch = 0
let last = krel
let k = krel
while k < nt
  if dv[k] gt glitch
    let glitch = dv[k]
  end
  if dv[k] gt 1m
    let last = k
  end
  let k = k + 1
end
let vb_release_step_mv = glitch*1000
let vb_release_ns = (time[last] - 1.7u)/1n
if last ge nt - 2
  let vb_release_ns = 1e6
end
echo "vb_settle_pre1k_us = $&vb_settle_pre1k_us"
echo "vb_settle_pre5k_us = $&vb_settle_pre5k_us"
echo "vb_settle_pchsw_us = $&vb_settle_pchsw_us"
echo "vb_settle_prod_us = $&vb_settle_prod_us"
echo "vb_settle_us = $&vb_settle_us"
echo "vb_release_step_mv = $&vb_release_step_mv"
echo "vb_release_ns = $&vb_release_ns"
echo "vb_offset_mv = $&vb_offset_mv"
* ---------------- VB distortion of X7: DFT over the last two periods on a 1 ns grid ----------------
linearize v(vb7)
let tl = time
let nl = length(tl)
let vb_ripple_uv = -1
let vb_hd2_uv = -1
let vb_hd3_uv = -1
let vb_hd_dbc = 1
if (nl > 2000) and (tl[nl-1] > 4.19u)
  let k0 = nl - 1000
  let tw = tl[k0,nl-1] - tl[k0]
  let xw = v(vb7)[k0,nl-1]
  let xw = xw - mean(xw)
  let tc = tw - mean(tw)
  let xw = xw - tc*mean(xw*tc)/mean(tc*tc)
  let hs = 0
  let h = 1
  while h le 5
    let c = 2*mean(xw*cos(2*pi*h*2e6*tw))
    let s = 2*mean(xw*sin(2*pi*h*2e6*tw))
    let a = sqrt(c*c + s*s)
    if h = 1
      let vb_ripple_uv = a*1e6
    else
      let hs = hs + a*a
    end
    if h = 2
      let vb_hd2_uv = a*1e6
    end
    if h = 3
      let vb_hd3_uv = a*1e6
    end
    let h = h + 1
  end
  let vb_hd_dbc = 10*log10(hs/0.01)
end
if vb_ripple_uv < 0
  echo "ERROR: VB distortion record missing"
  let vb_ripple_uv = 1e9
  let vb_hd2_uv = 1e9
  let vb_hd3_uv = 1e9
end
echo "vb_ripple_uv = $&vb_ripple_uv"
echo "vb_hd2_uv = $&vb_hd2_uv"
echo "vb_hd3_uv = $&vb_hd3_uv"
echo "vb_hd_dbc = $&vb_hd_dbc"
.endc
.end
