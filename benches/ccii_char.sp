* ==================================================================================================
* ccii_char.sp: CCII at k = 1 and 3.5, coupler Z- against Z+
* ==================================================================================================
* CCII, prefixes k1_ (R_X 15 k) and k3p5_ (R_X 7.5 k), at 2 MHz unless named:
*   gain_err_pct, phase_deg      i_Z / i_X (negative phase = lag)
*   gm_err_pct, gm_phase_deg     i_Z R_X / v_Y against 1
*   xz_err_pct, xz_phase_deg     Z against a current injected into X (gain -1); xz_err_dc_pct at 1 kHz
*   rx_ohm, yx_ohm               X's own output impedance; series resistance that R_X sees
*   rout_mohm, cz_ff             Z output resistance (1 kHz) and capacitance
*   offset_mv, cy_ff             v_X - v_Y at the operating point; Y input capacitance
*   noise_pa, noise_max_pa       Z output current noise at 2 MHz; worst of 1, 2, 3 MHz (pA/rtHz)
*   idd_ua                       supply current, idle
* coupler (doccii k = 2.5 with R_IF1), prefix zn_: gain_err_pct, phase_deg (Z- against Z+ at 2 MHz),
*   gain_err_dc_pct, rout_mohm, cz_ff; zp_idc_ua, zn_idc_ua (offset currents); zn_idd_ua
* idd_16_ua: the sixteen amplifiers with their k on one bias block, idle
* each DUT has its own bias block on its own mirror of the reference diode: DUTs do not talk
.include $ROOT/benches/bench.inc
.csparam opguard = 0
.csparam oppoint = 1
.options method=gear reltol=1e-4 sparse

Venl enl 0 {vdd}
Vprel prel 0 0
Vvb  vb  0 {vdd/2}

* ---- each DUT's bias: a kit PMOS mirror of the include's reference (gate pdr) into a bias block ----
.subckt chbias pdr vbn vbp vcn vcp en enb vdd
XPM  ib pdr vdd vdd sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 10 uA, as XPRS
XB   ib en enb vbn vbp vcn vcp vdd 0 bias
.ends chbias

* ---- A: k = 1, R_X 15 k: AC from Y through 1 kOhm ----
Vd1  vdd  vdd1 0
Vy1  ys1  vb   dc 0 ac 1
Ry1  ys1  y1   1k
Vyi1 y1   y1p  0
XSa  pdr vbna vbpa vcna vcpa en enb vdd chbias
XA   y1p x1 z1 opa ona en enb vbna vbpa vcna vcpa vdd1 0 ccii k=1
Vxi1 x1   x1r  0
XRX1 x1r  vb   0 rppd w=2u l=116.13u b=0
Vzi1 z1   vb   0

* ---- B: k = 3.5, R_X 7.5 k ----
Vd2  vdd  vdd2 0
Vy2  ys2  vb   dc 0 ac 1
Ry2  ys2  y2   1k
Vyi2 y2   y2p  0
XSb  pdr vbnb vbpb vcnb vcpb en enb vdd chbias
XB   y2p x2 z2 opb onb en enb vbnb vbpb vcnb vcpb vdd2 0 ccii k=3.5
Vxi2 x2   x2r  0
XRX2 x2r  vb   0 rppd w=2u l=57.93u b=0
Vzi2 z2   vb   0

* ---- C, D: Z output admittance (Y held at VB through 1 kOhm, Z driven) ----
Ry3  vb   y3   1k
XSc  pdr vbnc vbpc vcnc vcpc en enb vdd chbias
XC   y3 x3 z3 opc onc en enb vbnc vbpc vcnc vcpc vdd 0 ccii k=1
XRX3 x3   vb   0 rppd w=2u l=116.13u b=0
Vz3  z3   vb   dc 0 ac 1
Ry4  vb   y4   1k
XSd  pdr vbnd vbpd vcnd vcpd en enb vdd chbias
XD   y4 x4 z4 opd ond en enb vbnd vbpd vcnd vcpd vdd 0 ccii k=3.5
XRX4 x4   vb   0 rppd w=2u l=57.93u b=0
Vz4  z4   vb   dc 0 ac 1

