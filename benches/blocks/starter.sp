* micvref block bench: starter (start-up from PD release and a 1 us ramp, quiescent and power-down current)
.include ../../blocks/mirror.spice
.include ../../blocks/starter.spice

.subckt tbcell VDD VDDS PD
* VDDS: the starter's own supply pin (its quiescent current)
xmir VDD 0 PD PDB GP GN VC EAM EB NT VREF IREF IB IBN mirror
* OP1's output-sink diode stand-in for the NTAT copy IBN
vibn IBN 0 0.6
vcore EAM EA 0
* no OP1 here: the driver hold's X pin on a stand-in node
rxs XS VDDS 1g
xst VDDS 0 PD PDB NB NBT VC IB INJ INJE GN XS GP GN starter
* ammeter: the starter's EA injection
vinje INJE EA 0
vinj GP INJ 0
* ---- stand-in core: kit pnps (Q1 unit at EA, Q2..Q9 eight units), R1, R2, R3 of the kit's
* res_high_po w 1.41 u (about 27 k, 290 k, 227 k at tt); TAP = EB (R1 is R1(k) at the tap)
.param r1l=115.8 r2l=1255.8 r3l=982.7
xq1 0 0 EA sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 0 0 EQA sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3 0 0 EQA sky130_fd_pr__pnp_05v5_W3p40L3p40
xq4 0 0 EQA sky130_fd_pr__pnp_05v5_W3p40L3p40
xq5 0 0 EQA sky130_fd_pr__pnp_05v5_W3p40L3p40
xq6 0 0 EQA sky130_fd_pr__pnp_05v5_W3p40L3p40
xq7 0 0 EQA sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8 0 0 EQA sky130_fd_pr__pnp_05v5_W3p40L3p40
xq9 0 0 EQA sky130_fd_pr__pnp_05v5_W3p40L3p40
xr1 EB EQA 0 sky130_fd_pr__res_high_po w=1.41 l={r1l}
vnt NT NTR 0
xr2 NTR 0 0 sky130_fd_pr__res_high_po w=1.41 l={r2l}
xr3 VREF 0 0 sky130_fd_pr__res_high_po w=1.41 l={r3l}
cl VREF 0 10p
* IREF's termination
viref IREF 0 0.7

* ---- stand-in op-amps: 80 dB, one pole (OP1 100 Hz, OP2 10 Hz: the NTAT loop has gm3 R2 of
* about 7 in it and the NT pole near 2 MHz), slew 1 V/us, output current limited
* off, output pulled to VDD, while both inputs are below 0.4 V, as an lvt pair with its tail
* is: the all-off state is an equilibrium the starter must break
* OP1's output a class-A PMOS stage
.param a0=1e4 tau1=1.59e-3 tau2=15.9e-3 sr=1e6 isrc1=20u isnk1=5u imax2=5u ioff=5u rout=1k cx=1p
* OP1: GP rises with V(TAP) - V(EA)
bs1 s1 0 v = 0.5*(1+tanh((max(v(EB),v(EA))-0.4)/0.02))
bu1 u1 0 v = v(VDD)*(1-v(s1)) + v(s1)*(v(VDD)-1.1+a0*(v(EB)-v(EA)))
bi1 0 p1 i = {cx*sr}*tanh((v(u1)-v(p1))/({sr*tau1}))
cp1 p1 0 {cx}
rp1 p1 0 1e13
bc1 0 p1 i = -1e-3*(max(v(p1)-v(VDD),0)+min(v(p1),0))
bo1 0 GPO i = (1-v(PD)/v(VDD))*( (v(p1)>v(GPO)) ? (v(s1)*{isrc1}+(1-v(s1))*{ioff})*tanh((v(p1)-v(GPO))/((v(s1)*{isrc1}+(1-v(s1))*{ioff})*{rout})) : {isnk1}*tanh((v(p1)-v(GPO))/({isnk1*rout})) )
vop1 GPO GP 0
* OP2: GN rises with V(NT) - V(EA)
bs2 s2 0 v = 0.5*(1+tanh((max(v(NT),v(EA))-0.4)/0.02))
bu2 u2 0 v = v(VDD)*(1-v(s2)) + v(s2)*(v(VDD)-1.1+a0*(v(NT)-v(EA)))
bi2 0 p2 i = {cx*sr}*tanh((v(u2)-v(p2))/({sr*tau2}))
cp2 p2 0 {cx}
rp2 p2 0 1e13
bc2 0 p2 i = -1e-3*(max(v(p2)-v(VDD),0)+min(v(p2),0))
bo2 0 GN i = (1-v(PD)/v(VDD))*{imax2}*tanh((v(p2)-v(GN))/({imax2*rout}))
* op-amp bias loads on NB, NBT (their L 4 u mirror gates, estimate)
cnb NB 0 1p
cnbt NBT 0 0.5p
* wire loads as in the top
cw_gp GP 0 40f
cw_gn GN 0 40f
cw_vc VC 0 30f


.ends tbcell

