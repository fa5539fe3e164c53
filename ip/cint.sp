* Complex integrators of godualiffilter, one fixed-value subcircuit for each section k = 1, 2, 3.
*
* Section k holds, in each path, the main CFOA M_k (Y at the previous node, Z into N_k), the coupler K_k, the
* main's R_X, the coupler's R_IF,k, the node capacitor C_k, the loss Ro (k = 1 and 3: the ladder's
* terminations) and the precharge switch. Per architecture section 2:
*   I path: K_kI reads N_kQ, R_X to VB_Q, Z into the X node of M_kI:  x = -v_kQ / R_IF,k (subtracted by M_kI)
*   Q path: K_kQ reads N_kI, R_X to VB_I, Z into node N_kQ:           x = +v_kI / R_IF,k
* so that (s - j w_IF) C_k v_k replaces s C_k v_k for the complex v = vI + j vQ ("Low-Voltage Complex Filters
* Using Current Feedback Operational Amplifiers", section 2, equations (1) to (4)).
* Each resistor returns to the VB of the path whose voltage it reads, so VB ripple stays symmetric under
* I -> Q, Q -> -I and leaks no image (design review finding 1).
*
* Values from model/sizing.py (Ro 15 kOhm, prototype 0.95 MHz, IF 1.92 MHz, trimmed for the CFOAs: node
* totals x0.874, R_IF x1.047), rppd w 2 um at 258.5 ohm/sq effective plus 35 ohm.um per head; cap_cmim
* 1.5 fF/um2 + 40 aF/um, units square and under 75 um:
*   R_X of M1 = Ro/2 = 7.5 kOhm  l 57.93 um    Ro = 15 kOhm        l 116.13 um
*   R_IF1 = R_IF3 = 7.771 kOhm   l 60.03 um    R_IF2 = 3.885 kOhm  l 29.88 um
*   C1 = C3 = 9.76 pF node total: MIM 2 units of 56.6 um; C2 = 19.52 pF: MIM 4 units of 56.8 um
*   R_S, in series with each node's MIM (nodes N_k, MIM top plates N_kc): 570 ohm (l 4.15 um) on N1
*   and N3, 285 ohm (l 1.94 um) on N2: a 4 degree integrator lead at 2 MHz, which
*   cancels the CFOAs' excess phase lag (without it the passband peaks by 3 dB)
* CFOA scale k from each instance's peak X current (the Q-path mains take the I-path mains' k, so that the
* two paths' integrators match) for a 100 mV tone over 0.5 to 4 MHz (sizing.py: M1I 34,
* M1Q 16, M2I 43, M2Q 13, M3I 18, M3Q 8, K1 21, K2 31, K3 14 uA), k = 1 per 10 uA of peak.
* Wire loads are estimates (Cw_*), to be replaced by extraction once a section is drawn.
*
* Ports: yI yQ   Y inputs of the mains        xI xQ   X nodes of the mains (feedback F2, F3 join here)
*        nI nQ   integrating nodes N_k        wI wQ   W outputs of the mains (used in section 3 only)
*        vbi vbq path VBs; pre preb precharge; en enb power-down; vbn vbp vcn vcp bias lines

