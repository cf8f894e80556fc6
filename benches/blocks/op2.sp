op2 block bench: OP2 in its NTAT loop with stand-ins
.include ../../blocks/op2.spice

* GN's planned gate load (MP3, MP5, MP7)
.param cgn=10p


* supply, ramped in the transient only
vdd  vdd 0 dc {vdd} pwl(0 {vdd} 260u {vdd} 261u 1.62 280u 1.62 {280u+0.36/1980} 1.98 600u 1.98)
* PD for the wake-up test
vpd  pd 0 dc 0 pwl(0 0 10u 0 10.1u 1 50u 1 50.1u 0)
spd  vdd gn pd 0 swpd
.model swpd sw vt=0.5 vh=0.01 ron=1k roff=1e12
* OP2's ammeter
vop  vdd vdda 0

* NB: ideal PTAT current into the starter's planned diode
xdnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
bnb  vdd nb i = 1u*(temper+273.15)/300.15*(v(pd) < 0.5 ? 1 : 0)

* EA: kit pnp on an ideal 2 uA
iea  vdd ea 2u
xq1  0 0 ea sky130_fd_pr__pnp_05v5_W3p40L3p40
cwea ea 0 30f

* OP2 under test
xop2 vdda 0 nb ea nt gno op2
* loop probe, series vlp and shunt ilp, as in the top
vlp  gn gno dc 0 ac 1
ilp  0 gn dc 0 ac 0

* NTAT stand-ins: MP3, R2, NT's capacitance, GN's gate load
xmp3 ntm gn vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58
vi3  ntm nt 0
r2   nt 0 290k
cnt  nt 0 0.2p
cwnt nt 0 30f
cgn  gn vdd {cgn}
cwgn gn 0 40f

* slew test: a second OP2 in open loop into CGN; the input step steers the tail fully
vdds vdds 0 {vdd}
xop2s vdds 0 nb ins nts gns op2
vnts nts 0 0.7
vins ins 0 dc 0.6 pwl(0 0.6 610u 0.6 610.01u 0.8)
xmp3s ntsm gns vdds vdds sky130_fd_pr__pfet_01v8 w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58
r2s  ntsm 0 290k
cgns gns vdds {cgn}

.nodeset v(gn)={vdd-1.15} v(nt)=0.7 v(xop2.vbp)={vdd-1.28} v(xop2.s2)=0.25

.control
.include default_op.ctl
set num_threads=1
op
set ok = 1
let i3 = i(vi3)
if i3 < 1u
  echo "error: the NTAT loop is off (MP3 current $&i3 A)"
  set ok = 0
end
let q = (v(nt) - v(ea))*1e6
set s_vos = "$&q"
let q = i(vop)*1e6
set s_iq = "$&q"
let q = i3*1e6
set s_i3 = "$&q"
let q = v(nt)
set s_vnt = "$&q"
let q = v(gn)
set s_vgn = "$&q"
destroy all
* loop gain by Tian's method (Middlebrook's double injection): voltage run, then current run
ac dec 20 1m 100meg
let tv = -v(gno)/v(gn)
let av = v(gno)/(v(nt)-v(ea))
let q = db(av[0])
set s_gain = "$&q"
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
* wake-up, supply ramp, slew
tran 0.1u 650u 0 0.1u
let ir = i(vi3)
meas tran irf avg ir from=230u to=255u
let dev = abs(ir/irf - 1)
* wake: last instant outside 0.1 % of MP3's final current; indicative, as EA stays up
* and NB returns at once, which the top does not give
meas tran tw when dev=0.001 fall=last from=50.1u to=258u
let q = (tw - 50.1u)*1e6
set s_wake = "$&q"
* ramp: mid-ramp current against the static one there, the mean of the settled values
* before and after
meas tran ia avg ir from=270u to=279u
meas tran ib avg ir from=580u to=600u
meas tran im find ir at={280u+0.18/1980}
let dir = im - (ia + ib)/2
* at VREF: times R3 = 227 kOhm (MP5 copies MP3)
let q = abs(dir)*227k*1e3
set s_ramp = "$&q"
* GN's falling slew
let vg = v(gns)
meas tran g0 find vg at=609u
let g1 = g0 - 0.2
let g2 = g0 - 0.6
meas tran tg1 when vg=g1 fall=1 from=610u
meas tran tg2 when vg=g2 fall=1 from=610u
let slew = 0.4/(tg2 - tg1)/1e6
set s_slew = "$&slew"
if $ok > 0
  echo "gain_db = $s_gain"
  echo "vos_sys_uv = $s_vos"
  echo "iq_ua = $s_iq"
  echo "pm_deg = $s_pm"
  echo "fc_khz = $s_fc"
  echo "loop_t0_db = $s_t0"
  echo "ramp_err_mv = $s_ramp"
  echo "slew_vus = $s_slew"
  echo "wake_us = $s_wake"
  echo "ignt_ua = $s_i3"
  echo "vnt_v = $s_vnt"
  echo "vgn_v = $s_vgn"
end
.endc
.end