* A: PD falls at 5 us
vdda vdda 0 {vdd}
vdsa vdsa 0 {vdd}
vpda pda 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
xa vdda vdsa pda tbcell
* B: 1 us supply ramp
vddb vddb 0 pwl(0 0 1u {vdd})
vdsb vdsb 0 pwl(0 0 1u {vdd})
xb vddb vdsb 0 tbcell
* C: from the operating point, PD rises at 5 us
vddc vddc 0 {vdd}
vdsc vdsc 0 {vdd}
vpdc pdc 0 pwl(0 0 5u 0 5.01u {vdd})
xc vddc vdsc pdc tbcell

.control
.include default_op.ctl
set num_threads=1
save v(xa.VREF) v(xb.VREF) v(xc.VREF) v(vddb) i(v.xa.vinj) i(v.xb.vinj) i(v.xa.vcore) i(v.xb.vcore) i(v.xc.vcore) i(vdda) i(vdsa) i(vddc) i(vdsc) i(v.xc.viref) i(v.xc.vnt) i(v.xa.vnt) v(xa.IB) @m.xa.xmir.xmcb.msky130_fd_pr__pfet_01v8_lvt[id]
tran 20n 310u
* operating value: copy C before PD rises
meas tran vop find v(xc.VREF) at=4.9u
meas tran ipop find i(v.xc.vcore) at=4.9u
meas tran inop find i(v.xc.vnt) at=4.9u
if ipop < 0.5e-6 or inop < 0.5e-6
  echo "error: copy C did not start from the operating point (ip = $&ipop): no figures"
  quit 1
end
let vref_op_mv = vop*1e3
echo "vref_op_mv = $&vref_op_mv"
* quiescent current of the starter, alone and with IB (copy A, end of run); averaged over
* 10 us: a source's current in a transient carries integration noise
meas tran iqs avg i(vdsa) from=300u to=310u
meas tran ibq avg @m.xa.xmir.xmcb.msky130_fd_pr__pfet_01v8_lvt[id] from=300u to=310u
let iq_starter_ua = -iqs*1e6
let iq_bias_ua = (-iqs + ibq)*1e6
echo "iq_starter_ua = $&iq_starter_ua"
echo "iq_bias_ua = $&iq_bias_ua"
* ---- A: PD release at 5 us
meas tran vfa find v(xa.VREF) at=309u
meas tran ija avg i(v.xa.vinj) from=300u to=310u
meas tran ipa avg i(v.xa.vcore) from=300u to=310u
* start time: last instant outside +-1 % of the final VREF
let erra = abs(v(xa.VREF)/vfa - 1) - 0.01
meas tran ta when erra=0 cross=last
let t_start_pd_us = (ta - 5e-6)*1e6
echo "t_start_pd_us = $&t_start_pd_us"
let inj_pd_na = ija*1e9
echo "inj_final_pd_na = $&inj_pd_na"
meas tran ijmx max i(v.xa.vinj) from=5u to=100u
let inj_max_ua = ijmx*1e6
echo "inj_max_ua = $&inj_max_ua"
* ---- B: 1 us ramp, timed from VDD crossing 1.62 V
let vth = 1.62
if vth > 0.999*v(vddb)[length(v(vddb))-1]
  let vth = 0.999*v(vddb)[length(v(vddb))-1]
end
meas tran tx when v(vddb)=$&vth cross=1
meas tran vfb find v(xb.VREF) at=309u
meas tran ijb avg i(v.xb.vinj) from=300u to=310u
meas tran ipb avg i(v.xb.vcore) from=300u to=310u
let errb = abs(v(xb.VREF)/vfb - 1) - 0.01
meas tran tb when errb=0 cross=last
let t_start_ramp_us = (tb - tx)*1e6
echo "t_start_ramp_us = $&t_start_ramp_us"
let inj_ramp_na = ijb*1e9
echo "inj_final_ramp_na = $&inj_ramp_na"
let t_start_us = t_start_pd_us
if t_start_ramp_us > t_start_us
  let t_start_us = t_start_ramp_us
end
echo "t_start_us = $&t_start_us"
let inj_final_na = abs(inj_pd_na)
if abs(inj_ramp_na) > inj_final_na
  let inj_final_na = abs(inj_ramp_na)
end
echo "inj_final_na = $&inj_final_na"
* started: both end within 1 % of the operating VREF, the injection under 1 % of the core current
let started = 0
if abs(vfa/vop - 1) < 0.01 and abs(vfb/vop - 1) < 0.01 and abs(ija) < 0.01*ipa and abs(ijb) < 0.01*ipb
  let started = 1
end
echo "started = $&started"
* ---- C: power-down current
meas tran ipdm avg i(vddc) from=300u to=310u
meas tran ipds avg i(vdsc) from=300u to=310u
meas tran irpd avg i(v.xc.viref) from=300u to=310u
let ipd_na = -(ipdm + ipds)*1e9
let iref_pd_na = irpd*1e9
echo "ipd_na = $&ipd_na"
echo "iref_pd_na = $&iref_pd_na"
quit 0
.endc
.end
