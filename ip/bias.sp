* bias: bias lines of godualiffilter from the 10 uA bench reference
*
* Makes the four lines of the bias contract for the 16 CFOAs and the two VB buffers:
*   vbn  gate of the NMOS unit  (sg13_lv_nmos W=2u L=1u) that sinks 5 uA
*   vbp  gate of the PMOS unit  (sg13_lv_pmos W=6u L=1u) that sources 5 uA
*   vcn  gate of an NMOS cascode unit on an NMOS unit source, holding its VDS near 0.16-0.19 V
*   vcp  gate of a PMOS cascode unit on a PMOS unit source, holding its |VDS| near 0.16-0.19 V
*
* Each line pair comes from one branch, with no loop between branches, so nothing is self-biased and no
* start-up circuit is needed: the 10 uA that flows into ibias sets every line from the moment en rises.
*
* Branch R (10 uA, from ibias): a resistor-biased wide-swing cascode diode. The current enters at the
* top node T (= vcn), drops I*R0 across R0 to G (= vbn), and sinks through the cascode MN0C (gate T)
* and the unit pair MN0 (gate G). The cascode's source, and so the VDS of MN0, sits at about
* I*R0 - (body effect of MN0C), the same VDS that vcn gives every cascoded unit in the consumers
* (their cascode units carry the same 5 uA per W=2u as MN0C), so the mirrors copy at matched VDS.
* Branch P (5 uA): an NMOS unit and cascode on vbn/vcn sink 5 uA through the PMOS image of branch R
* (MP1, MP1C, RP): vbp at the top of RP, vcp at its bottom.
*
* Power-down (en low, enb high): the TG in series with ibias opens the reference path (no current from
* the bench reference even if it stayed on), vbn and vcn are pulled to vss and vbp and vcp to vdd by
* short-L switches (L = 0.13 um: highest threshold of the lv devices, least off leakage when en is
* high and the switches must stay off beside the bias lines). With vbn at vss branch P carries nothing.
*
* Supply current when on: 10 uA (bench reference, from vdd) + 5 uA (branch P).
*
* ports: ibias (10 uA in from vdd), en, enb (en high = on), vbn vbp vcn vcp (lines), vdd, vss

.subckt bias ibias en enb vbn vbp vcn vcp vdd vss

* ---- branch R: 10 uA into ibias -> vcn (T), vbn (G) ----
* series TG: opens the reference path when off. Both halves since T sits at 0.6-0.7 V, where the
* NMOS alone has little overdrive at ss_cold. W = 2u, L = 0.13u: a few hundred Ohm at 10 uA, the drop
* is outside the loop (T is set by the devices below), so only headroom of the source matters.
XSWN ibias en vcn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XSWP ibias enb vcn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* R0: I*R0 = 10 uA * 19 kOhm = 0.19 V; less the cascode's body effect (about 0.03 V) leaves about
* 0.16-0.19 V on MN0 over the corners (the unit saturates at about 0.1 V). rppd 0.5u x 36.7u
* (260 Ohm/sq plus heads); its +-10 % corner spread moves the VDS by +-0.02 V only.
XR0 vcn vbn vss rppd w=0.5u l=36.7u b=0
* MN0C: cascode of two units (W = 2 x 2u, L = 1u), same density as each consumer's cascode unit
XMN0C vbn vcn n0s vss sg13_lv_nmos w=4u l=1u ng=2 as=1.2p ad=1.2p ps=9.2u pd=9.2u
* MN0: two NMOS units (10 uA = 2 x 5 uA), gate on vbn
XMN0 n0s vbn vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.2p ad=1.2p ps=9.2u pd=9.2u

* ---- branch P: 40 uA -> vbp (top of RP), vcp (bottom of RP) ----
* Eight units, not one: vbp and vcp carry about 17 pF of CFOA and buffer gates, which one 5 uA unit slewed
* in about 0.5 us at wake-up; eight charge them within the precharge (0.2 us).
* NMOS unit + cascode unit on vbn/vcn, eight fingers: 40 uA at the units' density
XMN1 n1s vbn vss vss sg13_lv_nmos w=16u l=1u ng=8 as=4.8p ad=4.8p ps=36.8u pd=36.8u
XMN1C vcp vcn n1s vss sg13_lv_nmos w=16u l=1u ng=8 as=4.8p ad=4.8p ps=36.8u pd=36.8u
* RP: 40 uA * 4.75 kOhm = 0.19 V, the PMOS image of R0 (the same drop as before at 5 uA * 38 kOhm)
XRP vbp vcp vss rppd w=0.5u l=9.02u b=0
* MP1C: eight PMOS cascode units (W = 6u, L = 1u each), gate on vcp
XMP1C vbp vcp p1s vdd sg13_lv_pmos w=48u l=1u ng=8 as=14.4p ad=14.4p ps=100.8u pd=100.8u
* MP1: eight PMOS units, gate on vbp
XMP1 p1s vbp vdd vdd sg13_lv_pmos w=48u l=1u ng=8 as=14.4p ad=14.4p ps=100.8u pd=100.8u

* ---- power-down pulls, short L (0.13 um) for high threshold and low leakage when open ----
* W = 1u: pulls a few pF of gate load to the rail in a few ns; open, it leaks under 1 nA beside 5-10 uA
XPDN1 vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XPDN2 vcn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XPUP1 vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XPUP2 vcp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* est. wire: each line runs to 16 CFOAs and 2 buffers across the core
Cw_vbn vbn vss 100f
Cw_vbp vbp vss 100f
Cw_vcn vcn vss 100f
Cw_vcp vcp vss 100f
.ends bias