.subckt cint1 yI yQ xI xQ nI nQ wI wQ vbi vbq pre preb en enb vbn vbp vcn vcp vdd vss
* ---- I path
XMI  yI  xI  nI  wI  en enb vbn vbp vcn vcp vdd vss cfoa k=3.5 kw=0.5 ; main: 2G vin - G v2 - v1Q/R_IF1, 34 uA peak
XRMI xI  vbi vss rppd w=2u l=57.93u b=0                              ; R_X = Ro/2: input weight 2G, 0 dB gain
XKI  nQ  xkI xI  wkI en enb vbn vbp vcn vcp vdd vss cfoa k=2.5 kw=0.5 ; coupler: v1Q/R_IF1 into X of MI, 21 uA
XRKI xkI vbq vss rppd w=2u l=60.03u b=0                              ; R_IF1 = 7.771 kOhm, returns to VB_Q
XLI  nI  vbi vss rppd w=2u l=116.13u b=0                              ; loss Ro: source termination g1
XC1I nIc vss cap_cmim w=56.64u l=56.64u                              ; C1 unit 1 of 2 (4.821 pF)
XC2I nIc vss cap_cmim w=56.64u l=56.64u                              ; C1 unit 2 of 2
XRSI nI nIc vss rppd w=2u l=4.15u b=0                                ; R_S: integrator phase lead
XSI  nI  vbi pre preb vdd vss pchsw                                  ; holds N1I at VB while pre
Cw_nI  nI  vss 20f                                                   ; est. wire: node ring round the MIMs
Cw_xI  xI  vss 10f                                                   ; est. wire: X node, three CFOAs
Cw_xkI xkI vss 5f                                                    ; est. wire
* ---- Q path
XMQ  yQ  xQ  nQ  wQ  en enb vbn vbp vcn vcp vdd vss cfoa k=3.5 kw=0.5 ; main: 2G vin - G v2, 16 uA; k as MI
XRMQ xQ  vbq vss rppd w=2u l=57.93u b=0                              ; R_X = Ro/2
XKQ  nI  xkQ nQ  wkQ en enb vbn vbp vcn vcp vdd vss cfoa k=2.5 kw=0.5 ; coupler: +v1I/R_IF1 into N1Q, 21 uA
XRKQ xkQ vbi vss rppd w=2u l=60.03u b=0                              ; R_IF1, returns to VB_I
XLQ  nQ  vbq vss rppd w=2u l=116.13u b=0                              ; loss Ro
XC1Q nQc vss cap_cmim w=56.64u l=56.64u                              ; C1 unit 1 of 2
XC2Q nQc vss cap_cmim w=56.64u l=56.64u                              ; C1 unit 2 of 2
XRSQ nQ nQc vss rppd w=2u l=4.15u b=0                                ; R_S: integrator phase lead
XSQ  nQ  vbq pre preb vdd vss pchsw                                  ; holds N1Q at VB while pre
Cw_nQ  nQ  vss 20f                                                   ; est. wire
Cw_xQ  xQ  vss 10f                                                   ; est. wire
Cw_xkQ xkQ vss 5f                                                    ; est. wire
.ends cint1

.subckt cint2 yI yQ xI xQ nI nQ wI wQ vbi vbq pre preb en enb vbn vbp vcn vcp vdd vss
* ---- I path (lossless: no Ro on N2)
XMI  yI  xI  nI  wI  en enb vbn vbp vcn vcp vdd vss cfoa k=4.5 kw=0.5 ; main: G v1 - G v3 - v2Q/R_IF2, 43 uA peak
XRMI xI  vbi vss rppd w=2u l=116.13u b=0                              ; R_X = Ro
XKI  nQ  xkI xI  wkI en enb vbn vbp vcn vcp vdd vss cfoa k=3.5 kw=0.5 ; coupler: v2Q/R_IF2 into X of MI, 31 uA
XRKI xkI vbq vss rppd w=2u l=29.88u b=0                              ; R_IF2 = 3.885 kOhm, returns to VB_Q
XC1I nIc vss cap_cmim w=56.77u l=56.77u                              ; C2 unit 1 of 4 (4.843 pF)
XC2I nIc vss cap_cmim w=56.77u l=56.77u                              ; C2 unit 2 of 4
XC3I nIc vss cap_cmim w=56.77u l=56.77u                              ; C2 unit 3 of 4
XC4I nIc vss cap_cmim w=56.77u l=56.77u                              ; C2 unit 4 of 4
XRSI nI nIc vss rppd w=2u l=1.94u b=0                                ; R_S: integrator phase lead
XSI  nI  vbi pre preb vdd vss pchsw                                  ; holds N2I at VB while pre
Cw_nI  nI  vss 30f                                                   ; est. wire: four MIM units
Cw_xI  xI  vss 10f                                                   ; est. wire
Cw_xkI xkI vss 5f                                                    ; est. wire
* ---- Q path
XMQ  yQ  xQ  nQ  wQ  en enb vbn vbp vcn vcp vdd vss cfoa k=4.5 kw=0.5 ; main: G v1 - G v3, 13 uA; k as MI
XRMQ xQ  vbq vss rppd w=2u l=116.13u b=0                              ; R_X = Ro
XKQ  nI  xkQ nQ  wkQ en enb vbn vbp vcn vcp vdd vss cfoa k=3.5 kw=0.5 ; coupler: +v2I/R_IF2 into N2Q, 31 uA
XRKQ xkQ vbi vss rppd w=2u l=29.88u b=0                              ; R_IF2, returns to VB_I
XC1Q nQc vss cap_cmim w=56.77u l=56.77u                              ; C2 unit 1 of 4
XC2Q nQc vss cap_cmim w=56.77u l=56.77u                              ; C2 unit 2 of 4
XC3Q nQc vss cap_cmim w=56.77u l=56.77u                              ; C2 unit 3 of 4
XC4Q nQc vss cap_cmim w=56.77u l=56.77u                              ; C2 unit 4 of 4
XRSQ nQ nQc vss rppd w=2u l=1.94u b=0                                ; R_S: integrator phase lead
XSQ  nQ  vbq pre preb vdd vss pchsw                                  ; holds N2Q at VB while pre
Cw_nQ  nQ  vss 30f                                                   ; est. wire
Cw_xQ  xQ  vss 10f                                                   ; est. wire
Cw_xkQ xkQ vss 5f                                                    ; est. wire
.ends cint2

