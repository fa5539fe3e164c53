godualiffilter complex integrators: the two cross terms of each section at 2 MHz
* Design review finding 7: the I-path coupler K_kI injects into the X node of the main M_kI and so passes its
* X-to-Z path, while K_kQ drives node N_kQ directly. The two cross terms must agree within 0.5 % and 1 degree
* at 2 MHz. Each section is placed alone with its integrating nodes held at VB by sources that carry the AC
* drive and measure the current the section delivers into the node:
*   run 1: AC on N_kQ, current into N_kI:  g_I = i / v, ideally -1/R_IF,k
*   run 2: AC on N_kI, current into N_kQ:  g_Q = i / v, ideally +1/R_IF,k
* Printed per section k: xg_i_us_k, xg_q_us_k (magnitudes), xgain_err_pct_k = 100 (|g_I|/|g_Q| - 1),
* xphase_err_deg_k = arg(-g_I) - arg(g_Q). Y inputs and X nodes carry no other block (F2, F3 left out).
* VB_I and VB_Q are bench sources at VDD/2 here; the bias is the real block from the 10 uA reference.
.include $ROOT/ip/cint.sp

vdd vdd 0 {vdd}
* bench reference: 10 uA out of vdd into ibias through a kit PMOS mirror (real compliance); its diode side
* runs from a separate bench supply so that only the 10 uA is counted in vdd's current
vddr vddr 0 {vdd}
Irf pdr 0 10u
XPRD pdr pdr vddr vddr sg13_lv_pmos w=6u l=2u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
XPRS ibias pdr vdd vdd sg13_lv_pmos w=6u l=2u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
Ven enl 0 {vdd}
Vpre prel 0 0
XBE en enl vdd 0 sg13g2_buf_2
XIE enb enl vdd 0 sg13g2_inv_2
XBP pre prel vdd 0 sg13g2_buf_2
XIP preb prel vdd 0 sg13g2_inv_2
XBIAS ibias en enb vbn vbp vcn vcp vdd 0 bias
Vvbi vbi 0 {vdd/2}
Vvbq vbq 0 {vdd/2}
* section 1
Vy1I y1I 0 {vdd/2}
Vy1Q y1Q 0 {vdd/2}
Vn1I n1I 0 dc {vdd/2} ac 0
Vn1Q n1Q 0 dc {vdd/2} ac 1
XS1 y1I y1Q x1I x1Q n1I n1Q w1I w1Q vbi vbq pre preb en enb vbn vbp vcn vcp vdd 0 cint1
* section 2
Vy2I y2I 0 {vdd/2}
Vy2Q y2Q 0 {vdd/2}
Vn2I n2I 0 dc {vdd/2} ac 0
Vn2Q n2Q 0 dc {vdd/2} ac 1
XS2 y2I y2Q x2I x2Q n2I n2Q w2I w2Q vbi vbq pre preb en enb vbn vbp vcn vcp vdd 0 cint2
* section 3 (W outputs into the 2 pF next stages)
Vy3I y3I 0 {vdd/2}
Vy3Q y3Q 0 {vdd/2}
Vn3I n3I 0 dc {vdd/2} ac 0
Vn3Q n3Q 0 dc {vdd/2} ac 1
XS3 y3I y3Q x3I x3Q n3I n3Q w3I w3Q vbi vbq pre preb en enb vbn vbp vcn vcp vdd 0 cint3
CL3I w3I 0 2p
CL3Q w3Q 0 2p

.control
* operating point: iteration, gmin and source stepping, then (where those fail) a 30 us transient
optran 1 1 1 10n 30u 0
ac lin 1 2Meg 2Meg
let gi1 = i(Vn1I)
let gi2 = i(Vn2I)
let gi3 = i(Vn3I)
alter @Vn1Q[acmag] = 0
alter @Vn2Q[acmag] = 0
alter @Vn3Q[acmag] = 0
alter @Vn1I[acmag] = 1
alter @Vn2I[acmag] = 1
alter @Vn3I[acmag] = 1
ac lin 1 2Meg 2Meg
let gq1 = i(Vn1Q)
let gq2 = i(Vn2Q)
let gq3 = i(Vn3Q)
* i(V) is the current from the node into the source's + terminal, i.e. what the section delivers into the node
let k = 1
while k <= 3
  if k = 1
    let gi = ac1.gi1
    let gq = gq1
  end
  if k = 2
    let gi = ac1.gi2
    let gq = gq2
  end
  if k = 3
    let gi = ac1.gi3
    let gq = gq3
  end
  let mi = mag(gi) * 1e6
  let mq = mag(gq) * 1e6
  let gerr = 100 * (mag(gi) / mag(gq) - 1)
  let perr = (cph(-gi) - cph(gq)) * 180 / pi
  if perr > 180
    let perr = perr - 360
  end
  if perr < -180
    let perr = perr + 360
  end
  let re_i = real(gi)
  let re_q = real(gq)
  if re_i >= 0
    echo "cint: I cross term has the wrong sign in section $&k"
    quit 1
  end
  if re_q <= 0
    echo "cint: Q cross term has the wrong sign in section $&k"
    quit 1
  end
  echo "xg_i_us_$&k = $&mi"
  echo "xg_q_us_$&k = $&mq"
  echo "xgain_err_pct_$&k = $&gerr"
  echo "xphase_err_deg_$&k = $&perr"
  let k = k + 1
end
.endc
.end
