* ==================================================================================================
* cint3.sp: complex integrator, section 3 (lossy, output)
* ==================================================================================================
*   s C3 v3 = G v2 - G v3 - j w_IF C3 v3
* as cint1 with R_X = Ro; the mains are CFOAs whose W drives the output
* schematic with estimated wire loads
*
* ports: as cint1, and wI wQ (the outputs, W of the mains)

.subckt cint3 yI yQ xI xQ nI nQ wI wQ vbi vbq pre preb en enb vbn vbp vcn vcp vdd vss
* ---- I path
XMI  yI  xI  nI  wI  en enb vbn vbp vcn vcp vdd vss cfoa  k=2   ; main: G v2, 8 uA peak; W out
XRMI xI  vbi vss rppd w=2u l=116.13u b=0                        ; R_X = Ro
XKI  nQ  xkI vbi nI  en enb vbn vbp vcn vcp vdd vss doccii k=1.5 ; coupler: -v3Q/R_IF3 by Z-, 14 uA peak
XRKI xkI vbq vss rppd w=2u l=60.20u b=0                         ; R_IF3, returns to VB_Q
XLI  nI  vbi vss rppd w=2u l=116.13u b=0                        ; loss Ro: load termination
XC1I nI  vss cap_cmim w=58.87u l=58.87u                         ; C3, unit 1 of 2
XC2I nI  vss cap_cmim w=58.87u l=58.87u                         ; C3, unit 2 of 2
XSI  nI  vbi pre preb vdd vss pchsw                             ; holds N3I at VB while pre
Cw_nI  nI  vss 20f                                              ; est. wire
Cw_xI  xI  vss 10f                                              ; est. wire
Cw_xkI xkI vss 5f                                               ; est. wire
* ---- Q path
XMQ  yQ  xQ  nQ  wQ  en enb vbn vbp vcn vcp vdd vss cfoa  k=2   ; main: as MI; W out
XRMQ xQ  vbq vss rppd w=2u l=116.13u b=0                        ; R_X
XKQ  nI  xkQ nQ  vbq en enb vbn vbp vcn vcp vdd vss doccii k=1.5 ; coupler: +v3I/R_IF3 by Z+
XRKQ xkQ vbi vss rppd w=2u l=60.20u b=0                         ; R_IF3, returns to VB_I
XLQ  nQ  vbq vss rppd w=2u l=116.13u b=0                        ; loss Ro
XC1Q nQ  vss cap_cmim w=58.87u l=58.87u                         ; C3, unit 1 of 2
XC2Q nQ  vss cap_cmim w=58.87u l=58.87u                         ; C3, unit 2 of 2
XSQ  nQ  vbq pre preb vdd vss pchsw                             ; holds N3Q at VB while pre
Cw_nQ  nQ  vss 20f                                              ; est. wire
Cw_xQ  xQ  vss 10f                                              ; est. wire
Cw_xkQ xkQ vss 5f                                               ; est. wire
.ends cint3
