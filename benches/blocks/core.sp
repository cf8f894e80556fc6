* blk_core: the PTAT core alone with ideal loops: trim ladder, tap tree, capacitances, TC
.include ../../blocks/core.spice

vdd VDD 0 {vdd}
* trim pins, code 32
vt0 TRIM0 0 dc 0
vt1 TRIM1 0 dc 0
vt2 TRIM2 0 dc 0
vt3 TRIM3 0 dc 0
vt4 TRIM4 0 dc 0
vt5 TRIM5 0 dc {vdd}

* TAPO on G1B, EAR on G1A, as in the top
xcore VDD 0 EA EB NT VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 G1B G1A G1A G1B D1A D1B S1 core

* the mirror's copies, unity, set by the control block
ipa 0 EA dc 2u
ipb 0 EB dc 2u
in 0 NT dc 2.7u
isum 0 VREF dc 4.7u

* OP1's pair: drains, tail
vd1a D1A 0 0.9
vd1b D1B 0 0.9
itail S1 0 1u

* ac test currents for the tree's and the chain's resistance
itree 0 G1B dc 0 ac 0
ichain 0 G1A dc 0 ac 0

* capacitance copy, pins held near the operating point
xcc VDD 0 cEA cEB cNT cVREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 cTAPO cEAR cG1A cG1B D1A D1B cS1 core
vcea cEA 0 0.698
vceb cEB 0 0.705
vcnt cNT 0 dc 0.698 ac 0
vcvref cVREF 0 dc 1.0 ac 0
vctapo cTAPO 0 dc 0.698 ac 0
vcear cEAR 0 dc 0.698 ac 0
vcg1a cG1A 0 dc 0.698
vcg1b cG1B 0 dc 0.698 ac 0
vcs1 cS1 0 0.25

* the corner's temperature, for the control block
btemp tnode 0 v = temper

.control
set num_threads=1
.include default_op.ctl
* the ladder steps are read to 0.01 mV
option reltol=1e-6 vntol=1e-8
* vectors made before the first analysis live in the const plot and stay visible in
* every later plot
let k = 0
let pass = 0
let tcor = 0
let vddv = 0
let ipx = 2e-6
let inx = 2.7e-6
let isx = 4.7e-6
let lerr = 0
let nerr = 0
let ip32 = 0
let vs1_32 = 0
let vea32 = 0
let in32 = 0
let vmv = 0
let g0 = 0
let g1 = 0
let g2 = 0
let g3 = 0
let g4 = 0
let g5 = 0
let vr = vector(64)
let st = vector(63)
let zt = vector(64)
let tt = 0
let vt = vector(34)
let imax = 0
let ya = 0
let yb = 0
let yc = 0
let vmax = 0
let vmin = 0
let vref32_mv = 0
let step_max_mv = 0
let step_min_mv = 0
let vref_lo_mv = 0
let vref_hi_mv = 0
let sum_up_mv = 0
let sum_dn_mv = 0
let ip32_ua = 0
let in32_ua = 0
let c_vref_ff = 0
let c_nt_ff = 0
let vgs_pair_mv = 0
let tree_kohm = 0
let tree_min_kohm = 0
let chain_kohm = 0
let c_tapo_ff = 0
let c_ear_ff = 0
let c_g1b_ff = 0
let box_ppm = 0
let tzero_c = 0
let vref_m40_mv = 0
let vref_125_mv = 0