* ---- G, H: X-to-Z current gain: 1 A (AC) injected into X, as a feedback CCII's Z does; Y at VB ----
XSg  pdr vbng vbpg vcng vcpg en enb vdd chbias
Ry7  vb   y7   1k
XG   y7 x7 z7 opg ong en enb vbng vbpg vcng vcpg vdd 0 ccii k=1
XRX7 x7   vb   0 rppd w=2u l=116.13u b=0
Ii7  0    x7   dc 0 ac 1
Vzi7 z7   vb   0
XSh  pdr vbnh vbph vcnh vcph en enb vdd chbias
Ry8  vb   y8   1k
XH   y8 x8 z8 oph onh en enb vbnh vbph vcnh vcph vdd 0 ccii k=3.5
XRX8 x8   vb   0 rppd w=2u l=57.93u b=0
Ii8  0    x8   dc 0 ac 1
Vzi8 z8   vb   0

* ---- E, F: Z noise; R_X and the Y source are noiseless so that only the CCII counts ----
Vy5  ys5  vb   dc 0 ac 1
Ry5  ys5  y5   1k noisy=0
XSe  pdr vbne vbpe vcne vcpe en enb vdd chbias
* the noise DUTs' bias lines are decoupled: the bias block's noise is its own bench's business
Cde1 vbne 0 1n
Cde2 vcne 0 1n
Cde3 vbpe vdd 1n
Cde4 vcpe vdd 1n
XE   y5 x5 z5 ope one en enb vbne vbpe vcne vcpe vdd 0 ccii k=1
RX5  x5   vb   15k noisy=0
Vzi5 z5   vb   0
Hn5  nz5  0    Vzi5 1
Vy6  ys6  vb   dc 0 ac 1
Ry6  ys6  y6   1k noisy=0
XSf  pdr vbnf vbpf vcnf vcpf en enb vdd chbias
Cdf1 vbnf 0 1n
Cdf2 vcnf 0 1n
Cdf3 vbpf vdd 1n
Cdf4 vcpf vdd 1n
XF   y6 x6 z6 opf onf en enb vbnf vbpf vcnf vcpf vdd 0 ccii k=3.5
RX6  x6   vb   7.5k noisy=0
Vzi6 z6   vb   0
Hn6  nz6  0    Vzi6 1

* ---- P: coupler, doccii k = 2.5 with R_IF1 (as K1 of section 1): Y driven through 1 kOhm; Z+ and Z-
*      each into VB through a sensor ----
Vdp  vdd  vddp 0
Vyp  ysp  vb   dc 0 ac 1
Ryp  ysp  yp   1k
XSp  pdr vbnp vbpp vcnp vcpp en enb vdd chbias
XP   yp xp zpp znp en enb vbnp vbpp vcnp vcpp vddp 0 doccii k=2.5 a=2 bn=4 bp=2 lag=5
XRXP xp   vb   0 rppd w=2u l=62.00u b=0                          ; R_IF1
Vzpp zpp  vb   0
Vznp znp  vb   0
* ---- Q: its Z- output admittance (Y at VB through 1 kOhm, Z- driven, Z+ into VB) ----
Ryq  vb   yq   1k
XSq  pdr vbnq vbpq vcnq vcpq en enb vdd chbias
XQ   yq xq zpq znq en enb vbnq vbpq vcnq vcpq vdd 0 doccii k=2.5
XRXQ xq   vb   0 rppd w=2u l=60.20u b=0
Vzpq zpq  vb   0
Vznq znq  vb   dc 0 ac 1

