* micvref block bench: mirror (copy ratios, headroom at VREF = 1.06 V, small-signal figures)
.include ../../blocks/mirror.spice
.include ../../blocks/starter.spice

vdd vdd 0 {vdd}
* the starter on its own supply, for its quiescent current
vdds vdds 0 {vdd}
vpd PD 0 0
xmir vdd 0 PD PDB GP GN VC EAM EB NT VREF IREF IB IBN mirror
* OP1's output-sink diode stand-in for the NTAT copy IBN
vibn IBN 0 0.6
* ammeter: MP1's current into Q1
vcore EAM EA 0
* no OP1 here: the driver hold's X pin on a stand-in node
rxs XS vdds 1g
xst vdds 0 PD PDB VREF NB NBT VC IB INJ INJE GN XS GP GN starter
* ammeter: the starter's EA injection
vinje INJE EA 0
* ammeter: injection, the current INJ sinks from GP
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
bu1 u1 0 v = v(vdd)*(1-v(s1)) + v(s1)*(v(vdd)-1.1+a0*(v(EB)-v(EA)))
bi1 0 p1 i = {cx*sr}*tanh((v(u1)-v(p1))/({sr*tau1}))
cp1 p1 0 {cx}
rp1 p1 0 1e13
bc1 0 p1 i = -1e-3*(max(v(p1)-v(vdd),0)+min(v(p1),0))
bo1 0 GPO i = (1-v(PD)/v(vdd))*( (v(p1)>v(GPO)) ? (v(s1)*{isrc1}+(1-v(s1))*{ioff})*tanh((v(p1)-v(GPO))/((v(s1)*{isrc1}+(1-v(s1))*{ioff})*{rout})) : {isnk1}*tanh((v(p1)-v(GPO))/({isnk1*rout})) )
vop1 GPO GP 0
* OP2: GN rises with V(NT) - V(EA)
bs2 s2 0 v = 0.5*(1+tanh((max(v(NT),v(EA))-0.4)/0.02))
bu2 u2 0 v = v(vdd)*(1-v(s2)) + v(s2)*(v(vdd)-1.1+a0*(v(NT)-v(EA)))
bi2 0 p2 i = {cx*sr}*tanh((v(u2)-v(p2))/({sr*tau2}))
cp2 p2 0 {cx}
rp2 p2 0 1e13
bc2 0 p2 i = -1e-3*(max(v(p2)-v(vdd),0)+min(v(p2),0))
bo2 0 GN i = (1-v(PD)/v(vdd))*{imax2}*tanh((v(p2)-v(GN))/({imax2*rout}))
* op-amp bias loads on NB, NBT (their L 4 u mirror gates, estimate)
cnb NB 0 1p
cnbt NBT 0 0.5p
* wire loads as in the top
cw_gp GP 0 40f
cw_gn GN 0 40f
cw_vc VC 0 30f

* ---- copy 2 of the mirror for its input capacitance, pins held at the operating point
xmir2 vdd 0 PD PDB GP2 GN2 VC2 EA2 EB2 NT2 VREF2 IREF2 IB2 IBN2 mirror
vibn2 IBN2 0 0.6
vgp2 GP2 0 dc 0 ac 0
vgn2 GN2 0 dc 0 ac 0
vvc2 VC2 0 dc 0 ac 0
vea2 EA2 0 0
veb2 EB2 0 0
vnt2 NT2 0 0
vvr2 VREF2 0 0
vir2 IREF2 0 0.7
vib2 IB2 0 0
* ac probe for VREF's output resistance
iacv 0 VREF dc 0 ac 0

.control
.include default_op.ctl
set num_threads=1
save all
op
let ip = i(vcore)
let in = i(vnt)
if ip < 0.5e-6 or in < 0.5e-6
  echo "error: the core is not on (ip = $&ip, in = $&in): no figures"
  quit 1
