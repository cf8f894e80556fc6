op1 block bench: OP1 with a copy of its pair in a closed PTAT loop of stand-ins
.include ../../blocks/op1.spice

* GP's planned mirror gate load
.param cgp=12p
.param inbt=0.25u

* supply, ramped in the transient only
vdd  vdd 0 dc {vdd} pwl(0 {vdd} 260u {vdd} 261u 1.62 280u 1.62 {280u+0.36/1980} 1.98 600u 1.98)
* PD for the wake-up test
vpd  pd 0 dc 0 pwl(0 0 10u 0 10.1u 1 50u 1 50.1u 0)
spd  vdd gp pd 0 swpd
.model swpd sw vt=0.5 vh=0.01 ron=1k roff=1e12
* OP1's ammeter
vop  vdd vdda 0

* bias: ideal sources into the starter's planned diodes
xdnbt nbt nbt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
inbt  vdd nbt dc {inbt} pwl(0 {inbt} 10u {inbt} 10.1u 0 50u 0 50.1u {inbt})
* IBN (OP1's sink bias), PDB
inbn  vdd nbn dc 1.5u pwl(0 1.5u 10u 1.5u 10.1u 0 50u 0 50.1u 1.5u)
vpdb  pdbb 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 10.1u 0 50u 0 50.1u {vdd})

* OP1 under test
xop1 vdda 0 nbt nbn pdbb d1a d1b s1 outo x op1
* loop probe, series vlp and shunt ilp, as in the top
vlp  gp outo dc 0 ac 1
ilp  0 gp dc 0 ac 0

* OP1's pair, a copy of the core's quad at its area (W12 L24): the kit has no model past L 20 u
xm1a1 d1a g1a s1 0 sky130_fd_pr__nfet_01v8_lvt w=14.4 l=20 ad=4.176 as=4.176 pd=29.38 ps=29.38
xm1a2 d1a g1a s1 0 sky130_fd_pr__nfet_01v8_lvt w=14.4 l=20 ad=4.176 as=4.176 pd=29.38 ps=29.38
xm1b1 d1b g1b s1 0 sky130_fd_pr__nfet_01v8_lvt w=14.4 l=20 ad=4.176 as=4.176 pd=29.38 ps=29.38
xm1b2 d1b g1b s1 0 sky130_fd_pr__nfet_01v8_lvt w=14.4 l=20 ad=4.176 as=4.176 pd=29.38 ps=29.38
* wire loads as in the top (ESTIMATE)
cwd1a d1a 0 20f
cwd1b d1b 0 20f
cws1  s1  0 10f
cwgp  gp  0 40f
cwg1a g1a 0 20f
cwg1b g1b 0 20f

* PTAT mirror stand-in: two pfet_01v8 from GP plus the rest of the gate load
xmp1 eam gp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp2 eb  gp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
cgp  gp  vdd {cgp}
vcore eam ea 0
* core stand-in: Q1, R1 and the eight-unit array
xq1 0 0 ea sky130_fd_pr__pnp_05v5_W3p40L3p40
r1  eb ebb 27k
xq2 0 0 ebb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3 0 0 ebb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq4 0 0 ebb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq5 0 0 ebb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq6 0 0 ebb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq7 0 0 ebb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8 0 0 ebb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq9 0 0 ebb sky130_fd_pr__pnp_05v5_W3p40L3p40
* tap tree (tap = EB) and replica chain; vcm: the ss_cold common-mode lift
rtap eb  g1bx 30k
rrep ea  g1ax 30k
vcmb g1b g1bx 0
vcma g1a g1ax 0

* bench starter against the zero-current state: 5 uA on GP below about 0.3 uA of core
* current, about 10 fA at 2 uA
bst gp 0 i = 5u*exp(-max(i(vcore),0)/100n)*(v(pd) < 0.5 ? 1 : 0)

.nodeset v(gp)={vdd-1.15} v(ea)=0.65 v(eb)=0.7 v(g1a)=0.65 v(g1b)=0.65 v(s1)=0.25
+ v(d1a)={vdd-0.4} v(d1b)={vdd-0.4} v(x)={vdd-1.0} v(xop1.y)=0.55
+ v(xop1.vbp)={vdd-1.29} v(xop1.ntb)=0.5

