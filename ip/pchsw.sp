* ==================================================================================================
* pchsw.sp: precharge switch of one filter node
* ==================================================================================================
* transmission gate from node a (N_k) to b (its VB); pre high closes it
* targets   R_on <= 5 kOhm at ss_cold (ends at 0.54 V); off leakage <= 100 pA at ff_hot, +-170 mV;
*           added capacitance <= 0.1 pF a node
* Bulks on the rails: the node sees no well capacitance or well leakage. At ss_cold the PMOS has
* almost no overdrive at 0.54 V, so the NMOS carries R_on there.
*
* ports: a (filter node), b (VB), pre (1 = closed), preb (its complement), vdd, vss

.subckt pchsw a b pre preb vdd vss
* NMOS: L = 1 um, past the short-channel threshold rise (W = L: 18.0 kOhm at ss_cold against 31 kOhm
* at 0.5 um) while a fifth of the gate area of L = 4 um for the same R_on. W = 5 um: with the PMOS,
* about 2.5 kOhm at ss_cold (2x margin on 5 kOhm) and, at ff_hot, about 35 pA of off leakage (3x margin
* on 100 pA); leakage grows with W, so W splits the two margins. Open, it adds only overlap and junction
* capacitance (under 10 fF a side).
XMN a pre b vss sg13_lv_nmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
* PMOS: same W and L, so its channel charge roughly balances the NMOS's at turn-off at typical and fast
* corners, and it conducts where the node sits high (0.71 V) and the NMOS weakens.
XMP a preb b vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
.ends pchsw