end
let ip_ua = ip*1e6
let in_ua = in*1e6
let iref_ua = i(viref)*1e6
let vref_mv = v(VREF)*1e3
let r_mp2_mp1 = @m.xmir.xmc2.msky130_fd_pr__pfet_01v8_lvt[id]/@m.xmir.xmc1.msky130_fd_pr__pfet_01v8_lvt[id]
let r_mp4_mp1 = @m.xmir.xmc4.msky130_fd_pr__pfet_01v8_lvt[id]/@m.xmir.xmc1.msky130_fd_pr__pfet_01v8_lvt[id]
let r_mp6_mp1 = @m.xmir.xmc6.msky130_fd_pr__pfet_01v8_lvt[id]/@m.xmir.xmc1.msky130_fd_pr__pfet_01v8_lvt[id]
let r_mpb_mp1 = @m.xmir.xmcb.msky130_fd_pr__pfet_01v8_lvt[id]/@m.xmir.xmc1.msky130_fd_pr__pfet_01v8_lvt[id]
let r_mp5_mp3 = @m.xmir.xmc5.msky130_fd_pr__pfet_01v8_lvt[id]/@m.xmir.xmc3.msky130_fd_pr__pfet_01v8_lvt[id]
let r_mp7_mp3 = @m.xmir.xmc7.msky130_fd_pr__pfet_01v8_lvt[id]/@m.xmir.xmc3.msky130_fd_pr__pfet_01v8_lvt[id]
let ib_ua = @m.xmir.xmcb.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let ptat_pct = 100*abs(@m.xmir.xmc6.msky130_fd_pr__pfet_01v8_lvt[id]/i(viref))
let vc_v = v(VC)
let vgp_v = v(GP)
let vgn_v = v(GN)
let vds_src_mv = (v(vdd) - v(xmir.s1))*1e3
let vds_src_n_mv = (v(vdd) - v(xmir.s3))*1e3
let iq_starter_ua = -i(vdds)*1e6
let iq_bias_ua = iq_starter_ua + ib_ua
let inj_na = i(vinj)*1e9
let gmid1 = @m.xmir.xmp1_1.msky130_fd_pr__pfet_01v8[gm]/@m.xmir.xmp1_1.msky130_fd_pr__pfet_01v8[id]
let gmid3 = @m.xmir.xmp3_1.msky130_fd_pr__pfet_01v8[gm]/@m.xmir.xmp3_1.msky130_fd_pr__pfet_01v8[id]
* copy precision from Vt mismatch: 10 units a side, W L 100 um2 each, A = 5.86 mV um
let sig_p_pct = 100*abs(gmid1)*1.41421*5.86e-3/sqrt(1000)
let sig_n_pct = 100*abs(gmid3)*1.41421*5.86e-3/sqrt(1000)
echo "ip_ua = $&ip_ua"
echo "in_ua = $&in_ua"
echo "iref_ua = $&iref_ua"
echo "vref_mv = $&vref_mv"
echo "ib_ua = $&ib_ua"
echo "ratio_mp2_mp1 = $&r_mp2_mp1"
echo "ratio_mp4_mp1 = $&r_mp4_mp1"
echo "ratio_mp6_mp1 = $&r_mp6_mp1"
echo "ratio_mpb_mp1 = $&r_mpb_mp1"
echo "ratio_mp5_mp3 = $&r_mp5_mp3"
echo "ratio_mp7_mp3 = $&r_mp7_mp3"
echo "iref_ptat_pct = $&ptat_pct"
echo "gmid_p = $&gmid1"
echo "gmid_n = $&gmid3"
echo "sigma_copy_p_pct = $&sig_p_pct"
echo "sigma_copy_n_pct = $&sig_n_pct"
echo "vc_v = $&vc_v"
echo "vgp_v = $&vgp_v"
echo "vgn_v = $&vgn_v"
echo "vds_src_mv = $&vds_src_mv"
echo "vds_src_n_mv = $&vds_src_n_mv"
echo "iq_starter_ua = $&iq_starter_ua"
echo "iq_bias_ua = $&iq_bias_ua"
echo "inj_na = $&inj_na"

* ---- input capacitance at GP, GN, VC
let x = v(GP)
alter vgp2 dc = $&x
let x = v(GN)
alter vgn2 dc = $&x
let x = v(VC)
alter vvc2 dc = $&x
let x = v(EA)
alter vea2 dc = $&x
let x = v(EB)
alter veb2 dc = $&x
let x = v(NT)
alter vnt2 dc = $&x
let x = v(VREF)
alter vvr2 dc = $&x
let x = v(IB)
alter vib2 dc = $&x
alter vgp2 acmag = 1
ac lin 1 10k 10k
let c_gp_pf = abs(imag(i(vgp2)))/(2*3.14159265*10e3)*1e12
echo "c_gp_pf = $&c_gp_pf"
alter vgp2 acmag = 0
alter vgn2 acmag = 1
ac lin 1 10k 10k
let c_gn_pf = abs(imag(i(vgn2)))/(2*3.14159265*10e3)*1e12
echo "c_gn_pf = $&c_gn_pf"
alter vgn2 acmag = 0
alter vvc2 acmag = 1
ac lin 1 10k 10k
let c_vc_pf = abs(imag(i(vvc2)))/(2*3.14159265*10e3)*1e12
alter vvc2 acmag = 0
echo "c_vc_pf = $&c_vc_pf"