.control
.include default_op.ctl
set num_threads=1
save all @m.xm1a1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xm1a1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xm1b1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xm1b1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xop1.xmt1.msky130_fd_pr__nfet_01v8[vds] @m.xop1.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xop1.xmk1.msky130_fd_pr__nfet_01v8[id]
op
let vdd0 = v(vdd)
if vdd0 < 1.7
  * ss_cold: lift the pair's common mode to 0.82 V (DR2 case)
  let dcm = 0.82 - v(ea)
  alter vcma dc = dcm
  alter vcmb dc = dcm
  op
end
set ok = 1
let icore = i(vcore)
if icore < 1u
  echo "error: the PTAT loop is off (core current $&icore A)"
  set ok = 0
end
let vdsa = @m.xm1a1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xm1a1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vdsb = @m.xm1b1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xm1b1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vdsp = vdsa
if vdsb < vdsa
  let vdsp = vdsb
end
let q = vdsp*1e3
set s_vds = "$&q"
let q = (@m.xop1.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xop1.xmt1.msky130_fd_pr__nfet_01v8[vdsat])*1e3
set s_tail = "$&q"
let q = (v(g1b) - v(g1a))*1e6
set s_vos = "$&q"
* iq includes the pair's current
let q = i(vop)*1e6
set s_iq = "$&q"
* sink: six units
let q = 6*@m.xop1.xmk1.msky130_fd_pr__nfet_01v8[id]*1e6
set s_sink = "$&q"
let q = icore*1e6
set s_icore = "$&q"
let q = v(gp)
set s_vgp = "$&q"
* vin: the pair's common mode
let q = v(g1a)
set s_vin = "$&q"
* drop the op plots so that the two ac runs are ac1 and ac2
destroy all
* loop gain by Tian's method (Middlebrook's double injection): voltage run, then current run
ac dec 20 1m 100meg
let tv = -v(outo)/v(gp)
let av = v(outo)/(v(g1b)-v(g1a))
let bt = (v(g1b)-v(g1a))/v(gp)
let q = db(av[0])
set s_gain = "$&q"
let q = db(bt[0])
set s_beta = "$&q"

alter vlp acmag=0
alter ilp acmag=1
ac dec 20 1m 100meg
let ti = i(vlp)/(1-i(vlp))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let t0 = tdb[0]
if t0 < 40
  echo "error: loop gain at 1 mHz is $&t0 dB: the ac operating point is not the loop's"
  set ok = 0
end
meas ac fc when tdb=0
meas ac ph find tph at=fc
let pm = 180 + ph
let fck = fc/1e3
set s_pm = "$&pm"
set s_fc = "$&fck"
set s_t0 = "$&t0"
* wake-up, supply ramp
tran 0.1u 640u 0 0.1u
let ic = i(vcore)
meas tran icf avg ic from=230u to=255u
let dev = abs(ic/icf - 1)
* wake: last instant outside 0.1 % of the final core current; indicative, 40 us of PD
* is not a long power-down's leakage-settled state
meas tran tw when dev=0.001 fall=last from=50.1u to=258u
let q = (tw - 50.1u)*1e6
set s_wake = "$&q"
* ramp: mid-ramp value against the static one there, the mean of the settled values
* before and after
let vi = v(g1b) - v(g1a)
meas tran va avg vi from=270u to=279u
meas tran vb avg vi from=580u to=600u
meas tran vm find vi at={280u+0.18/1980}
let q = (vm - (va + vb)/2)*1e6
set s_rvin = "$&q"
* at VREF: times R3/R1 = 8.4
let q = abs(vm - (va + vb)/2)*8.4*1e3
set s_ramp = "$&q"
if $ok > 0
  echo "gain_db = $s_gain"
  echo "vds_vdsat_mv = $s_vds"
  echo "tail_vds_vdsat_mv = $s_tail"
  echo "vos_sys_uv = $s_vos"
  echo "iq_ua = $s_iq"
  echo "sink_ua = $s_sink"
  echo "pm_deg = $s_pm"
  echo "fc_khz = $s_fc"
  echo "beta_db = $s_beta"
  echo "icore_ua = $s_icore"
  echo "vgp_v = $s_vgp"
  echo "vin_v = $s_vin"
  echo "loop_t0_db = $s_t0"
  echo "ramp_vin_uv = $s_rvin"
  echo "ramp_err_mv = $s_ramp"
  echo "wake_us = $s_wake"
end
.endc
.end