* no device probes: the core's extraction renumbers its devices
save v(g1a) v(g1b) v(ea) v(eb) v(nt) v(vref) v(vdd) v(tnode) v(xcore.e8) i(vctapo) i(vcear) i(vcg1b) i(vcvref) i(vcnt) v(s1)
save v(xcore.tap01) v(xcore.tap02) v(xcore.tap03) v(xcore.tap04) v(xcore.tap05) v(xcore.tap06) v(xcore.tap07) v(xcore.tap08)
save v(xcore.tap09) v(xcore.tap10) v(xcore.tap11) v(xcore.tap12) v(xcore.tap13) v(xcore.tap14) v(xcore.tap15) v(xcore.tap16)
save v(xcore.tap17) v(xcore.tap18) v(xcore.tap19) v(xcore.tap20) v(xcore.tap21) v(xcore.tap22) v(xcore.tap23) v(xcore.tap24)
save v(xcore.tap25) v(xcore.tap26) v(xcore.tap27) v(xcore.tap28) v(xcore.tap29) v(xcore.tap30) v(xcore.tap31) v(xcore.tap32)
save v(xcore.tap33) v(xcore.tap34) v(xcore.tap35) v(xcore.tap36) v(xcore.tap37) v(xcore.tap38) v(xcore.tap39) v(xcore.tap40)
save v(xcore.tap41) v(xcore.tap42) v(xcore.tap43) v(xcore.tap44) v(xcore.tap45) v(xcore.tap46) v(xcore.tap47) v(xcore.tap48)
save v(xcore.tap49) v(xcore.tap50) v(xcore.tap51) v(xcore.tap52) v(xcore.tap53) v(xcore.tap54) v(xcore.tap55) v(xcore.tap56)
save v(xcore.tap57) v(xcore.tap58) v(xcore.tap59) v(xcore.tap60) v(xcore.tap61) v(xcore.tap62) v(xcore.tap63)

* ---- operating point at the corner's temperature, code 32
* ideal op-amps: Newton passes on fixed sources, I_P to V(G1A) = V(G1B), I_N to
* V(NT) = V(EA); no behavioural loop in the matrix, so no all-off state to fall into
op
let tcor = v(tnode)
let vddv = v(vdd)
let pass = 0
let lerr = abs(v(g1a) - v(g1b)) + abs(v(ea) - v(nt))/10
while pass < 4 and lerr > 2e-7
  let ipx = ipx*(1 + (v(g1a) - v(g1b))/(v(g1b) - v(xcore.e8)))
  let inx = inx*v(ea)/v(nt)
  let isx = ipx + inx
  alter ipa dc = $&ipx
  alter ipb dc = $&ipx
  alter in dc = $&inx
  alter isum dc = $&isx
  op
  let lerr = abs(v(g1a) - v(g1b)) + abs(v(ea) - v(nt))/10
  let pass = pass + 1
end
let lerr = abs(v(g1a) - v(g1b))
let nerr = abs(v(ea) - v(nt))
if lerr > 2e-6 or nerr > 1e-5 or v(vref) < 0.5
  echo "ERROR: ideal loops not settled or core off at the corner's temperature"
  quit 1
end

* ---- trim ladder, 27 C
option temp=27
let k = 0
while k < 64
  let g0 = (k - 2*floor(k/2))*vddv
  let g1 = (floor(k/2) - 2*floor(k/4))*vddv
  let g2 = (floor(k/4) - 2*floor(k/8))*vddv
  let g3 = (floor(k/8) - 2*floor(k/16))*vddv
  let g4 = (floor(k/16) - 2*floor(k/32))*vddv
  let g5 = floor(k/32)*vddv
  alter vt0 dc = $&g0
  alter vt1 dc = $&g1
  alter vt2 dc = $&g2
  alter vt3 dc = $&g3
  alter vt4 dc = $&g4
  alter vt5 dc = $&g5
  op
  let pass = 0
  let lerr = abs(v(g1a) - v(g1b)) + abs(v(ea) - v(nt))/10
  while pass < 4 and lerr > 2e-7
    let ipx = ipx*(1 + (v(g1a) - v(g1b))/(v(g1b) - v(xcore.e8)))
    let inx = inx*v(ea)/v(nt)
    let isx = ipx + inx
    alter ipa dc = $&ipx
    alter ipb dc = $&ipx
    alter in dc = $&inx
    alter isum dc = $&isx
    op
    let lerr = abs(v(g1a) - v(g1b)) + abs(v(ea) - v(nt))/10
    let pass = pass + 1
  end
  let lerr = abs(v(g1a) - v(g1b))
  let nerr = abs(v(ea) - v(nt))
  if lerr > 2e-6 or nerr > 1e-5 or v(vref) < 0.5
    echo "ERROR: ideal loops not settled or core off at code $&k"
    quit 1
  end
  let vr[k] = v(vref)
  if k = 32
    let ip32 = ipx
    let in32 = inx
    let vs1_32 = v(s1)
    let vea32 = v(ea)
  end
  destroy all
  let k = k + 1