* ---- S: the filter's sixteen amplifiers at idle (Y at VB, every Z into VB), one supply, one bias
*      block as in the filter: the amplifiers' share of the supply budget ----
XSs  pdr vbns vbps vcns vcps en enb vdd chbias
Vds  vdd  vdds 0
XSm1i vb xsm1i vb os1 on1 en enb vbns vbps vcns vcps vdds 0 ccii k=3.5        ; M1I
XRSm1i xsm1i vb 0 rppd w=2u l=57.93u b=0
XSm1q vb xsm1q vb os2 on2 en enb vbns vbps vcns vcps vdds 0 ccii k=3.5        ; M1Q
XRSm1q xsm1q vb 0 rppd w=2u l=57.93u b=0
XSm2i vb xsm2i vb os3 on3 en enb vbns vbps vcns vcps vdds 0 ccii k=4.5        ; M2I
XRSm2i xsm2i vb 0 rppd w=2u l=116.13u b=0
XSm2q vb xsm2q vb os4 on4 en enb vbns vbps vcns vcps vdds 0 ccii k=4.5        ; M2Q
XRSm2q xsm2q vb 0 rppd w=2u l=116.13u b=0
XSm3i vb xsm3i vb wsm3i en enb vbns vbps vcns vcps vdds 0 cfoa k=2            ; M3I, W out
XRSm3i xsm3i vb 0 rppd w=2u l=116.13u b=0
CWSm3i wsm3i 0 2p
XSm3q vb xsm3q vb wsm3q en enb vbns vbps vcns vcps vdds 0 cfoa k=2            ; M3Q, W out
XRSm3q xsm3q vb 0 rppd w=2u l=116.13u b=0
CWSm3q wsm3q 0 2p
XSf2i vb xsf2i vb os5 on5 en enb vbns vbps vcns vcps vdds 0 ccii k=1          ; F2I
XRSf2i xsf2i vb 0 rppd w=2u l=116.13u b=0
XSf2q vb xsf2q vb os6 on6 en enb vbns vbps vcns vcps vdds 0 ccii k=1          ; F2Q
XRSf2q xsf2q vb 0 rppd w=2u l=116.13u b=0
XSf3i vb xsf3i vb os7 on7 en enb vbns vbps vcns vcps vdds 0 ccii k=1          ; F3I
XRSf3i xsf3i vb 0 rppd w=2u l=116.13u b=0
XSf3q vb xsf3q vb os8 on8 en enb vbns vbps vcns vcps vdds 0 ccii k=1          ; F3Q
XRSf3q xsf3q vb 0 rppd w=2u l=116.13u b=0
XSk1i vb xsk1i vb vb en enb vbns vbps vcns vcps vdds 0 doccii k=2.5           ; K1I
XRSk1i xsk1i vb 0 rppd w=2u l=60.20u b=0
XSk1q vb xsk1q vb vb en enb vbns vbps vcns vcps vdds 0 doccii k=2.5           ; K1Q
XRSk1q xsk1q vb 0 rppd w=2u l=60.20u b=0
XSk2i vb xsk2i vb vb en enb vbns vbps vcns vcps vdds 0 doccii k=3.5           ; K2I
XRSk2i xsk2i vb 0 rppd w=2u l=29.97u b=0
XSk2q vb xsk2q vb vb en enb vbns vbps vcns vcps vdds 0 doccii k=3.5           ; K2Q
XRSk2q xsk2q vb 0 rppd w=2u l=29.97u b=0
XSk3i vb xsk3i vb vb en enb vbns vbps vcns vcps vdds 0 doccii k=1.5           ; K3I
XRSk3i xsk3i vb 0 rppd w=2u l=60.20u b=0
XSk3q vb xsk3q vb vb en enb vbns vbps vcns vcps vdds 0 doccii k=1.5           ; K3Q
XRSk3q xsk3q vb 0 rppd w=2u l=60.20u b=0

.control
set wr_singlescale
op
let k1_offset_mv = 1000*(v(x1) - v(y1p))
let k3p5_offset_mv = 1000*(v(x2) - v(y2p))
let zp_idc_ua = 1e6*i(Vzpp)
let zn_idc_ua = 1e6*i(Vznp)
echo "k1_offset_mv = $&k1_offset_mv"
echo "k3p5_offset_mv = $&k3p5_offset_mv"
echo "zp_idc_ua = $&zp_idc_ua"
echo "zn_idc_ua = $&zn_idc_ua"

