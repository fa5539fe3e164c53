* ==================================================================================================
* vbref.sp: filtered mid-supply reference VDD/2 for a VB buffer
* ==================================================================================================
* divider   rppd 2 x 15 kOhm, about 40 uA at 1.2 V
* filter    RF about 0.5 MOhm rppd, CF 8.4 pF cap_cmim: about 38 kHz, 3.5 nV/rtHz left at 1 MHz
* bypass    transmission gate across RF while pre: CF charges in about 65 ns, not 4 us
* en low    divider opened at both ends, m (and through RF, ref) pulled to vss
* enb and preb are made here by kit inverters: the block has no enb or preb pin.
*
* ports: ref (filtered VDD/2, to a buffer's input), pre (1 = bypass the filter), en (1 = on), vdd, vss

.subckt vbref ref pre en vdd vss

* ---- local inverters: enb_i, preb_i (L = 0.13 um, minimum gate load on the logic lines) ----
XIEP enb_i en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XIEN enb_i en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XIPP preb_i pre vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XIPN preb_i pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* ---- divider with power-down gates ----
* PMOS top gate, W = 16u L = 0.13u, and NMOS bottom gate, W = 4u L = 0.13u: under 0.1 kOhm each,
* wide so that their difference (which tracks the PMOS/NMOS mobility ratio over the corners) moves m
* by well under 1 mV of the 10 mV allowed (W = 4u/2u gave -3.4 mV at tt).
XSP dt enb_i vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=4.8p ad=4.8p ps=25.6u pd=25.6u
* two equal rppd halves, 1u x 57.8u each (15 kOhm): equal geometry so that R and C spread cancel in
* the ratio; 15 kOhm sets 40 uA and the 7.5 kOhm source that charges CF while pre is high
XRT dt m vss rppd w=1u l=57.8u b=0
XRB m db vss rppd w=1u l=57.8u b=0
XSN db en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* power-down pull on m (W = 0.5u, L = 0.13u): at 7.5 kOhm its open leakage moves m by microvolts
XPD m enb_i vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* ---- noise filter: RF = 5 x 98.8 kOhm (0.5u x 192u each, a serpentine of five), CF = 8.4 pF ----
XRF1 m f1 vss rppd w=0.5u l=192u b=0
XRF2 f1 f2 vss rppd w=0.5u l=192u b=0
XRF3 f2 f3 vss rppd w=0.5u l=192u b=0
XRF4 f3 f4 vss rppd w=0.5u l=192u b=0
XRF5 f4 ref vss rppd w=0.5u l=192u b=0
* CF: the largest single MIM (75u x 75u, 8.4 pF); the noise at 1 MHz falls as 1/(CF sqrt(RF))
XCF ref vss cap_cmim w=75u l=75u

* ---- filter bypass while pre is high: TG m -> ref ----
* W = 4u, L = 0.3u: about 1-2 kOhm at 0.54 V and ss_cold, small beside 7.5 kOhm; small channel charge
* (a few fC, partly cancelled between the halves) so that opening it steps ref by well under 1 mV
XBN m pre ref vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XBP m preb_i ref vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* est. wire: the ref line runs to both buffers
Cw_ref ref vss 50f
.ends vbref