end
let k = 0
while k < 63
  let st[k] = vr[k+1] - vr[k]
  let k = k + 1
end
let k = 0
while k < 64
  let vmv = vr[k]*1e3
  echo "ladder $&k $&vmv"
  let k = k + 1
end
let vref32_mv = vr[32]*1e3
let step_max_mv = vecmax(st)*1e3
let step_min_mv = vecmin(st)*1e3
let vref_lo_mv = vecmin(vr)*1e3
let vref_hi_mv = vecmax(vr)*1e3
let sum_up_mv = (vr[63] - vr[32])*1e3
let sum_dn_mv = (vr[32] - vr[0])*1e3
let ip32_ua = ip32*1e6
let in32_ua = in32*1e6
echo "vref32_mv = $&vref32_mv"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "vref_lo_mv = $&vref_lo_mv"
echo "vref_hi_mv = $&vref_hi_mv"
echo "sum_up_mv = $&sum_up_mv"
echo "sum_dn_mv = $&sum_dn_mv"
echo "ip32_ua = $&ip32_ua"
echo "in32_ua = $&in32_ua"
* the pair's Vgs at 0.5 uA a side
let vgs_pair_mv = (vea32 - vs1_32)*1e3
echo "vgs_pair_mv = $&vgs_pair_mv"

* ---- tap tree, TAPO to the selected tap, every code, corner's temperature
option temp=$&tcor
alter itree ac = 1
let k = 0
while k < 64
  let g0 = (k - 2*floor(k/2))*vddv
  let g1 = (floor(k/2) - 2*floor(k/4))*vddv
  let g2 = (floor(k/4) - 2*floor(k/8))*vddv
  let g3 = (floor(k/8) - 2*floor(k/16))*vddv
  let g4 = (floor(k/16) - 2*floor(k/32))*vddv
  let g5 = floor(k/32)*vddv
  alter vt0 dc = $&g0
  alter vt1 dc = $&g1
  alter vt2 dc = $&g2
  alter vt3 dc = $&g3
  alter vt4 dc = $&g4
  alter vt5 dc = $&g5
  op
  let pass = 0
  let lerr = abs(v(g1a) - v(g1b)) + abs(v(ea) - v(nt))/10
  while pass < 4 and lerr > 2e-7
    let ipx = ipx*(1 + (v(g1a) - v(g1b))/(v(g1b) - v(xcore.e8)))
    let inx = inx*v(ea)/v(nt)
    let isx = ipx + inx
    alter ipa dc = $&ipx
    alter ipb dc = $&ipx
    alter in dc = $&inx
    alter isum dc = $&isx
    op
    let lerr = abs(v(g1a) - v(g1b)) + abs(v(ea) - v(nt))/10
    let pass = pass + 1
  end
  let lerr = abs(v(g1a) - v(g1b))
  if lerr > 2e-6 or v(vref) < 0.5
    echo "ERROR: ideal loops not settled or core off at code $&k (tree)"
    quit 1
  end
  ac lin 1 10 10
  if k = 0
    let zt[k] = mag(v(g1b) - v(eb))
  else
    if k < 10
      let zt[k] = mag(v(g1b) - v(xcore.tap0$&k))
    else
      let zt[k] = mag(v(g1b) - v(xcore.tap$&k))
    end
  end
  destroy all
  let k = k + 1
