cfoa_char: CFOA at k = 1 (R_X 15 k) and k = 3.5 (R_X 7.5 k): X-to-Z gain and phase, r_X, Z output, offset, Y and Z capacitance, Z noise, supply current
* Figures (one set per k, prefixes k1_ and k3p5_), all at 2 MHz unless named otherwise:
*   gain_err_pct  |i_Z / i_X| - 1 (i_X: current out of X into R_X), in %
*   phase_deg     phase of i_Z / i_X (negative = lag)
*   gm_err_pct, gm_phase_deg   i_Z * R_X / v_Y against 1 (includes r_X and the X load)
*   xz_err_pct, xz_phase_deg   Z current against a current injected into X (a coupler's path), gain -1
*   xz_err_dc_pct the same at 1 kHz
*   rx_ohm        the X node's own output impedance (Y at VB), R_X taken out
*   yx_ohm        |v_Y - v_X| / |i_X| with Y driven: the series resistance that R_X sees
*   rout_mohm     Z output resistance at 1 kHz;  cz_ff  Z output capacitance
*   offset_mv     v_X - v_Y at the operating point, Y at VB
*   cy_ff         Y input capacitance
*   noise_pa      Z output current noise at 2 MHz (pA/rtHz), noiseless R_X and Y source: the CFOA alone,
*                 incl. X-Y noise / R_X (bias lines decoupled: the bias block's noise is its own);
*   noise_max_pa  the worst of 1, 2 and 3 MHz
*   idd_16_ua     the sixteen CFOAs of the filter with their k (sum of k 33.5), idle, W used on M3 only
*   idd_ua        the instance's supply current (W included; kw = 1 on 2 pF at k = 1, kw = 0.5 open at k = 3.5)
* R_X are rppd (w = 0.5u) to VB; Z returns to VB through 0 V sensors. VB is ideal here (VB buffer is another block).

.options method=gear reltol=1e-4 sparse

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

* ---- A: k = 1, R_X 15 k, W on 2 pF (kw = 1): AC from Y through 1 kOhm ----
Vd1  vdd  vdd1 0
Vy1  ys1  vb   dc 0 ac 1
Ry1  ys1  y1   1k
Vyi1 y1   y1p  0
XSa  vbna vbpa vcna vcpa vdd biasstub
XA   y1p x1 z1 w1 en enb vbna vbpa vcna vcpa vdd1 0 cfoa k=1 kw=1
Vxi1 x1   x1r  0
XRX1 x1r  vb   0 rppd w=0.5u l=29.26u b=0
Vzi1 z1   vb   0
CW1  w1   0    2p

* ---- B: k = 3.5, R_X 7.5 k, W open (kw = 0.2) ----
Vd2  vdd  vdd2 0
Vy2  ys2  vb   dc 0 ac 1
Ry2  ys2  y2   1k
Vyi2 y2   y2p  0
XSb  vbnb vbpb vcnb vcpb vdd biasstub
XB   y2p x2 z2 w2 en enb vbnb vbpb vcnb vcpb vdd2 0 cfoa k=3.5 kw=0.5
Vxi2 x2   x2r  0
XRX2 x2r  vb   0 rppd w=0.5u l=14.63u b=0
Vzi2 z2   vb   0

* ---- C, D: Z output admittance (Y held at VB through 1 kOhm, Z driven) ----
Ry3  vb   y3   1k
XSc  vbnc vbpc vcnc vcpc vdd biasstub
XC   y3 x3 z3 w3 en enb vbnc vbpc vcnc vcpc vdd 0 cfoa k=1 kw=1
XRX3 x3   vb   0 rppd w=0.5u l=29.26u b=0
Vz3  z3   vb   dc 0 ac 1
CW3  w3   0    2p
Ry4  vb   y4   1k
XSd  vbnd vbpd vcnd vcpd vdd biasstub
XD   y4 x4 z4 w4 en enb vbnd vbpd vcnd vcpd vdd 0 cfoa k=3.5 kw=0.5
XRX4 x4   vb   0 rppd w=0.5u l=14.63u b=0
Vz4  z4   vb   dc 0 ac 1

* ---- G, H: X-to-Z current gain: 1 A (AC) injected into X, as a coupler's Z does; Y at VB ----
XSg  vbng vbpg vcng vcpg vdd biasstub
Ry7  vb   y7   1k
XG   y7 x7 z7 w7 en enb vbng vbpg vcng vcpg vdd 0 cfoa k=1 kw=1
XRX7 x7   vb   0 rppd w=0.5u l=29.26u b=0
Ii7  0    x7   dc 0 ac 1
Vzi7 z7   vb   0
CW7  w7   0    2p
XSh  vbnh vbph vcnh vcph vdd biasstub
Ry8  vb   y8   1k
XH   y8 x8 z8 w8 en enb vbnh vbph vcnh vcph vdd 0 cfoa k=3.5 kw=0.5
XRX8 x8   vb   0 rppd w=0.5u l=14.63u b=0
Ii8  0    x8   dc 0 ac 1
Vzi8 z8   vb   0

* ---- E, F: Z noise; R_X and the Y source are noiseless so that only the CFOA counts ----
Vy5  ys5  vb   dc 0 ac 1
Ry5  ys5  y5   1k noisy=0
XSe  vbne vbpe vcne vcpe vdd biasstub
* the noise DUT's bias lines are decoupled: the bias block's noise is its own bench's business
Cde1 vbne 0 1n
Cde2 vcne 0 1n
Cde3 vbpe vdd 1n
Cde4 vcpe vdd 1n
XE   y5 x5 z5 w5 en enb vbne vbpe vcne vcpe vdd 0 cfoa k=1 kw=1
RX5  x5   vb   15k noisy=0
Vzi5 z5   vb   0
CW5  w5   0    2p
Hn5  nz5  0    Vzi5 1
Vy6  ys6  vb   dc 0 ac 1
Ry6  ys6  y6   1k noisy=0
XSf  vbnf vbpf vcnf vcpf vdd biasstub
* the noise DUT's bias lines are decoupled: the bias block's noise is its own bench's business
Cdf1 vbnf 0 1n
Cdf2 vcnf 0 1n
Cdf3 vbpf vdd 1n
Cdf4 vcpf vdd 1n
XF   y6 x6 z6 w6 en enb vbnf vbpf vcnf vcpf vdd 0 cfoa k=3.5 kw=0.5
RX6  x6   vb   7.5k noisy=0
Vzi6 z6   vb   0
Hn6  nz6  0    Vzi6 1

* ---- S: the filter's sixteen CFOAs at idle (Y at VB, Z into VB), one supply: the CFOA share of the
* supply budget. W: kw = 1 on 2 pF for M3I and M3Q, kw = 0.5 (open) elsewhere ----
XSs  vbns vbps vcns vcps vdd biasstub
Vds  vdd  vdds 0
XSm1i vb xsm1i vb wsm1i en enb vbns vbps vcns vcps vdds 0 cfoa k=3.5 kw=0.5
XRSm1i xsm1i vb 0 rppd w=0.5u l=14.63u b=0
XSm1q vb xsm1q vb wsm1q en enb vbns vbps vcns vcps vdds 0 cfoa k=2 kw=0.5
XRSm1q xsm1q vb 0 rppd w=0.5u l=14.63u b=0
XSm2i vb xsm2i vb wsm2i en enb vbns vbps vcns vcps vdds 0 cfoa k=4.5 kw=0.5
XRSm2i xsm2i vb 0 rppd w=0.5u l=29.26u b=0
XSm2q vb xsm2q vb wsm2q en enb vbns vbps vcns vcps vdds 0 cfoa k=1.5 kw=0.5
XRSm2q xsm2q vb 0 rppd w=0.5u l=29.26u b=0
XSm3i vb xsm3i vb wsm3i en enb vbns vbps vcns vcps vdds 0 cfoa k=2 kw=1
XRSm3i xsm3i vb 0 rppd w=0.5u l=29.26u b=0
CWSm3i wsm3i 0 2p
XSm3q vb xsm3q vb wsm3q en enb vbns vbps vcns vcps vdds 0 cfoa k=1 kw=1
XRSm3q xsm3q vb 0 rppd w=0.5u l=29.26u b=0
CWSm3q wsm3q 0 2p
XSf2i vb xsf2i vb wsf2i en enb vbns vbps vcns vcps vdds 0 cfoa k=1 kw=0.5
XRSf2i xsf2i vb 0 rppd w=0.5u l=29.26u b=0
XSf2q vb xsf2q vb wsf2q en enb vbns vbps vcns vcps vdds 0 cfoa k=1 kw=0.5
XRSf2q xsf2q vb 0 rppd w=0.5u l=29.26u b=0
XSf3i vb xsf3i vb wsf3i en enb vbns vbps vcns vcps vdds 0 cfoa k=1 kw=0.5
XRSf3i xsf3i vb 0 rppd w=0.5u l=29.26u b=0
XSf3q vb xsf3q vb wsf3q en enb vbns vbps vcns vcps vdds 0 cfoa k=1 kw=0.5
XRSf3q xsf3q vb 0 rppd w=0.5u l=29.26u b=0
XSk1i vb xsk1i vb wsk1i en enb vbns vbps vcns vcps vdds 0 cfoa k=2.5 kw=0.5
XRSk1i xsk1i vb 0 rppd w=0.5u l=14.48u b=0
XSk1q vb xsk1q vb wsk1q en enb vbns vbps vcns vcps vdds 0 cfoa k=2.5 kw=0.5
XRSk1q xsk1q vb 0 rppd w=0.5u l=14.48u b=0
XSk2i vb xsk2i vb wsk2i en enb vbns vbps vcns vcps vdds 0 cfoa k=3.5 kw=0.5
XRSk2i xsk2i vb 0 rppd w=0.5u l=7.24u b=0
XSk2q vb xsk2q vb wsk2q en enb vbns vbps vcns vcps vdds 0 cfoa k=3.5 kw=0.5
XRSk2q xsk2q vb 0 rppd w=0.5u l=7.24u b=0
XSk3i vb xsk3i vb wsk3i en enb vbns vbps vcns vcps vdds 0 cfoa k=1.5 kw=0.5
XRSk3i xsk3i vb 0 rppd w=0.5u l=14.48u b=0
XSk3q vb xsk3q vb wsk3q en enb vbns vbps vcns vcps vdds 0 cfoa k=1.5 kw=0.5
XRSk3q xsk3q vb 0 rppd w=0.5u l=14.48u b=0

.control
set wr_singlescale
op
let k1_offset_mv = 1000*(v(x1) - v(y1p))
let k3p5_offset_mv = 1000*(v(x2) - v(y2p))
echo "k1_offset_mv = $&k1_offset_mv"
echo "k3p5_offset_mv = $&k3p5_offset_mv"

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
let k1_cy_ff = 1e15*k1_cy_ff_f
let k3p5_cy_ff = 1e15*k3p5_cy_ff_f
let k1_cz_ff = 1e15*k1_cz_f
let k3p5_cz_ff = 1e15*k3p5_cz_f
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

noise v(nz5) Vy5 lin 3 1e6 3e6
setplot noise1
* three points 1, 2, 3 MHz: the middle one is 2 MHz; the worst of the three is printed too
let k1_noise_pa = 1e12*onoise_spectrum[1]
let k1_noise_max_pa = 1e12*vecmax(onoise_spectrum)
echo "k1_noise_max_pa = $&k1_noise_max_pa"
echo "k1_noise_pa = $&k1_noise_pa"
noise v(nz6) Vy6 lin 3 1e6 3e6
setplot noise3
let k3p5_noise_pa = 1e12*onoise_spectrum[1]
let k3p5_noise_max_pa = 1e12*vecmax(onoise_spectrum)
echo "k3p5_noise_max_pa = $&k3p5_noise_max_pa"
echo "k3p5_noise_pa = $&k3p5_noise_pa"

tran 5n 3u
meas tran idd1 avg i(vd1) from=2u to=3u
meas tran idd2 avg i(vd2) from=2u to=3u
meas tran idds avg i(vds) from=2u to=3u
let idd_16_ua = 1e6*idds
let k1_idd_ua = 1e6*idd1
let k3p5_idd_ua = 1e6*idd2
echo "k1_idd_ua = $&k1_idd_ua"
echo "k3p5_idd_ua = $&k3p5_idd_ua"
echo "idd_16_ua = $&idd_16_ua"
.endc
.end
