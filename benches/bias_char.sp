* ==================================================================================================
* bias_char.sp: bias lines, unit currents, supply and power-down current
* ==================================================================================================
* load      63 units a line as banks (the filter's 16 x 4 unit gates), drains on bench supplies
* probes    one cascoded and one plain (|VDS| = 0.25 V) unit per polarity
* en        steps at 1 us (benches/bench.inc); the reference follows it and is counted in vdd
* figures   vbn_v, vbp_v, vcn_v, vcp_v (from their rails); in_casc_ua, ip_casc_ua, vds_n_casc_v,
*           vds_p_casc_v; in_025_ua, ip_025_ua; idd_ua (bias, two vbref, two vbbuf, 10 uA);
*           ipd_85c_ua (the same with en low at 85 C)
.include $ROOT/benches/bench.inc
.csparam opguard = 0
.csparam oppoint = 1
Vddl vddl 0 {vdd}                 ; bench supply of the gate-load banks
Vmid mid 0 {vdd/2}                ; drains of the load banks and far ends of the VB loads

* enable: low until 1 us, 5 ns edge; precharge: high until 2.5 us (the references' filters bypassed)
Venl enl 0 PWL(0 0 1u 0 1.005u {vdd})
Vprel prel 0 PWL(0 {vdd} 2.5u {vdd} 2.505u 0)

XDUT ibias en enb vbn vbp vcn vcp vdd 0 bias
* the blocks that share the supply row, as in ip/core.sp: two references (filters bypassed until 1.5 us
* after en, then released) and two VB buffers, each on its own reference and with a 1 kOhm rppd standing
* in for the filter resistors, far end at a stiff vdd/2 (no DC current)
XRI refi pre en vdd 0 vbref
XRQ refq pre en vdd 0 vbref
XVI refi vbi en enb vbn vbp vdd 0 vbbuf
XVQ refq vbq en enb vbn vbp vdd 0 vbbuf
XRLI vbi mid 0 rppd w=1u l=3.8u b=0
XRLQ vbq mid 0 rppd w=1u l=3.8u b=0

* ---- gate load: 63 units per line, in operation ----
XLN  lns  vbn 0   0    sg13_lv_nmos w=126u l=1u ng=63 as=37.8p ad=37.8p ps=378u pd=378u
XLNC mid  vcn lns 0    sg13_lv_nmos w=126u l=1u ng=63 as=37.8p ad=37.8p ps=378u pd=378u
XLP  lps  vbp vddl vddl sg13_lv_pmos w=378u l=1u ng=63 as=113p ad=113p ps=882u pd=882u
XLPC mid  vcp lps vddl sg13_lv_pmos w=378u l=1u ng=63 as=113p ad=113p ps=882u pd=882u
* cascoded probe units (the 64th on each line), drains at vdd/2 through 0 V ammeters
Vqn mid qnd 0
XQN  qns  vbn 0   0    sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XQNC qnd  vcn qns 0    sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Vqp qpd mid 0
XQP  qps  vbp vddl vddl sg13_lv_pmos w=6u l=1u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
XQPC qpd  vcp qps vddl sg13_lv_pmos w=6u l=1u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
* plain probe units at |VDS| = 0.25 V
Vn25 n25 0 0.25
XQN25 n25 vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Vp25 p25 0 {vdd-0.25}
XQP25 p25 vbp vddl vddl sg13_lv_pmos w=6u l=1u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u

.options method=gear reltol=1e-4
.control
save v(vbn) v(vbp) v(vcn) v(vcp) v(qns) v(qps) v(vdd) i(vdd) i(Vqn) i(Vqp) i(Vn25) i(Vp25)
tran 2n 4u
let ok = 1
meas tran vbn_m avg v(vbn) from=3.5u to=4u
meas tran vbp_m avg v(vbp) from=3.5u to=4u
meas tran vcn_m avg v(vcn) from=3.5u to=4u
meas tran vcp_m avg v(vcp) from=3.5u to=4u
meas tran vqns avg v(qns) from=3.5u to=4u
meas tran vqps avg v(qps) from=3.5u to=4u
meas tran iqn avg i(Vqn) from=3.5u to=4u
meas tran iqp avg i(Vqp) from=3.5u to=4u
meas tran in25 avg i(Vn25) from=3.5u to=4u
meas tran ip25 avg i(Vp25) from=3.5u to=4u
meas tran idd avg i(vdd) from=3.5u to=4u
meas tran vddm avg v(vdd) from=3.5u to=4u
* a failed measure leaves no vector: mark the run failed rather than print a stale value
if (length(vbn_m) < 1) or (length(idd) < 1) or (length(iqn) < 1) or (length(iqp) < 1)
  let ok = 0
end
if ok = 1
  let vbn_v = vbn_m
  let vbp_v = vddm - vbp_m
  let vcn_v = vcn_m
  let vcp_v = vddm - vcp_m
  let in_casc_ua = iqn / 1u
  let ip_casc_ua = iqp / 1u
  let vds_n_casc_v = vqns
  let vds_p_casc_v = vddm - vqps
  let in_025_ua = -in25 / 1u
  let ip_025_ua = ip25 / 1u
  let idd_ua = -idd / 1u
  echo "vbn_v = $&vbn_v"
  echo "vbp_v = $&vbp_v"
  echo "vcn_v = $&vcn_v"
  echo "vcp_v = $&vcp_v"
  echo "in_casc_ua = $&in_casc_ua"
  echo "ip_casc_ua = $&ip_casc_ua"
  echo "vds_n_casc_v = $&vds_n_casc_v"
  echo "vds_p_casc_v = $&vds_p_casc_v"
  echo "in_025_ua = $&in_025_ua"
  echo "ip_025_ua = $&ip_025_ua"
  echo "idd_ua = $&idd_ua"
else
  echo "ERROR: bias_char enabled transient failed"
  echo "idd_ua = 1e9"
end
* power-down at 85 C: the same transient, averaged while en is still low
option temp=85
tran 2n 1u
meas tran ipd avg i(vdd) from=0.5u to=0.95u
if length(ipd) < 1
  echo "ERROR: bias_char power-down transient failed"
  echo "ipd_85c_ua = 1e9"
else
  let ipd_85c_ua = -ipd / 1u
  echo "ipd_85c_ua = $&ipd_85c_ua"
end
.endc
.end