end
alter itree ac = 0
let tree_kohm = vecmax(zt)/1e3
let tree_min_kohm = vecmin(zt)/1e3
echo "tree_temp_c = $&tcor"
echo "tree_kohm = $&tree_kohm"
echo "tree_min_kohm = $&tree_min_kohm"
* replica chain, EA to EAR (the last code's operating point)
alter ichain ac = 1
ac lin 1 10 10
let chain_kohm = mag(v(g1a) - v(ea))/1e3
alter ichain ac = 0
echo "chain_kohm = $&chain_kohm"
* capacitances at code 0: the copy's tap is EB, held, so the tree ends at an ac ground
* as the chain does at EA
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
alter vctapo ac = 1
ac lin 1 1e5 1e5
let c_tapo_ff = -imag(i(vctapo))/(2*pi*1e5)*1e15
alter vctapo ac = 0
alter vcear ac = 1
ac lin 1 1e5 1e5
let c_ear_ff = -imag(i(vcear))/(2*pi*1e5)*1e15
alter vcear ac = 0
alter vcg1b ac = 1
ac lin 1 1e5 1e5
let c_g1b_ff = -imag(i(vcg1b))/(2*pi*1e5)*1e15
alter vcg1b ac = 0
alter vcvref ac = 1
ac lin 1 1e5 1e5
let c_vref_ff = -imag(i(vcvref))/(2*pi*1e5)*1e15
alter vcvref ac = 0
alter vcnt ac = 1
ac lin 1 1e5 1e5
let c_nt_ff = -imag(i(vcnt))/(2*pi*1e5)*1e15
alter vcnt ac = 0
echo "c_vref_ff = $&c_vref_ff"
echo "c_nt_ff = $&c_nt_ff"
echo "c_tapo_ff = $&c_tapo_ff"
echo "c_ear_ff = $&c_ear_ff"
echo "c_g1b_ff = $&c_g1b_ff"

* ---- temperature sweep, code 32
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = $&vddv
let k = 0
while k < 34
  let tt = 5*k - 40
  option temp=$&tt
  op
  let pass = 0
  let lerr = abs(v(g1a) - v(g1b)) + abs(v(ea) - v(nt))/10
  while pass < 4 and lerr > 2e-7
    let ipx = ipx*(1 + (v(g1a) - v(g1b))/(v(g1b) - v(xcore.e8)))
    let inx = inx*v(ea)/v(nt)
    let isx = ipx + inx
    alter ipa dc = $&ipx
    alter ipb dc = $&ipx
    alter in dc = $&inx
    alter isum dc = $&isx
    op
    let lerr = abs(v(g1a) - v(g1b)) + abs(v(ea) - v(nt))/10
    let pass = pass + 1
  end
  let lerr = abs(v(g1a) - v(g1b))
  let nerr = abs(v(ea) - v(nt))
  if lerr > 2e-6 or nerr > 1e-5 or v(vref) < 0.5
    echo "ERROR: ideal loops not settled or core off at $&tt C"
    quit 1
  end
  let vt[k] = v(vref)
  destroy all
  let k = k + 1
end
let k = 0
while k < 34
  let vmv = vt[k]*1e3
  let tt = 5*k - 40
  echo "tc $&tt $&vmv"
  let k = k + 1
end
let vmax = vecmax(vt)
let vmin = vecmin(vt)
let k = 0
while k < 34
  if vt[k] = vmax
    let imax = k
  end
  let k = k + 1
end
if imax < 1 or imax > 32
  echo "ERROR: VREF has its maximum at an end of the range"
  quit 1
end
* maximum refined by a parabola through the three highest points
let ya = vt[imax-1]
let yb = vt[imax]
let yc = vt[imax+1]
let tzero_c = 5*imax - 40 + 2.5*(ya - yc)/(ya - 2*yb + yc)
let vmax = yb - (ya - yc)^2/(8*(ya - 2*yb + yc))
let box_ppm = (vmax - vmin)/(vr[32]*165)*1e6
let vref_m40_mv = vt[0]*1e3
let vref_125_mv = vt[33]*1e3
echo "box_ppm = $&box_ppm"
echo "tzero_c = $&tzero_c"
echo "vref_m40_mv = $&vref_m40_mv"
echo "vref_125_mv = $&vref_125_mv"
.endc
.end
