* ==================================================================================================
* bias.sp: bias lines from the 10 uA reference, with power-down
* ==================================================================================================
* vbn, vbp    gates of the NMOS unit 2u/1u and the PMOS unit 6u/1u, 5 uA each
* vcn, vcp    cascode gates: the unit's |VDS| at 0.16 to 0.19 V
* branches    R 10 uA (resistor-biased cascode diode), P 80 uA, N 80 uA; none self-biased
* The lines come from the 80 uA branches: ripple on them reaches both paths alike, which is an image.
* en low: reference path open, lines to their off rails by short-L switches.
*
* ports: ibias (10 uA in from vdd) en enb (en high = on) vbn vbp vcn vcp (lines) vdd vss

.subckt bias ibias en enb vbn vbp vcn vcp vdd vss
* ---- branch R: 10 uA -> vcn0 (top), vbn0 (foot)
XSWN  ibias en  vcn0 vss sg13_lv_nmos w=2u  ng=1  l=0.13u as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u   ; reference switch
XSWP  ibias enb vcn0 vdd sg13_lv_pmos w=2u  ng=1  l=0.13u as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u   ; both halves: vcn0 sits at 0.6 V
XR0   vcn0  vbn0 vss rppd w=0.5u l=36.7u b=0                                                      ; 19 kOhm: 0.19 V at 10 uA
XMN0C vbn0  vcn0 n0s vss sg13_lv_nmos w=4u  ng=2  l=1u    as=1.06p  ad=1.06p  ps=7.06u   pd=7.06u   ; cascode, 2 units
XMN0  n0s   vbn0 vss vss sg13_lv_nmos w=4u  ng=2  l=1u    as=1.06p  ad=1.06p  ps=7.06u   pd=7.06u   ; 2 units, 5 uA each
* ---- branch P: 80 uA -> vbp (top), vcp (foot)
XMN1  n1s   vbn0 vss vss sg13_lv_nmos w=32u ng=16 l=1u    as=6.38p  ad=6.38p  ps=40.38u  pd=40.38u  ; 16 units
XMN1C vcp   vcn0 n1s vss sg13_lv_nmos w=32u ng=16 l=1u    as=6.38p  ad=6.38p  ps=40.38u  pd=40.38u  ; 16 cascode units
XRP   vbp   vcp  vss rppd w=2u l=18.0u b=0                                                        ; 2.4 kOhm: 0.19 V at 80 uA
XMP1C vbp   vcp  p1s vdd sg13_lv_pmos w=96u ng=16 l=1u    as=19.14p ad=19.14p ps=108.38u pd=108.38u ; 16 cascode units
XMP1  p1s   vbp  vdd vdd sg13_lv_pmos w=96u ng=16 l=1u    as=19.14p ad=19.14p ps=108.38u pd=108.38u ; 16 units
* ---- branch N: 80 uA -> vcn (top), vbn (foot)
XMP2  p2s   vbp  vdd vdd sg13_lv_pmos w=96u ng=16 l=1u    as=19.14p ad=19.14p ps=108.38u pd=108.38u ; 16 units
XMP2C vcn   vcp  p2s vdd sg13_lv_pmos w=96u ng=16 l=1u    as=19.14p ad=19.14p ps=108.38u pd=108.38u ; 16 cascode units
XRN   vcn   vbn  vss rppd w=2u l=18.0u b=0                                                        ; 2.4 kOhm: 0.19 V at 80 uA
XMN2C vbn   vcn  n2s vss sg13_lv_nmos w=32u ng=16 l=1u    as=6.38p  ad=6.38p  ps=40.38u  pd=40.38u  ; 16 cascode units
XMN2  n2s   vbn  vss vss sg13_lv_nmos w=32u ng=16 l=1u    as=6.38p  ad=6.38p  ps=40.38u  pd=40.38u  ; 16 units
* ---- power-down: L 0.13u, the highest threshold, least leakage beside the lines
XPDN0 vbn0  enb  vss vss sg13_lv_nmos w=1u  ng=1  l=0.13u as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XPDC0 vcn0  enb  vss vss sg13_lv_nmos w=1u  ng=1  l=0.13u as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XPDN1 vbn   enb  vss vss sg13_lv_nmos w=1u  ng=1  l=0.13u as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XPDN2 vcn   enb  vss vss sg13_lv_nmos w=1u  ng=1  l=0.13u as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XPUP1 vbp   en   vdd vdd sg13_lv_pmos w=1u  ng=1  l=0.13u as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XPUP2 vcp   en   vdd vdd sg13_lv_pmos w=1u  ng=1  l=0.13u as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
* ---- est. wire: each line runs to 14 CCIIs, 2 CFOAs and 2 buffers across the core
Cw_vbn vbn vss 100f
Cw_vbp vbp vss 100f
Cw_vcn vcn vss 100f
Cw_vcp vcp vss 100f
.ends bias
