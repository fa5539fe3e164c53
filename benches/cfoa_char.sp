cfoa_char: CFOA at k = 1 (R_X 15 k) and k = 3.5 (R_X 7.5 k): X-to-Z gain and phase, r_X, Z output, offset, Y and Z capacitance, Z noise, supply current
* Figures (one set per k, prefixes k1_ and k3p5_), all at 2 MHz unless named otherwise:
*   gain_err_pct  |i_Z / i_X| - 1 (i_X: current out of X into R_X), in %
*   phase_deg     phase of i_Z / i_X (negative = lag)
*   gm_err_pct, gm_phase_deg   i_Z * R_X / v_Y against 1 (includes r_X and the X load)
*   rx_ohm        |v_Y - v_X| / |i_X|: the X node's own output impedance
*   rout_mohm     Z output resistance at 1 kHz;  cz_ff  Z output capacitance
*   offset_mv     v_X - v_Y at the operating point, Y at VB
*   cy_ff         Y input capacitance
*   noise_pa      Z output current noise (pA/rtHz), noiseless R_X and source: CFOA alone, incl. X-Y noise / R_X
*   idd_ua        the instance's supply current (W included; kw = 1 at k = 1, kw = 0.2 at k = 3.5)
* R_X are rppd (w = 0.5u) to VB; Z returns to VB through 0 V sensors. VB is ideal here (VB buffer is another block).

.options method=gear reltol=1e-4 sparse

Vsup vdd 0 {vdd}
Vvb  vb  0 {vdd/2}
Ven  en  0 {vdd}
Venb enb 0 0

