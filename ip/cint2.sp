* ==================================================================================================
* cint2.sp: complex integrator, section 2 (lossless)
* ==================================================================================================
*   s C2 v2 = G v1 - G v3 - j w_IF C2 v2               (F3's -G v3 enters at X of M2)
* as cint1 without loss: main M2 (R_X = Ro), coupler K2 (R_IF2), C2 (four MIM units), switch
* schematic with estimated wire loads
*
* ports: as cint1

.subckt cint2 yI yQ xI xQ nI nQ vbi vbq pre preb en enb vbn vbp vcn vcp vdd vss
* ---- I path
XMI  yI  xI  nI opMI onMI en enb vbn vbp vcn vcp vdd vss ccii   k=4.5 ; main: G v1 - G v3, 13 uA peak
XRMI xI  vbi vss rppd w=2u l=116.13u b=0                        ; R_X = Ro
XKI  nQ  xkI vbi nI  en enb vbn vbp vcn vcp vdd vss doccii k=3.5 ; coupler: -v2Q/R_IF2 by Z-, 31 uA peak
XRKI xkI vbq vss rppd w=2u l=29.97u b=0                         ; R_IF2, returns to VB_Q
XC1I nI  vss cap_cmim w=59.07u l=59.07u                         ; C2, unit 1 of 4
XC2I nI  vss cap_cmim w=59.07u l=59.07u                         ; C2, unit 2 of 4
XC3I nI  vss cap_cmim w=59.07u l=59.07u                         ; C2, unit 3 of 4
XC4I nI  vss cap_cmim w=59.07u l=59.07u                         ; C2, unit 4 of 4
XSI  nI  vbi pre preb vdd vss pchsw                             ; holds N2I at VB while pre
Cw_nI  nI  vss 30f                                              ; est. wire: node ring round four MIMs
Cw_xI  xI  vss 10f                                              ; est. wire: X node, two CCIIs
Cw_xkI xkI vss 5f                                               ; est. wire
* ---- Q path
XMQ  yQ  xQ  nQ opMQ onMQ en enb vbn vbp vcn vcp vdd vss ccii   k=4.5 ; main: as MI
XRMQ xQ  vbq vss rppd w=2u l=116.13u b=0                        ; R_X
XKQ  nI  xkQ nQ  vbq en enb vbn vbp vcn vcp vdd vss doccii k=3.5 ; coupler: +v2I/R_IF2 by Z+
XRKQ xkQ vbi vss rppd w=2u l=29.97u b=0                         ; R_IF2, returns to VB_I
XC1Q nQ  vss cap_cmim w=59.07u l=59.07u                         ; C2, unit 1 of 4
XC2Q nQ  vss cap_cmim w=59.07u l=59.07u                         ; C2, unit 2 of 4
XC3Q nQ  vss cap_cmim w=59.07u l=59.07u                         ; C2, unit 3 of 4
XC4Q nQ  vss cap_cmim w=59.07u l=59.07u                         ; C2, unit 4 of 4
XSQ  nQ  vbq pre preb vdd vss pchsw                             ; holds N2Q at VB while pre
Cw_nQ  nQ  vss 30f                                              ; est. wire
Cw_xQ  xQ  vss 10f                                              ; est. wire
Cw_xkQ xkQ vss 5f                                               ; est. wire
.ends cint2
