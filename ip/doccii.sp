* ==================================================================================================
* doccii.sp: dual-output CCII (Z+ and Z-), the couplers
* ==================================================================================================
* ccii (ip/ccii.sp, lag = 2) with a Z- on the same push and pull gates: i_Z- = -i_Z+.
* Both couplers of a section are this cell, so that they match: the I one injects by Z-, the Q one by
* Z+, and each sends its unused output to its own path's VB.
*
* a           copy scale of push and pull copies, as ip/ccii.sp's a
* bn, bp      Z- mirror scales: the NMOS (bn) and PMOS (bp) mirror pairs bn x np (bp x np) fingers of bn
*             (bp) times the L: area bn^2 (bp^2) for matching. 1 in sections 2 and 3; section 1 takes
*             bn = 4, bp = 2: the NMOS pair, 2u/0.5u a finger, was the coupler's largest error (3.2 mV a
*             pair); the PMOS pair already draws half of it a finger
* lag         Z+ lag units (ccii's lag): set so that Z+ lags as the Z- mirrors do (2 at bn = bp = 1;
*             5 at section 1's bn = 4, bp = 2: its longer mirrors are slower)
*
* subcircuits: doccii_zn op on z ... (the Z- output); doccii y x zp zn ... (the cell)

* --------------------------------------------------------------------------------------------------
* Z-: push copy into an NMOS mirror, pull copy into a PMOS mirror, both wide-swing cascode
* --------------------------------------------------------------------------------------------------
.subckt doccii_zn op on z vcn vcp vdd vss k=1 a=1 bn=1 bp=1
.param np={ceil(k-0.001)}
* ---- push copy -> NMOS mirror: Z- sinks the push current
XMPC  pc op vdd vdd sg13_lv_pmos w={6u*a*np} ng={a*np} l={0.5u*a} as={6u*(0.34u+(a*np-1)*0.19u)} ad={6u*(0.34u+(a*np-1)*0.19u)} ps={6u*(a*np+1)+0.68u+(a*np-1)*0.38u} pd={6u*(a*np+1)+0.68u+(a*np-1)*0.38u} ; push copy
XMPCC nd  vcp pc  vdd sg13_lv_pmos w={12u*np}  ng={2*np} l=1u   as={6u*(0.34u+(2*np-1)*0.19u)} ad={6u*(0.34u+(2*np-1)*0.19u)} ps={6u*(2*np+1)+0.68u+(2*np-1)*0.38u} pd={6u*(2*np+1)+0.68u+(2*np-1)*0.38u} ; its cascode
XMNDC nd  vcn nds vss sg13_lv_nmos w={2u*4*np} ng={4*np} l=1u   as={2u*(0.34u+(4*np-1)*0.19u)} ad={2u*(0.34u+(4*np-1)*0.19u)} ps={2u*(4*np+1)+0.68u+(4*np-1)*0.38u} pd={2u*(4*np+1)+0.68u+(4*np-1)*0.38u}     ; mirror input cascode: 4 units a finger, for VDS of the mirror (at ff_hot, 0.12 V, the edge of saturation, gave a 3 % error)
XMND  nds nd vss vss sg13_lv_nmos w={2u*bn*np} ng={bn*np} l={0.5u*bn} as={2u*(0.34u+(bn*np-1)*0.19u)} ad={2u*(0.34u+(bn*np-1)*0.19u)} ps={2u*(bn*np+1)+0.68u+(bn*np-1)*0.38u} pd={2u*(bn*np+1)+0.68u+(bn*np-1)*0.38u} ; mirror input: bn = 1: short L, pole far above 2 MHz; longer for matching, its lag paid by lag
XMNO  nos nd vss vss sg13_lv_nmos w={2u*bn*np} ng={bn*np} l={0.5u*bn} as={2u*(0.34u+(bn*np-1)*0.19u)} ad={2u*(0.34u+(bn*np-1)*0.19u)} ps={2u*(bn*np+1)+0.68u+(bn*np-1)*0.38u} pd={2u*(bn*np+1)+0.68u+(bn*np-1)*0.38u} ; mirror output
XMNOC z   vcn nos vss sg13_lv_nmos w={2u*4*np} ng={4*np} l=1u   as={2u*(0.34u+(4*np-1)*0.19u)} ad={2u*(0.34u+(4*np-1)*0.19u)} ps={2u*(4*np+1)+0.68u+(4*np-1)*0.38u} pd={2u*(4*np+1)+0.68u+(4*np-1)*0.38u}     ; output cascode
* ---- pull copy -> PMOS mirror: Z- sources the pull current
XMNC  nc on vss vss sg13_lv_nmos w={4u*a*np} ng={a*np} l={1u*a} as={4u*(0.34u+(a*np-1)*0.19u)} ad={4u*(0.34u+(a*np-1)*0.19u)} ps={4u*(a*np+1)+0.68u+(a*np-1)*0.38u} pd={4u*(a*np+1)+0.68u+(a*np-1)*0.38u} ; pull copy
XMNCC pd  vcn nc  vss sg13_lv_nmos w={4u*np}   ng={2*np} l=1u   as={2u*(0.34u+(2*np-1)*0.19u)} ad={2u*(0.34u+(2*np-1)*0.19u)} ps={2u*(2*np+1)+0.68u+(2*np-1)*0.38u} pd={2u*(2*np+1)+0.68u+(2*np-1)*0.38u} ; its cascode
XMPDC pd  vcp pds vdd sg13_lv_pmos w={6u*2*np} ng={2*np} l=1u   as={6u*(0.34u+(2*np-1)*0.19u)} ad={6u*(0.34u+(2*np-1)*0.19u)} ps={6u*(2*np+1)+0.68u+(2*np-1)*0.38u} pd={6u*(2*np+1)+0.68u+(2*np-1)*0.38u}     ; mirror input cascode
XMPD  pds pd vdd vdd sg13_lv_pmos w={6u*bp*np} ng={bp*np} l={0.5u*bp} as={6u*(0.34u+(bp*np-1)*0.19u)} ad={6u*(0.34u+(bp*np-1)*0.19u)} ps={6u*(bp*np+1)+0.68u+(bp*np-1)*0.38u} pd={6u*(bp*np+1)+0.68u+(bp*np-1)*0.38u} ; mirror input: short L
XMPO  pos pd vdd vdd sg13_lv_pmos w={6u*bp*np} ng={bp*np} l={0.5u*bp} as={6u*(0.34u+(bp*np-1)*0.19u)} ad={6u*(0.34u+(bp*np-1)*0.19u)} ps={6u*(bp*np+1)+0.68u+(bp*np-1)*0.38u} pd={6u*(bp*np+1)+0.68u+(bp*np-1)*0.38u} ; mirror output
XMPOC z   vcp pos vdd sg13_lv_pmos w={6u*2*np} ng={2*np} l=1u   as={6u*(0.34u+(2*np-1)*0.19u)} ad={6u*(0.34u+(2*np-1)*0.19u)} ps={6u*(2*np+1)+0.68u+(2*np-1)*0.38u} pd={6u*(2*np+1)+0.68u+(2*np-1)*0.38u}     ; output cascode
.ends doccii_zn

.subckt doccii y x zp zn en enb vbn vbp vcn vcp vdd vss k=1 a=1 bn=1 bp=1 lag=2
XC  y x zp op on en enb vbn vbp vcn vcp vdd vss ccii k={k} lag={lag} a={a} ; Z+ lag as the Z- mirrors'
XZN op on zn vcn vcp vdd vss doccii_zn k={k} a={a} bn={bn} bp={bp}
.ends doccii
