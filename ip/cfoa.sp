* ==================================================================================================
* cfoa.sp: current-feedback op-amp: the CCII with a buffered Z (W)
* ==================================================================================================
* The output mains M3I, M3Q: ccii (ip/ccii.sp) and W, a folded-cascode unity-feedback buffer into 2 pF,
* its output node the dominant pole (no Miller capacitor).
*
* subcircuits: cfoa_w z w wf ... (wf: W's feedback gate, for loop benches); cfoa y x z w ... (the cell)

.subckt cfoa_w z w wf en enb vbn vbp vcn vcp vdd vss
* ---- W: 10 uA, GBW about 10 MHz into 2.3 pF
XWT   wtl vbn vss vss sg13_lv_nmos w=4u  ng=2 l=1u   as=1.06p ad=1.06p ps=7.06u  pd=7.06u  ; tail, 2 units
XW1   wp1 z   wtl vss sg13_lv_nmos w=40u ng=8 l=0.5u as=8.35p ad=8.35p ps=48.34u pd=48.34u ; pair, Z side: as the Y-X pair
XW2   wp2 wf  wtl vss sg13_lv_nmos w=40u ng=8 l=0.5u as=8.35p ad=8.35p ps=48.34u pd=48.34u ; pair, feedback side
XWP1  wp1 vbp vdd vdd sg13_lv_pmos w=12u ng=2 l=1u   as=3.18p ad=3.18p ps=19.06u pd=19.06u ; fold source, 2 units
XWP2  wp2 vbp vdd vdd sg13_lv_pmos w=12u ng=2 l=1u   as=3.18p ad=3.18p ps=19.06u pd=19.06u ; fold source, 2 units
XWC1  wf1 vcp wp1 vdd sg13_lv_pmos w=6u  ng=2 l=0.3u as=1.59p ad=1.59p ps=10.06u pd=10.06u ; fold cascode
XWC2  w   vcp wp2 vdd sg13_lv_pmos w=6u  ng=2 l=0.3u as=1.59p ad=1.59p ps=10.06u pd=10.06u ; fold cascode, output
XWN1  wf1 wf1 vss vss sg13_lv_nmos w=2u  ng=2 l=1u   as=0.53p ad=0.53p ps=4.06u  pd=4.06u  ; mirror: L 1u for loop gain
XWN2  w   wf1 vss vss sg13_lv_nmos w=2u  ng=2 l=1u   as=0.53p ad=0.53p ps=4.06u  pd=4.06u  ; mirror output
XWCL  w   vss cap_cmim w=14u l=14u                                                       ; 0.3 pF: holds the crossover below the fold poles with a light load
XWO2  wf1 enb vss vss sg13_lv_nmos w=0.3u ng=1 l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; power-down
.ends cfoa_w

.subckt cfoa y x z w en enb vbn vbp vcn vcp vdd vss k=1
XC y x z op on en enb vbn vbp vcn vcp vdd vss ccii k={k}
XW z w w en enb vbn vbp vcn vcp vdd vss cfoa_w
.ends cfoa
