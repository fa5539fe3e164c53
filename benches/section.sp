* ==================================================================================================
* section.sp: section 1 alone: wanted response at its nodes
* ==================================================================================================
*   s C1 v1 = 2G vin - G v1 - j w_IF C1 v1:  |v1 / vin| = 2 / |1 + j (w - w_IF) Ro C1|
* drive     I, Q from 1 kOhm at VDD/2, Q at -90 degrees (wanted)
* loads     N1: next main's Y (ccii 4.5 with its R_X), 20 fF wire;  X1: F2's Z (ccii 1, Y at VB), 10 fF
* VBs       two vbbuf on their own vbref; bias block on the 10 uA reference; en high, pre low
* figures   measure/section.py: centre_mhz of the I node and of the Q node; peak gain and edges (info)
* info      XCT, a copy with nodes held at VB (as benches/cint.sp): xgain_err_pct, xphase_err_deg;
*           xy_peak_db_mi, _mq, _ki, _kq: each CCII's largest |v_X / v_Y|, 1 MHz to 1 GHz
* cint1 from ip/cint1.sp; a configuration listing cint1 with its layout simulates the extraction
.include $ROOT/benches/bench.inc
.include $ROOT/ip/cint1.sp
.csparam opguard = 1
.csparam oppoint = 1

Venl enl 0 {vdd}                           ; enabled
Vprel prel 0 0                             ; precharge released
VinI sI 0 dc {vdd/2} ac 1 0                ; I source
VinQ sQ 0 dc {vdd/2} ac 1 -90              ; Q source, lagging I: wanted
RsI  sI inI 1k                             ; source impedance
RsQ  sQ inQ 1k

.subckt sec1 inI inQ n1I n1Q vbi vbq ibias en enb pre preb vdd vss
* ---- bias, references and VB buffers, as ip/core.sp
XBIAS ibias en enb vbn vbp vcn vcp vdd vss bias
XREFI refi pre en vdd vss vbref
XREFQ refq pre en vdd vss vbref
XVBI  refi vbi en enb vbn vbp vdd vss vbbuf
XVBQ  refq vbq en enb vbn vbp vdd vss vbbuf
Cw_vbi vbi vss 200f                                              ; est. wire, as ip/core.sp
Cw_vbq vbq vss 200f
Cw_vbn vbn vss 100f
Cw_vbp vbp vss 100f
Cw_vcn vcn vss 100f
Cw_vcp vcp vss 100f
* ---- the section
XS1 inI inQ x1I x1Q n1I n1Q vbi vbq pre preb en enb vbn vbp vcn vcp vdd vss cint1
* ---- I path loads
XF2I  vbi xf2I x1I opF2I onF2I en enb vbn vbp vcn vcp vdd vss ccii k=1   ; F2I with Y at VB: its Z on X of M1I
XRF2I xf2I vbi vss rppd w=2u l=116.13u b=0                           ; its Ro, to VB_I
XM2I  n1I x2I vbi opM2I onM2I en enb vbn vbp vcn vcp vdd vss ccii k=4.5 ; M2I: Y on N1I, Z into VB_I
XRM2I x2I vbi vss rppd w=2u l=116.13u b=0                            ; its R_X = Ro
Cw_f2I xf2I vss 5f                                                   ; est. wire, as ip/filter.sp
Cw_x1I x1I  vss 10f                                                  ; est. wire: F2's Z to section 1's X
Cw_n1I n1I  vss 20f                                                  ; est. wire: section 1's node to section 2
Cw_x2I x2I  vss 10f                                                  ; est. wire, as ip/cint2.sp
* ---- Q path loads
XF2Q  vbq xf2Q x1Q opF2Q onF2Q en enb vbn vbp vcn vcp vdd vss ccii k=1   ; F2Q with Y at VB
XRF2Q xf2Q vbq vss rppd w=2u l=116.13u b=0                           ; its Ro, to VB_Q
XM2Q  n1Q x2Q vbq opM2Q onM2Q en enb vbn vbp vcn vcp vdd vss ccii k=4.5 ; M2Q: Y on N1Q, Z into VB_Q
XRM2Q x2Q vbq vss rppd w=2u l=116.13u b=0                            ; its R_X = Ro
Cw_f2Q xf2Q vss 5f
Cw_x1Q x1Q  vss 10f
Cw_n1Q n1Q  vss 20f
Cw_x2Q x2Q  vss 10f
.ends sec1

