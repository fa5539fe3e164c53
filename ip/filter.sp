* ==================================================================================================
* filter.sp: six-pole I/Q leapfrog: three sections, feedback CCIIs
* ==================================================================================================
*   s C1 v1 = 2G vin - G v1 - G v2 + x1     N1: M1 (2G vin), loss Ro, F2 (-G v2 into X of M1)
*   s C2 v2 =   G v1 - G v3        + x2     N2: M2 (G v1), F3 (-G v3 into X of M2)
*   s C3 v3 =   G v2 - G v3        + x3     N3: M3 (G v2), loss Ro; W of M3 drives the output
* x_k: the coupler's cross term at the node. Decks .include ip/cint1.sp, ip/cint2.sp and ip/cint3.sp
* beside it (or list cint1 with its layout); ccii, cfoa and pchsw come from the library.
*
* ports: inI inQ (Y of M1) outI outQ (W of M3, each into a 2 pF next stage) vbi vbq (path VBs)
*        pre preb (precharge) en enb (power-down) vbn vbp vcn vcp (bias lines) vdd vss

.subckt filter inI inQ outI outQ vbi vbq pre preb en enb vbn vbp vcn vcp vdd vss
XS1 inI inQ x1I x1Q n1I n1Q           vbi vbq pre preb en enb vbn vbp vcn vcp vdd vss cint1
XS2 n1I n1Q x2I x2Q n2I n2Q           vbi vbq pre preb en enb vbn vbp vcn vcp vdd vss cint2
XS3 n2I n2Q x3I x3Q n3I n3Q outI outQ vbi vbq pre preb en enb vbn vbp vcn vcp vdd vss cint3
* ---- I path feedback
XF2I  n2I xf2I x1I opF2I onF2I en enb vbn vbp vcn vcp vdd vss ccii k=1       ; -G v2 into X of M1I, 8 uA peak
XRF2I xf2I vbi vss rppd w=2u l=116.13u b=0                       ; Ro, returns to VB_I (reads N2I)
XF3I  n3I xf3I x2I opF3I onF3I en enb vbn vbp vcn vcp vdd vss ccii k=1       ; -G v3 into X of M2I, 7 uA peak
XRF3I xf3I vbi vss rppd w=2u l=116.13u b=0                       ; Ro
* ---- Q path feedback
XF2Q  n2Q xf2Q x1Q opF2Q onF2Q en enb vbn vbp vcn vcp vdd vss ccii k=1       ; -G v2 into X of M1Q
XRF2Q xf2Q vbq vss rppd w=2u l=116.13u b=0                       ; Ro, returns to VB_Q
XF3Q  n3Q xf3Q x2Q opF3Q onF3Q en enb vbn vbp vcn vcp vdd vss ccii k=1       ; -G v3 into X of M2Q
XRF3Q xf3Q vbq vss rppd w=2u l=116.13u b=0                       ; Ro
Cw_f2I  xf2I vss 5f                                              ; est. wire
Cw_f3I  xf3I vss 5f                                              ; est. wire
Cw_f2Q  xf2Q vss 5f                                              ; est. wire
Cw_f3Q  xf3Q vss 5f                                              ; est. wire
Cw_x1I  x1I  vss 10f                                             ; est. wire: F2's Z to section 1's X
Cw_x1Q  x1Q  vss 10f                                             ; est. wire
Cw_n1I  n1I  vss 20f                                             ; est. wire: section 1's node to section 2
Cw_n1Q  n1Q  vss 20f                                             ; est. wire
Cw_outI outI vss 30f                                             ; est. wire to the output pin
Cw_outQ outQ vss 30f                                             ; est. wire to the output pin
.ends filter