* ---- output resistance at VREF (loops closed, R3 in parallel) and IREF, at 1 Hz
alter iacv acmag = 1
ac lin 1 1 1
let rout_vref_kohm = abs(v(VREF))*1e-3
echo "rout_vref_kohm = $&rout_vref_kohm"
alter iacv acmag = 0
alter viref acmag = 1
ac lin 1 1 1
let rout_iref_mohm = 1/abs(i(viref))*1e-6
alter viref acmag = 0
echo "rout_iref_mohm = $&rout_iref_mohm"

* ---- headroom with VREF = 1.06 V (the highest code) by a shorter R1; IREF at 0.7 V, 0.2 V,
* VDD - 0.5 V
set r1v = 115.8
repeat 3
  op
  let r3 = v(VREF)/(i(vcore) + i(vnt))
  let ipn = 1.06/r3 - i(vnt)
  let r1 = $r1v*i(vcore)/ipn
  set r1v = $&r1
  alterparam r1l = $r1v
  reset
end
op
let vref_hr_mv = v(VREF)*1e3
echo "vref_headroom_mv = $&vref_hr_mv"
set hmin = 10
set hdev = none
let m = v(vdd) - v(xmir.s1) - @m.xmir.xmp1_1.msky130_fd_pr__pfet_01v8[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mp1
end
let m = v(vdd) - v(xmir.s2) - @m.xmir.xmp2_1.msky130_fd_pr__pfet_01v8[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mp2
end
let m = v(vdd) - v(xmir.s3) - @m.xmir.xmp3_1.msky130_fd_pr__pfet_01v8[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mp3
end
let m = v(vdd) - v(xmir.s4) - @m.xmir.xmp4_1.msky130_fd_pr__pfet_01v8[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mp4
end
let m = v(vdd) - v(xmir.s5) - @m.xmir.xmp5_1.msky130_fd_pr__pfet_01v8[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mp5
end
let m = v(vdd) - v(xmir.s6) - @m.xmir.xmp6_1.msky130_fd_pr__pfet_01v8[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mp6
end
let m = v(vdd) - v(xmir.s7) - @m.xmir.xmp7_1.msky130_fd_pr__pfet_01v8[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mp7
end
let m = v(vdd) - v(xmir.sb) - @m.xmir.xmpb_1.msky130_fd_pr__pfet_01v8[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mpb
end
let m = v(xmir.s1) - v(EAM) - @m.xmir.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mc1
end
let m = v(xmir.s2) - v(EB) - @m.xmir.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mc2
end
let m = v(xmir.s3) - v(NT) - @m.xmir.xmc3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mc3
end
let m = v(xmir.s4) - v(VREF) - @m.xmir.xmc4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mc4
end
let m = v(xmir.s5) - v(VREF) - @m.xmir.xmc5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mc5
end
let m = v(xmir.s6) - v(IREF) - @m.xmir.xmc6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mc6
end
let m = v(xmir.s7) - v(IREF) - @m.xmir.xmc7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mc7
end
let m = v(xmir.sb) - v(IB) - @m.xmir.xmcb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mcb
end
set h07 = $hmin
alter viref dc = 0.2
op
let m = v(vdd) - v(xmir.s1) - @m.xmir.xmp1_1.msky130_fd_pr__pfet_01v8[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mp1
end
let m = v(vdd) - v(xmir.s2) - @m.xmir.xmp2_1.msky130_fd_pr__pfet_01v8[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mp2
end
let m = v(vdd) - v(xmir.s3) - @m.xmir.xmp3_1.msky130_fd_pr__pfet_01v8[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mp3
end
let m = v(vdd) - v(xmir.s4) - @m.xmir.xmp4_1.msky130_fd_pr__pfet_01v8[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mp4
end
let m = v(vdd) - v(xmir.s5) - @m.xmir.xmp5_1.msky130_fd_pr__pfet_01v8[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mp5
end
let m = v(vdd) - v(xmir.s6) - @m.xmir.xmp6_1.msky130_fd_pr__pfet_01v8[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mp6
end
let m = v(vdd) - v(xmir.s7) - @m.xmir.xmp7_1.msky130_fd_pr__pfet_01v8[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mp7
end
let m = v(vdd) - v(xmir.sb) - @m.xmir.xmpb_1.msky130_fd_pr__pfet_01v8[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mpb
end
let m = v(xmir.s1) - v(EAM) - @m.xmir.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mc1
end
let m = v(xmir.s2) - v(EB) - @m.xmir.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mc2
end
let m = v(xmir.s3) - v(NT) - @m.xmir.xmc3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mc3
end
let m = v(xmir.s4) - v(VREF) - @m.xmir.xmc4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mc4
end
let m = v(xmir.s5) - v(VREF) - @m.xmir.xmc5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mc5
end
let m = v(xmir.s6) - v(IREF) - @m.xmir.xmc6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mc6
end
let m = v(xmir.s7) - v(IREF) - @m.xmir.xmc7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mc7
end
let m = v(xmir.sb) - v(IB) - @m.xmir.xmcb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mcb
end
let vhi = v(vdd) - 0.5
alter viref dc = $&vhi
op
let m = v(vdd) - v(xmir.s1) - @m.xmir.xmp1_1.msky130_fd_pr__pfet_01v8[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mp1
end
let m = v(vdd) - v(xmir.s2) - @m.xmir.xmp2_1.msky130_fd_pr__pfet_01v8[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mp2
end
let m = v(vdd) - v(xmir.s3) - @m.xmir.xmp3_1.msky130_fd_pr__pfet_01v8[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mp3
end
let m = v(vdd) - v(xmir.s4) - @m.xmir.xmp4_1.msky130_fd_pr__pfet_01v8[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mp4
end
let m = v(vdd) - v(xmir.s5) - @m.xmir.xmp5_1.msky130_fd_pr__pfet_01v8[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mp5
end
let m = v(vdd) - v(xmir.s6) - @m.xmir.xmp6_1.msky130_fd_pr__pfet_01v8[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mp6
end
let m = v(vdd) - v(xmir.s7) - @m.xmir.xmp7_1.msky130_fd_pr__pfet_01v8[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mp7
end
let m = v(vdd) - v(xmir.sb) - @m.xmir.xmpb_1.msky130_fd_pr__pfet_01v8[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mpb
end
let m = v(xmir.s1) - v(EAM) - @m.xmir.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mc1
end
let m = v(xmir.s2) - v(EB) - @m.xmir.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mc2
end
let m = v(xmir.s3) - v(NT) - @m.xmir.xmc3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mc3
end
let m = v(xmir.s4) - v(VREF) - @m.xmir.xmc4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mc4
end
let m = v(xmir.s5) - v(VREF) - @m.xmir.xmc5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mc5
end
let m = v(xmir.s6) - v(IREF) - @m.xmir.xmc6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mc6
end
let m = v(xmir.s7) - v(IREF) - @m.xmir.xmc7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mc7
end
let m = v(xmir.sb) - v(IB) - @m.xmir.xmcb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
if m < $hmin
  set hmin = $&m
  set hdev = mcb
end
* the IREF branches alone at VDD - 0.5 V, the top of IREF's range
let hi_mp6 = v(vdd) - v(xmir.s6) - @m.xmir.xmp6_1.msky130_fd_pr__pfet_01v8[vdsat]
let hi_mc6 = v(xmir.s6) - v(IREF) - @m.xmir.xmc6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let hi_mp7 = v(vdd) - v(xmir.s7) - @m.xmir.xmp7_1.msky130_fd_pr__pfet_01v8[vdsat]
let hi_mc7 = v(xmir.s7) - v(IREF) - @m.xmir.xmc7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
set ihmin = 10
set ihdev = none
foreach dev mp6 mc6 mp7 mc7
  let m = hi_$dev
  if m < $ihmin
    set ihmin = $&m
    set ihdev = $dev
  end
end
let ihmin_mv = $ihmin*1e3
let hi_mp6_mv = hi_mp6*1e3
let hi_mc6_mv = hi_mc6*1e3
let hi_mp7_mv = hi_mp7*1e3
let hi_mc7_mv = hi_mc7*1e3
let vds_src6_mv = (v(vdd) - v(xmir.s6))*1e3
let vds_src7_mv = (v(vdd) - v(xmir.s7))*1e3
let hmin_mv = $hmin*1e3
let hmin_07_mv = $h07*1e3
echo "headroom_iref07_mv = $&hmin_07_mv"
echo "headroom_iref_hi_mv = $&ihmin_mv"
echo "headroom_iref_hi_device: $ihdev"
echo "headroom_mp6_hi_mv = $&hi_mp6_mv"
echo "headroom_mc6_hi_mv = $&hi_mc6_mv"
echo "headroom_mp7_hi_mv = $&hi_mp7_mv"
echo "headroom_mc7_hi_mv = $&hi_mc7_mv"
echo "vds_src6_hi_mv = $&vds_src6_mv"
echo "vds_src7_hi_mv = $&vds_src7_mv"
echo "headroom_min_mv = $&hmin_mv"
echo "headroom_min_device: $hdev"
quit 0
.endc
.end
