* ==================================================================================================
* cint1.sp: complex integrator, section 1; the drawn core
* ==================================================================================================
*   s C1 v1 = 2G vin - G v1 - G v2 - j w_IF C1 v1      (F2's -G v2 enters at X of M1)
* per path  main M1 (R_X = Ro/2: input weight 2G), coupler K1 (R_IF1), C1 (two MIM units), loss Ro, switch
* I path    K1I reads N1Q, Z- into N1I: -v1Q / R_IF1
* Q path    K1Q reads N1I, Z+ into N1Q: +v1I / R_IF1
* Each coupler's unused output and each resistor return to the VB of the path they read, so that VB
* ripple stays symmetric under I -> Q, Q -> -I. Values: model/sizing.py, except the loss, R_X and R_IF1. No wire
* loads: extraction gives them.
* Loss: the couplers' copies and Z- mirrors, drawn large for matching, lag 2.2 to 3.6 degrees more at
* 2 MHz than the plain cells' (bench cint, xlag_*_deg_1), and a cross term that lags by phi adds
* G_IF sin(phi) of negative conductance to the wanted band at N1 (-x v1Q with v1Q = -j v1I). The loss
* resistor is shortened from Ro's 116.13 um to 95 um to take it back: the filter's peak gain at ff_hot
* stays near the plain cells' (schematic runs: 2.56 dB plain, 4.04 with the large cells at Ro). The
* extra loss costs 0.5 dB of in-band gain, and the input-referred noise rises with it (226.8 uVrms at
* tt against 214.0); R_X, the input weight 2G, is shortened 2 % to win back part of it, no more, for
* the swings at N1 and so THD at ss_hot rise with it.
* Centre: the lagging cross terms and the extra loss moved section 1's centre up by 2.4 % (schematic,
* ff_cold: 2.477 MHz against 2.418), past 2 % inside the 2.5 MHz edge; R_IF1 is 3 % longer (62.00 um
* against 60.20) to bring it back (2.417 MHz at 61.70 um).
*
* ports: yI yQ (Y of the mains) xI xQ (X of the mains: F2 joins here) nI nQ (N1) vbi vbq (path VBs)
*        pre preb (precharge) en enb (power-down) vbn vbp vcn vcp (bias lines) vdd vss

.subckt cint1 yI yQ xI xQ nI nQ vbi vbq pre preb en enb vbn vbp vcn vcp vdd vss
* ---- I path
XMI  yI  xI  nI opMI onMI en enb vbn vbp vcn vcp vdd vss ccii   k=3.5 a=2 ; main: 2G vin - G v2, 16 uA peak; copies a = 2: 4x area (bench copy_spread)
XRMI xI  vbi vss rppd w=2u l=56.80u b=0                         ; R_X: Ro/2 = 7.5 kOhm less 2 %, see below
XKI  nQ  xkI vbi nI  en enb vbn vbp vcn vcp vdd vss doccii k=2.5 a=2 bn=4 bp=2 lag=5 ; coupler: -v1Q/R_IF1 by Z-, 21 uA peak; copies 4x, Z- mirrors 16x (NMOS) and 4x (PMOS) area
XRKI xkI vbq vss rppd w=2u l=62.00u b=0                         ; R_IF1 (3 % over model/sizing.py's, see below), returns to VB_Q
XLI  nI  vbi vss rppd w=2u l=95.00u b=0                         ; loss: Ro = 15 kOhm (source termination) less the cross terms' lag, see below
XC1I nI  vss cap_cmim w=58.59u l=58.59u                         ; C1, unit 1 of 2
XC2I nI  vss cap_cmim w=58.59u l=58.59u                         ; C1, unit 2 of 2
XSI  nI  vbi pre preb vdd vss pchsw                             ; holds N1I at VB while pre
* ---- Q path
XMQ  yQ  xQ  nQ opMQ onMQ en enb vbn vbp vcn vcp vdd vss ccii   k=3.5 a=2 ; main: as MI
XRMQ xQ  vbq vss rppd w=2u l=56.80u b=0                         ; R_X, as XRMI
XKQ  nI  xkQ nQ  vbq en enb vbn vbp vcn vcp vdd vss doccii k=2.5 a=2 bn=4 bp=2 lag=5 ; coupler: +v1I/R_IF1 by Z+
XRKQ xkQ vbi vss rppd w=2u l=62.00u b=0                         ; R_IF1, returns to VB_I
XLQ  nQ  vbq vss rppd w=2u l=95.00u b=0                         ; loss, as XLI
XC1Q nQ  vss cap_cmim w=58.59u l=58.59u                         ; C1, unit 1 of 2
XC2Q nQ  vss cap_cmim w=58.59u l=58.59u                         ; C1, unit 2 of 2
XSQ  nQ  vbq pre preb vdd vss pchsw                             ; holds N1Q at VB while pre
* ---- antenna diodes (kit dpantenna, 0.61 um2, the line to vdd): one on the en and one on the enb track
*      of each CCII cell as drawn (layout/cint1.py), where the power-down gates (0.3 by 0.13 um) hang on
*      long Metal4 tracks and Metal3 lines (Ant.b). Here rather than in ip/ccii.sp: the undrawn sections'
*      cells keep their schematics; each drawn block carries its own. p+ in NWell, not the kit's dantenna:
*      dantenna's model (three diodes with internal nodes, tt = 700 ns) stops the transient at the enb
*      edge; dpantenna's cathode is the PMOS row's NWell, on vdd, and the line swings inside the rails.
XDEMI  en  vdd dpantenna w=0.78u l=0.78u
XDEBMI enb vdd dpantenna w=0.78u l=0.78u
XDEMQ  en  vdd dpantenna w=0.78u l=0.78u
XDEBMQ enb vdd dpantenna w=0.78u l=0.78u
XDEKI  en  vdd dpantenna w=0.78u l=0.78u
XDEBKI enb vdd dpantenna w=0.78u l=0.78u
XDEKQ  en  vdd dpantenna w=0.78u l=0.78u
XDEBKQ enb vdd dpantenna w=0.78u l=0.78u
.ends cint1