ac dec 40 1k 1g
let f = frequency
let w = 2*pi*f
* A, k = 1
let g1 = i(vzi1)/i(vxi1)
let g1e = 100*(mag(g1) - 1)
let g1p = 180/pi*ph(g1)
let t1 = i(vzi1)*(v(x1r)/i(vxi1))/v(y1p)
let t1e = 100*(mag(t1) - 1)
let t1p = 180/pi*ph(t1)
let rx1 = mag((v(y1p) - v(x1))/i(vxi1))
let cy1 = imag(i(vyi1)/v(y1p))/w
meas ac k1_gain_err_pct find g1e at=2e6
meas ac k1_phase_deg find g1p at=2e6
meas ac k1_gm_err_pct find t1e at=2e6
meas ac k1_gm_phase_deg find t1p at=2e6
meas ac k1_yx_ohm find rx1 at=2e6
meas ac k1_cy_ff_f find cy1 at=2e6
* B, k = 3.5
let g2 = i(vzi2)/i(vxi2)
let g2e = 100*(mag(g2) - 1)
let g2p = 180/pi*ph(g2)
let t2 = i(vzi2)*(v(x2r)/i(vxi2))/v(y2p)
let t2e = 100*(mag(t2) - 1)
let t2p = 180/pi*ph(t2)
let rx2 = mag((v(y2p) - v(x2))/i(vxi2))
let cy2 = imag(i(vyi2)/v(y2p))/w
meas ac k3p5_gain_err_pct find g2e at=2e6
meas ac k3p5_phase_deg find g2p at=2e6
meas ac k3p5_gm_err_pct find t2e at=2e6
meas ac k3p5_gm_phase_deg find t2p at=2e6
meas ac k3p5_yx_ohm find rx2 at=2e6
meas ac k3p5_cy_ff_f find cy2 at=2e6
* G, H: injected X current to Z (a current into X leaves Z as a sink: gain -1)
let g7 = -i(vzi7)
let g8 = -i(vzi8)
let g7e = 100*(mag(g7) - 1)
let g8e = 100*(mag(g8) - 1)
let g7p = 180/pi*ph(g7)
let g8p = 180/pi*ph(g8)
meas ac k1_xz_err_pct find g7e at=2e6
meas ac k1_xz_phase_deg find g7p at=2e6
meas ac k3p5_xz_err_pct find g8e at=2e6
meas ac k3p5_xz_phase_deg find g8p at=2e6
* the X node's own output impedance: the node impedance with R_X taken out (R_X from A and B)
let zx7 = v(x7)
let zx8 = v(x8)
let rxo7 = mag(1/(1/zx7 - i(vxi1)/v(x1r)))
let rxo8 = mag(1/(1/zx8 - i(vxi2)/v(x2r)))
meas ac k1_rx_ohm find rxo7 at=2e6
meas ac k3p5_rx_ohm find rxo8 at=2e6
meas ac k1_xz_err_dc_pct find g7e at=1e3
meas ac k3p5_xz_err_dc_pct find g8e at=1e3
* C, D: Z admittance (current out of the source into Z is -i(vz))
let yz3 = -i(vz3)
let yz4 = -i(vz4)
let rz3 = 1e-6/real(yz3)
let rz4 = 1e-6/real(yz4)
let cz3 = imag(yz3)/w
let cz4 = imag(yz4)/w
meas ac k1_rout_mohm find rz3 at=1e3
meas ac k3p5_rout_mohm find rz4 at=1e3
meas ac k1_cz_f find cz3 at=2e6
meas ac k3p5_cz_f find cz4 at=2e6
* P: Z- against Z+ (both currents out of the pins into VB; Z- = -Z+ ideally)
let gzn = -i(vznp)/i(vzpp)
let gzne = 100*(mag(gzn) - 1)
let gznp = 180/pi*ph(gzn)
meas ac zn_gain_err_pct find gzne at=2e6
meas ac zn_phase_deg find gznp at=2e6
meas ac zn_gain_err_dc_pct find gzne at=1e3
* Q: Z- admittance
let yzn = -i(vznq)
let rzn = 1e-6/real(yzn)
let czn = imag(yzn)/w
meas ac zn_rout_mohm find rzn at=1e3
meas ac zn_cz_f find czn at=2e6
let k1_cy_ff = 1e15*k1_cy_ff_f
let k3p5_cy_ff = 1e15*k3p5_cy_ff_f
let k1_cz_ff = 1e15*k1_cz_f
let k3p5_cz_ff = 1e15*k3p5_cz_f
let zn_cz_ff = 1e15*zn_cz_f
echo "k1_xz_err_pct = $&k1_xz_err_pct"
echo "k1_xz_phase_deg = $&k1_xz_phase_deg"
echo "k1_xz_err_dc_pct = $&k1_xz_err_dc_pct"
echo "k3p5_xz_err_pct = $&k3p5_xz_err_pct"
echo "k3p5_xz_phase_deg = $&k3p5_xz_phase_deg"
echo "k3p5_xz_err_dc_pct = $&k3p5_xz_err_dc_pct"
echo "k1_gain_err_pct = $&k1_gain_err_pct"
echo "k1_phase_deg = $&k1_phase_deg"
echo "k1_gm_err_pct = $&k1_gm_err_pct"
echo "k1_gm_phase_deg = $&k1_gm_phase_deg"
echo "k1_rx_ohm = $&k1_rx_ohm"
echo "k1_yx_ohm = $&k1_yx_ohm"
echo "k1_rout_mohm = $&k1_rout_mohm"
echo "k1_cy_ff = $&k1_cy_ff"
echo "k1_cz_ff = $&k1_cz_ff"
echo "k3p5_gain_err_pct = $&k3p5_gain_err_pct"
echo "k3p5_phase_deg = $&k3p5_phase_deg"
echo "k3p5_gm_err_pct = $&k3p5_gm_err_pct"
echo "k3p5_gm_phase_deg = $&k3p5_gm_phase_deg"
echo "k3p5_rx_ohm = $&k3p5_rx_ohm"
echo "k3p5_yx_ohm = $&k3p5_yx_ohm"
echo "k3p5_rout_mohm = $&k3p5_rout_mohm"
echo "k3p5_cy_ff = $&k3p5_cy_ff"
echo "k3p5_cz_ff = $&k3p5_cz_ff"
echo "zn_gain_err_pct = $&zn_gain_err_pct"
echo "zn_phase_deg = $&zn_phase_deg"
echo "zn_gain_err_dc_pct = $&zn_gain_err_dc_pct"
echo "zn_rout_mohm = $&zn_rout_mohm"
echo "zn_cz_ff = $&zn_cz_ff"