* ---- bench-only stand-in for ip/bias.sp: diode-connected unit devices fed from ideal 5 uA sources ----
* vbn: NMOS unit 2u/1u sinks 5 uA; vcn: NMOS 2u/1u cascode gate with its source at 0.15 V (unit VDS 0.15 V)
Ibn  vdd vbn 5u
XBN  vbn vbn 0   0   sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Ibcn vdd vcn 5u
Vscn scn 0 0.15
XBCN vcn vcn scn 0   sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Ibp  vbp 0   5u
XBP  vbp vbp vdd vdd sg13_lv_pmos w=6u l=1u as=1.8p ad=1.8p ps=12.6u pd=12.6u
Ibcp vcp 0   5u
Vscp vdd scp 0.15
XBCP vcp vcp scp vdd sg13_lv_pmos w=6u l=1u as=1.8p ad=1.8p ps=12.6u pd=12.6u
* stand-in lines decoupled so that the DUTs do not talk through them (the bias block's own noise and
* impedance are its bench's business)
Cbn vbn 0 1n
Ccn vcn 0 1n
Cbp vbp vdd 1n
Ccp vcp vdd 1n

* ---- A: k = 1, R_X 15 k, W on 2 pF (kw = 1): AC from Y through 1 kOhm ----
Vd1  vdd  vdd1 0
Vy1  ys1  vb   dc 0 ac 1
Ry1  ys1  y1   1k
Vyi1 y1   y1p  0
XA   y1p x1 z1 w1 en enb vbn vbp vcn vcp vdd1 0 cfoa k=1 kw=1
Vxi1 x1   x1r  0
XRX1 x1r  vb   0 rppd w=0.5u l=28.91u b=0
Vzi1 z1   vb   0
CW1  w1   0    2p

* ---- B: k = 3.5, R_X 7.5 k, W open (kw = 0.2) ----
Vd2  vdd  vdd2 0
Vy2  ys2  vb   dc 0 ac 1
Ry2  ys2  y2   1k
Vyi2 y2   y2p  0
XB   y2p x2 z2 w2 en enb vbn vbp vcn vcp vdd2 0 cfoa k=3.5 kw=0.2
Vxi2 x2   x2r  0
XRX2 x2r  vb   0 rppd w=0.5u l=14.32u b=0
Vzi2 z2   vb   0

* ---- C, D: Z output admittance (Y held at VB through 1 kOhm, Z driven) ----
Ry3  vb   y3   1k
XC   y3 x3 z3 w3 en enb vbn vbp vcn vcp vdd 0 cfoa k=1 kw=1
XRX3 x3   vb   0 rppd w=0.5u l=28.91u b=0
Vz3  z3   vb   dc 0 ac 1
CW3  w3   0    2p
Ry4  vb   y4   1k
XD   y4 x4 z4 w4 en enb vbn vbp vcn vcp vdd 0 cfoa k=3.5 kw=0.2
XRX4 x4   vb   0 rppd w=0.5u l=14.32u b=0
Vz4  z4   vb   dc 0 ac 1

* ---- E, F: Z noise; R_X and the Y source are noiseless so that only the CFOA counts ----
Vy5  ys5  vb   dc 0 ac 1
Ry5  ys5  y5   1k noisy=0
XE   y5 x5 z5 w5 en enb vbn vbp vcn vcp vdd 0 cfoa k=1 kw=1
RX5  x5   vb   15k noisy=0
Vzi5 z5   vb   0
CW5  w5   0    2p
Hn5  nz5  0    Vzi5 1
Vy6  ys6  vb   dc 0 ac 1
Ry6  ys6  y6   1k noisy=0
XF   y6 x6 z6 w6 en enb vbn vbp vcn vcp vdd 0 cfoa k=3.5 kw=0.2
RX6  x6   vb   7.5k noisy=0
Vzi6 z6   vb   0
Hn6  nz6  0    Vzi6 1

.control
set wr_singlescale
op
let k1_offset_mv = 1000*(v(x1) - v(y1p))
let k3p5_offset_mv = 1000*(v(x2) - v(y2p))
let k1_rx_dc_ohm = (v(x1r) - v(vb))/i(vxi1)
echo "k1_offset_mv = $&k1_offset_mv"
echo "k3p5_offset_mv = $&k3p5_offset_mv"
echo "k1_op_x = $&v(x1)  k1_op_z = $&v(z1)  k1_op_w = $&v(w1)  k1_op_o = $&v(xa.xc.o)"
echo "k1_rx15k_dc_ohm = $&k1_rx_dc_ohm"
echo "k3p5_op_x = $&v(x2)  k3p5_op_z = $&v(z2)  k3p5_op_w = $&v(w2)  k3p5_op_o = $&v(xb.xc.o) f1 = $&v(xb.xc.f1) p2 = $&v(xb.xc.p2) tl = $&v(xb.xc.tl)"

ac dec 40 1k 1g
let f = frequency
let w = 2*pi*f
* A, k = 1
let g1 = i(vzi1)/i(vxi1)
let g1e = 100*(mag(g1) - 1)
let g1p = 180/pi*ph(g1)
let t1 = i(vzi1)*15k/v(y1p)
let t1e = 100*(mag(t1) - 1)
let t1p = 180/pi*ph(t1)
let rx1 = mag((v(y1p) - v(x1))/i(vxi1))
let cy1 = imag(i(vyi1)/v(y1p))/w
meas ac k1_gain_err_pct find g1e at=2e6
meas ac k1_phase_deg find g1p at=2e6
meas ac k1_gm_err_pct find t1e at=2e6
meas ac k1_gm_phase_deg find t1p at=2e6
meas ac k1_rx_ohm find rx1 at=2e6
meas ac k1_cy_ff_f find cy1 at=2e6
* B, k = 3.5
let g2 = i(vzi2)/i(vxi2)
let g2e = 100*(mag(g2) - 1)
let g2p = 180/pi*ph(g2)
let t2 = i(vzi2)*7.5k/v(y2p)
let t2e = 100*(mag(t2) - 1)
let t2p = 180/pi*ph(t2)
let rx2 = mag((v(y2p) - v(x2))/i(vxi2))
let cy2 = imag(i(vyi2)/v(y2p))/w
meas ac k3p5_gain_err_pct find g2e at=2e6
meas ac k3p5_phase_deg find g2p at=2e6
meas ac k3p5_gm_err_pct find t2e at=2e6
meas ac k3p5_gm_phase_deg find t2p at=2e6
meas ac k3p5_rx_ohm find rx2 at=2e6
meas ac k3p5_cy_ff_f find cy2 at=2e6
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
echo "k1_gain_err_pct = $&k1_gain_err_pct"
echo "k1_phase_deg = $&k1_phase_deg"
echo "k1_gm_err_pct = $&k1_gm_err_pct"
echo "k1_gm_phase_deg = $&k1_gm_phase_deg"
echo "k1_rx_ohm = $&k1_rx_ohm"
echo "k1_rout_mohm = $&k1_rout_mohm"
echo "k1_cy_ff = $&k1_cy_ff"
echo "k1_cz_ff = $&k1_cz_ff"
echo "k3p5_gain_err_pct = $&k3p5_gain_err_pct"
echo "k3p5_phase_deg = $&k3p5_phase_deg"
echo "k3p5_gm_err_pct = $&k3p5_gm_err_pct"
echo "k3p5_gm_phase_deg = $&k3p5_gm_phase_deg"
echo "k3p5_rx_ohm = $&k3p5_rx_ohm"
echo "k3p5_rout_mohm = $&k3p5_rout_mohm"
echo "k3p5_cy_ff = $&k3p5_cy_ff"
echo "k3p5_cz_ff = $&k3p5_cz_ff"

noise v(nz5) Vy5 lin 3 1.9e6 2.1e6
setplot noise1
* three points 1.9, 2.0, 2.1 MHz: the middle one is 2 MHz
let k1_noise_pa = 1e12*onoise_spectrum[1]
echo "k1_noise_pa = $&k1_noise_pa"
noise v(nz6) Vy6 lin 3 1.9e6 2.1e6
setplot noise3
let k3p5_noise_pa = 1e12*onoise_spectrum[1]
echo "k3p5_noise_pa = $&k3p5_noise_pa"

tran 5n 3u
meas tran idd1 avg i(vd1) from=2u to=3u
meas tran idd2 avg i(vd2) from=2u to=3u
let k1_idd_ua = 1e6*idd1
let k3p5_idd_ua = 1e6*idd2
echo "k1_idd_ua = $&k1_idd_ua"
echo "k3p5_idd_ua = $&k3p5_idd_ua"
.endc
.end
