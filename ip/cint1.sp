* ==================================================================================================
* cint1.sp: complex integrator, section 1; the drawn core
* ==================================================================================================
*   s C1 v1 = 2G vin - G v1 - G v2 - j w_IF C1 v1      (F2's -G v2 enters at X of M1)
* per path  main M1 (R_X = Ro/2: input weight 2G), coupler K1 (R_IF1), C1 (two MIM units), loss Ro, switch
* I path    K1I reads N1Q, Z- into N1I: -v1Q / R_IF1
* Q path    K1Q reads N1I, Z+ into N1Q: +v1I / R_IF1
* Each coupler's unused output and each resistor return to the VB of the path they read, so that VB
* ripple stays symmetric under I -> Q, Q -> -I. Values: model/sizing.py. No wire loads: extraction
* gives them.
*
* ports: yI yQ (Y of the mains) xI xQ (X of the mains: F2 joins here) nI nQ (N1) vbi vbq (path VBs)
*        pre preb (precharge) en enb (power-down) vbn vbp vcn vcp (bias lines) vdd vss

.subckt cint1 yI yQ xI xQ nI nQ vbi vbq pre preb en enb vbn vbp vcn vcp vdd vss
* ---- I path
XMI  yI  xI  nI opMI onMI en enb vbn vbp vcn vcp vdd vss ccii   k=3.5 a=2 ; main: 2G vin - G v2, 16 uA peak; copies at 4x area (Z/X spread 1.0 to 0.5 %)
XRMI xI  vbi vss rppd w=2u l=57.93u b=0                         ; R_X = Ro/2 = 7.5 kOhm
XKI  nQ  xkI vbi nI  en enb vbn vbp vcn vcp vdd vss doccii k=2.5 a=2 bn=4 bp=2 lag=5 ; coupler: -v1Q/R_IF1 by Z-, 21 uA peak; Z- mirrors at 16x area
XRKI xkI vbq vss rppd w=2u l=60.20u b=0                         ; R_IF1, returns to VB_Q
XLI  nI  vbi vss rppd w=2u l=116.13u b=0                        ; loss Ro = 15 kOhm: source termination
XC1I nI  vss cap_cmim w=58.59u l=58.59u                         ; C1, unit 1 of 2
XC2I nI  vss cap_cmim w=58.59u l=58.59u                         ; C1, unit 2 of 2
XSI  nI  vbi pre preb vdd vss pchsw                             ; holds N1I at VB while pre
* ---- Q path
XMQ  yQ  xQ  nQ opMQ onMQ en enb vbn vbp vcn vcp vdd vss ccii   k=3.5 a=2 ; main: as MI
XRMQ xQ  vbq vss rppd w=2u l=57.93u b=0                         ; R_X
XKQ  nI  xkQ nQ  vbq en enb vbn vbp vcn vcp vdd vss doccii k=2.5 a=2 bn=4 bp=2 lag=5 ; coupler: +v1I/R_IF1 by Z+
XRKQ xkQ vbi vss rppd w=2u l=60.20u b=0                         ; R_IF1, returns to VB_I
XLQ  nQ  vbq vss rppd w=2u l=116.13u b=0                        ; loss Ro
XC1Q nQ  vss cap_cmim w=58.59u l=58.59u                         ; C1, unit 1 of 2
XC2Q nQ  vss cap_cmim w=58.59u l=58.59u                         ; C1, unit 2 of 2
XSQ  nQ  vbq pre preb vdd vss pchsw                             ; holds N1Q at VB while pre
.ends cint1