* each noise run leaves its spectrum plot and then its integrated plot: the spectrum is the previous one
noise v(nz5) Vy5 lin 3 1e6 3e6
setplot previous
* three points 1, 2, 3 MHz: the middle one is 2 MHz; the worst of the three is printed too
let k1_noise_pa = 1e12*onoise_spectrum[1]
let k1_noise_max_pa = 1e12*vecmax(onoise_spectrum)
echo "k1_noise_max_pa = $&k1_noise_max_pa"
echo "k1_noise_pa = $&k1_noise_pa"
noise v(nz6) Vy6 lin 3 1e6 3e6
setplot previous
let k3p5_noise_pa = 1e12*onoise_spectrum[1]
let k3p5_noise_max_pa = 1e12*vecmax(onoise_spectrum)
echo "k3p5_noise_max_pa = $&k3p5_noise_max_pa"
echo "k3p5_noise_pa = $&k3p5_noise_pa"

tran 5n 3u
meas tran idd1 avg i(vd1) from=2u to=3u
meas tran idd2 avg i(vd2) from=2u to=3u
meas tran iddp avg i(vdp) from=2u to=3u
meas tran idds avg i(vds) from=2u to=3u
let idd_16_ua = 1e6*idds
let k1_idd_ua = 1e6*idd1
let k3p5_idd_ua = 1e6*idd2
let zn_idd_ua = 1e6*iddp
echo "k1_idd_ua = $&k1_idd_ua"
echo "k3p5_idd_ua = $&k3p5_idd_ua"
echo "zn_idd_ua = $&zn_idd_ua"
echo "idd_16_ua = $&idd_16_ua"
.endc
.end