.subckt cint3 yI yQ xI xQ nI nQ wI wQ vbi vbq pre preb en enb vbn vbp vcn vcp vdd vss
* ---- I path (W of the main drives the output)
XMI  yI  xI  nI  wI  en enb vbn vbp vcn vcp vdd vss cfoa k=2 kw=1   ; main: G v2 - v3Q/R_IF3, 18 uA; W out
XRMI xI  vbi vss rppd w=2u l=116.13u b=0                              ; R_X = Ro
XKI  nQ  xkI xI  wkI en enb vbn vbp vcn vcp vdd vss cfoa k=1.5 kw=0.5 ; coupler: v3Q/R_IF3 into X of MI, 14 uA
XRKI xkI vbq vss rppd w=2u l=60.03u b=0                              ; R_IF3 = 7.771 kOhm, returns to VB_Q
XLI  nI  vbi vss rppd w=2u l=116.13u b=0                              ; loss Ro: load termination g3
XC1I nIc vss cap_cmim w=56.55u l=56.55u                              ; C3 unit 1 of 2 (4.806 pF)
XC2I nIc vss cap_cmim w=56.55u l=56.55u                              ; C3 unit 2 of 2
XRSI nI nIc vss rppd w=2u l=4.15u b=0                                ; R_S: integrator phase lead
XSI  nI  vbi pre preb vdd vss pchsw                                  ; holds N3I at VB while pre
Cw_nI  nI  vss 20f                                                   ; est. wire
Cw_xI  xI  vss 10f                                                   ; est. wire
Cw_xkI xkI vss 5f                                                    ; est. wire
* ---- Q path
XMQ  yQ  xQ  nQ  wQ  en enb vbn vbp vcn vcp vdd vss cfoa k=2 kw=1   ; main: G v2, 8 uA; k as MI; W out
XRMQ xQ  vbq vss rppd w=2u l=116.13u b=0                              ; R_X = Ro
XKQ  nI  xkQ nQ  wkQ en enb vbn vbp vcn vcp vdd vss cfoa k=1.5 kw=0.5 ; coupler: +v3I/R_IF3 into N3Q, 14 uA
XRKQ xkQ vbi vss rppd w=2u l=60.03u b=0                              ; R_IF3, returns to VB_I
XLQ  nQ  vbq vss rppd w=2u l=116.13u b=0                              ; loss Ro
XC1Q nQc vss cap_cmim w=56.55u l=56.55u                              ; C3 unit 1 of 2
XC2Q nQc vss cap_cmim w=56.55u l=56.55u                              ; C3 unit 2 of 2
XRSQ nQ nQc vss rppd w=2u l=4.15u b=0                                ; R_S: integrator phase lead
XSQ  nQ  vbq pre preb vdd vss pchsw                                  ; holds N3Q at VB while pre
Cw_nQ  nQ  vss 20f                                                   ; est. wire
Cw_xQ  xQ  vss 10f                                                   ; est. wire
Cw_xkQ xkQ vss 5f                                                    ; est. wire
.ends cint3
