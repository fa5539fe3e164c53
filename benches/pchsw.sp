* ==================================================================================================
* pchsw.sp: precharge switch: on-resistance, leakage, capacitance
* ==================================================================================================
* X1        closed, 1 mV across at vdd/2: ron_kohm
* X2, X3    open, +-170 mV across: leak_pa, worst |I| out of the node side
* X4, X5    open, AC on a, on b: cadd_ff, worst at 1 MHz
* also      ron_lo_kohm, ron_hi_kohm (ends at vdd/2 -+ 170 mV), vdd_v
* an open copy takes pre and preb crossed
.include $ROOT/benches/bench.inc
.csparam opguard = 0
.csparam oppoint = 1
Venl enl 0 {vdd}
Vprel prel 0 {vdd}                ; pre high, preb low
Vvb vb 0 {vdd/2}

* closed, at vdd/2
Va1 a1 0 {vdd/2+1m}
X1 a1 vb pre preb vdd 0 pchsw
* closed, both ends at vdd/2 - 170 mV and vdd/2 + 170 mV
Vbl bl 0 {vdd/2-0.17}
Val al 0 {vdd/2-0.17+1m}
X6 al bl pre preb vdd 0 pchsw
Vbh bh 0 {vdd/2+0.17}
Vah ah 0 {vdd/2+0.17+1m}
X7 ah bh pre preb vdd 0 pchsw
* open, +-170 mV across
Va2 a2 0 {vdd/2+0.17}
X2 a2 vb preb pre vdd 0 pchsw
Va3 a3 0 {vdd/2-0.17}
X3 a3 vb preb pre vdd 0 pchsw
* open, capacitance of each side
Va4 a4 0 dc {vdd/2} ac 1
Vb4 b4 0 dc {vdd/2}
X4 a4 b4 preb pre vdd 0 pchsw
Va5 a5 0 dc {vdd/2}
Vb5 b5 0 dc {vdd/2} ac 1
X5 a5 b5 preb pre vdd 0 pchsw

.control
op
let ron = -1m / i(Va1) / 1k
let ronl = -1m / i(Val) / 1k
let ronh = -1m / i(Vah) / 1k
let l2 = abs(i(Va2)) / 1p
let l3 = abs(i(Va3)) / 1p
let leak = l3
if l2 gt l3
  let leak = l2
end
* sanity: a closed switch has a finite positive R; a failed op leaves nothing sane
if (ron le 0) or (ron gt 1e6)
  echo "ERROR: on-resistance out of range, op failed"
  let ron = 1e9
end
let vsup = v(vdd)
echo "vdd_v = $&vsup"
echo "ron_kohm = $&ron"
echo "ron_lo_kohm = $&ronl"
echo "ron_hi_kohm = $&ronh"
echo "leak_pa = $&leak"
ac lin 1 1meg 1meg
let ca = -imag(i(Va4)) / (2*pi*1e6) / 1f
let cb = -imag(i(Vb5)) / (2*pi*1e6) / 1f
let cadd = cb
if ca gt cb
  let cadd = ca
end
if (ca le 0) or (cb le 0)
  echo "ERROR: capacitance not positive, ac failed"
  let cadd = 1e9
end
echo "cadd_ff = $&cadd"
.endc
.end
