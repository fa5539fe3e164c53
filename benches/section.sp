section: section 1 alone (cint1), its wanted response at the I and Q nodes
* Section 1 with its loss Ro and its couplers and no leapfrog feedback is a complex one-pole band-pass,
*   s C1 v1 = 2G vin - G v1 - j w_IF C1 v1,   |v1 / vin| = 2 / |1 + j (w - w_IF) Ro C1|,
* centred near w_IF, -3 dB edges near f_IF -+ 1/(2 pi Ro C1), 6 dB of peak gain; the lead resistor R_S and
* the CCIIs' lag move its centre (architecture section 6).
* I and Q from 1 kOhm sources at VDD/2, Q at -90 degrees (Q lags I: the wanted, positive-frequency band).
* Each node is loaded as the filter loads it (ip/filter.sp, ip/cint2.sp):
*   N1I, N1Q  the Y gate of the next section's main (ccii k = 4.5, its R_X of 15 kOhm rppd to VB, its Z
*             into VB) and the estimated wire to section 2 (20 fF)
*   X1I, X1Q  the Z of the F2 feedback ccii (k = 1, Y at VB, its R_X of 15 kOhm rppd to VB: no leapfrog
*             feedback) and the estimated wire (10 fF)
* VB_I and VB_Q come from two vbbuf buffers, each on its own vbref (as ip/core.sp), the bias lines from
* the bias block on the include's 10 uA reference (benches/bench.inc); en high, pre low (after ready).
* The environment is wrapped as XDUT so that the include's guard checks the references (xdut.refi,
* xdut.refq) at the operating point. cint1 comes from ip/cint1.sp here; a configuration that lists cint1
* with its layout drops this include and simulates the extracted section in its place.
* The deck writes section_ac.txt (|v(n1I)|, |v(n1Q)| against f); measure/section.py prints centre_mhz
* once for the I node and once for the Q node, and, as information, each node's peak gain and edges.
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

.control
save v(n1I) v(n1Q)
ac dec 200 100k 20Meg
wrdata section_ac.txt mag(v(n1I)) mag(v(n1Q))
.endc
.end
