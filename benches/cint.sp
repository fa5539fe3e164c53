* ==================================================================================================
* cint.sp: transconductances of the three sections at 2 MHz
* ==================================================================================================
* each section alone, its nodes held at VB by sources carrying the AC drive; bench VBs
*   run 1: AC on y_kI, current into N_kI: g_MI (ideally +1/R_X)     run 3: AC on N_kQ, into N_kI: g_I (-1/R_IF,k)
*   run 2: AC on y_kQ, current into N_kQ: g_MQ                      run 4: AC on N_kI, into N_kQ: g_Q (+1/R_IF,k)
* figures per section k (degrees positive for a lag):
*   lag_i_deg_k, lag_q_deg_k     -arg(g_M)
*   xlag_i_deg_k, xlag_q_deg_k   -arg(-g_I), -arg(g_Q)
*   xgain_err_pct_k              100 (|g_I| / |g_Q| - 1);  xphase_err_deg_k  arg(-g_I) - arg(g_Q)
*   mgain_err_pct_k              100 (|g_MI| / |g_MQ| - 1)
.include $ROOT/benches/bench.inc
.include $ROOT/ip/cint1.sp
.include $ROOT/ip/cint2.sp
.include $ROOT/ip/cint3.sp

.csparam opguard = 0
.csparam oppoint = 1
Venl enl 0 {vdd}
Vprel prel 0 0
XBIAS ibias en enb vbn vbp vcn vcp vdd 0 bias
Vvbi vbi 0 {vdd/2}
Vvbq vbq 0 {vdd/2}
* ---- section 1
Vy1I y1I 0 dc {vdd/2} ac 0
Vy1Q y1Q 0 dc {vdd/2} ac 0
Vn1I n1I 0 dc {vdd/2} ac 0
Vn1Q n1Q 0 dc {vdd/2} ac 0
XS1 y1I y1Q x1I x1Q n1I n1Q vbi vbq pre preb en enb vbn vbp vcn vcp vdd 0 cint1
* ---- section 2
Vy2I y2I 0 dc {vdd/2} ac 0
Vy2Q y2Q 0 dc {vdd/2} ac 0
Vn2I n2I 0 dc {vdd/2} ac 0
Vn2Q n2Q 0 dc {vdd/2} ac 0
XS2 y2I y2Q x2I x2Q n2I n2Q vbi vbq pre preb en enb vbn vbp vcn vcp vdd 0 cint2
* ---- section 3 (W outputs into the 2 pF next stages)
Vy3I y3I 0 dc {vdd/2} ac 0
Vy3Q y3Q 0 dc {vdd/2} ac 0
Vn3I n3I 0 dc {vdd/2} ac 0
Vn3Q n3Q 0 dc {vdd/2} ac 0
XS3 y3I y3Q x3I x3Q n3I n3Q w3I w3Q vbi vbq pre preb en enb vbn vbp vcn vcp vdd 0 cint3
CL3I w3I 0 2p
CL3Q w3Q 0 2p

.control
* i(V) is the current from the node into the source's + terminal: what the section delivers into the node
alter @Vy1I[acmag] = 1
alter @Vy2I[acmag] = 1
alter @Vy3I[acmag] = 1
ac lin 1 2Meg 2Meg
let gmi1 = i(Vn1I)
let gmi2 = i(Vn2I)
let gmi3 = i(Vn3I)
alter @Vy1I[acmag] = 0
alter @Vy2I[acmag] = 0
alter @Vy3I[acmag] = 0
alter @Vy1Q[acmag] = 1
alter @Vy2Q[acmag] = 1
alter @Vy3Q[acmag] = 1
ac lin 1 2Meg 2Meg
let gmq1 = i(Vn1Q)
let gmq2 = i(Vn2Q)
let gmq3 = i(Vn3Q)
alter @Vy1Q[acmag] = 0
alter @Vy2Q[acmag] = 0
alter @Vy3Q[acmag] = 0
alter @Vn1Q[acmag] = 1
alter @Vn2Q[acmag] = 1
alter @Vn3Q[acmag] = 1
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
let k = 1
while k <= 3
  if k = 1
    let gmi = ac1.gmi1
    let gmq = ac2.gmq1
    let gi = ac3.gi1
    let gq = gq1
  end
  if k = 2
    let gmi = ac1.gmi2
    let gmq = ac2.gmq2
    let gi = ac3.gi2
    let gq = gq2
  end
  if k = 3
    let gmi = ac1.gmi3
    let gmq = ac2.gmq3
    let gi = ac3.gi3
    let gq = gq3
  end
  if real(gi) >= 0
    echo "cint: the I cross term has the wrong sign in section $&k"
    quit 1
  end
  if real(gq) <= 0
    echo "cint: the Q cross term has the wrong sign in section $&k"
    quit 1
  end
  if real(gmi) <= 0
    echo "cint: the I main has the wrong sign in section $&k"
    quit 1
  end
  if real(gmq) <= 0
    echo "cint: the Q main has the wrong sign in section $&k"
    quit 1
  end
  let lag_i = -cph(gmi) * 180 / pi
  let lag_q = -cph(gmq) * 180 / pi
  let xlag_i = -cph(-gi) * 180 / pi
  let xlag_q = -cph(gq) * 180 / pi
  let gerr = 100 * (mag(gi) / mag(gq) - 1)
  let perr = xlag_q - xlag_i
  let merr = 100 * (mag(gmi) / mag(gmq) - 1)
  echo "lag_i_deg_$&k = $&lag_i"
  echo "lag_q_deg_$&k = $&lag_q"
  echo "xlag_i_deg_$&k = $&xlag_i"
  echo "xlag_q_deg_$&k = $&xlag_q"
  echo "xgain_err_pct_$&k = $&gerr"
  echo "xphase_err_deg_$&k = $&perr"
  echo "mgain_err_pct_$&k = $&merr"
  let k = k + 1
end
.endc
.end