XDUT inI inQ n1I n1Q vbi vbq ibias en enb pre preb vdd 0 sec1

* ---- the cross-term and X-Y copy: nodes and Y inputs held at VB by AC-driven sources
.subckt sec1x ibias en enb pre preb vdd vss ay=0 an=0 bn=0
XBIAS ibias en enb vbn vbp vcn vcp vdd vss bias
Vvbi vbi vss {vdd/2}
Vvbq vbq vss {vdd/2}
Vyi yI vss dc {vdd/2} ac {ay}
Vyq yQ vss dc {vdd/2} ac {ay}
Vni nI vss dc {vdd/2} ac {bn}
Vnq nQ vss dc {vdd/2} ac {an}
XS1 yI yQ xI xQ nI nQ vbi vbq pre preb en enb vbn vbp vcn vcp vdd vss cint1
.ends sec1x
* its own 10 uA reference, mirrored from the include's diode (gate pdr), so that XDUT's is not shared
XPRS2 ibr2 pdr vdd vdd sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPRE2 ibct enb ibr2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCTA ibct en enb pre preb vdd 0 sec1x an=1
XPRS3 ibr3 pdr vdd vdd sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPRE3 ibcb enb ibr3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCTB ibcb en enb pre preb vdd 0 sec1x bn=1
XPRS4 ibr4 pdr vdd vdd sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPRE4 ibcy enb ibr4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCTY ibcy en enb pre preb vdd 0 sec1x ay=1

.control
save v(n1I) v(n1Q) i(v.xcta.vni) i(v.xctb.vnq) v(xcta.xs1.xki) v(xctb.xs1.xkq) v(xcty.xI) v(xcty.xQ)
ac dec 200 100k 20Meg
wrdata section_ac.txt mag(v(n1I)) mag(v(n1Q))
* ---- cross terms at 2 MHz: XCTA drives N1Q (current into N1I: g_I), XCTB drives N1I (into N1Q: g_Q);
*      i(V) is what the section delivers into the node
ac lin 1 2Meg 2Meg
let gi = i(v.xcta.vni)
let gq = i(v.xctb.vnq)
if (real(gi) >= 0) or (real(gq) <= 0)
  echo "section: a cross term has the wrong sign"
  quit 1
end
let xgain_err_pct = 100 * (mag(gi) / mag(gq) - 1)
let xphase_err_deg = (cph(-gi) - cph(gq)) * 180 / pi
echo "xgain_err_pct = $&xgain_err_pct"
echo "xphase_err_deg = $&xphase_err_deg"
* ---- X-Y peaking: the couplers' Y are the driven nodes, the mains' Y the driven inputs (1 V each)
ac dec 50 1Meg 1G
let xy_peak_db_ki = 20 * log10(vecmax(mag(v(xcta.xs1.xki))))
let xy_peak_db_kq = 20 * log10(vecmax(mag(v(xctb.xs1.xkq))))
let xy_peak_db_mi = 20 * log10(vecmax(mag(v(xcty.xI))))
let xy_peak_db_mq = 20 * log10(vecmax(mag(v(xcty.xQ))))
echo "xy_peak_db_mi = $&xy_peak_db_mi"
echo "xy_peak_db_mq = $&xy_peak_db_mq"
echo "xy_peak_db_ki = $&xy_peak_db_ki"
echo "xy_peak_db_kq = $&xy_peak_db_kq"
.endc
.end
