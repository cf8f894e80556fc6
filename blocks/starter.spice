.subckt starter VDD VSS PD PDB NB NBT VC IB INJ INJE INJN X GP GN

* ---- PD inverter; both devices hold VDD off in one state: L 0.5 u
xinvp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ---- trickle: pfet_01v8 stacks, gates on PD, need no start-up; one W 0.5 u L 20 u segment
* carries about 0.63 uA at tt, n in series 0.63/n uA; ss -44 %, ff +60 % (process)
* W 0.5 u: W 0.42 u at L 20 u is NaN in the ss models
* NBT: about 0.25 uA
xtn1 tn1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xtn2 tn2 PD tn1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xtn3 NBT PD tn2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=10
* NBT diode: W 2 u L 4 u, the op-amps' unit (DR5: OP1's output sink)
xdnbt NBT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NB share: about 0.1 uA
xtb1 tb1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xtb2 tb2 PD tb1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xtb3 tb3 PD tb2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xtb4 tb4 PD tb3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xtb5 tb5 PD tb4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xtb6 NB PD tb5 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20

* ---- NB: IB (PTAT copy) plus the trickle share
* IB switch: on in active mode (a few mV at 1 uA), isolates IB in PD
xsib NB PDB IB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NB diode: W 4 u L 4 u, 1.1 uA at tt, for the op-amps' L 4 u tail mirrors
xdnb NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- VC = VDD - |Vgs(xvc)|: the sources keep the regular-lvt threshold difference less the
* weak-inversion terms, 0.26-0.27 V ss_cold, 0.33 V tt, 0.37-0.42 V ff_hot
* diode: regular Vt, weak inversion; W 30 u centres the ss_cold window (NTAT sources
* >= 0.245 V, IREF cascode at VDD - 0.5 V <= 0.34 V)
xvc VC VC VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* sink: one NBT unit, 0.25 uA; from the trickle, so VC is down before IB flows; L 4 u holds VDD in PD
xvcs VC NBT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- starter pnp at 0.10 uA (0.06 ss_cold, 0.16 ff_hot): ES 0.62 V tt, 0.75 V ss_cold,
* 0.41 V ff_hot, below VR and VN in operation at every code
xte1 te1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xte2 te2 PD te1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xte3 te3 PD te2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xte4 te4 PD te3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xte5 te5 PD te4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xte6 ES PD te5 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xqs VSS VSS ES sky130_fd_pr__pnp_05v5_W3p40L3p40

* ---- the release's copies of the core current: GP-line and GN-line units (pfet_01v8 W 5 u
* L 20 u, as the mirror's: 0.20 / 0.24 uA at tt), no cascodes, into resistors that scale like
* R3 and R2. VR follows I_P + I_N as VREF does and VN follows I_N as NT does, without the
* R3 x 10 pF and R2 x 10 pF that VREF and NT lag by.
xvrp VR GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvrn VR GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvnn VN GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* VR: 10 x R3, res_high_po W 0.35 u, 5 x L 453 u, 2.4 MOhm at tt: VR 1.05 x VREF
xrv1 VR vr1 VSS sky130_fd_pr__res_high_po w=0.35 l=453
xrv2 vr1 vr2 VSS sky130_fd_pr__res_high_po w=0.35 l=453
xrv3 vr2 vr3 VSS sky130_fd_pr__res_high_po w=0.35 l=453
xrv4 vr3 vr4 VSS sky130_fd_pr__res_high_po w=0.35 l=453
xrv5 vr4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=453
* VN: 12 x R2, 7 x L 453 u: VN 1.2 x NT, so the GN pull lets go near 80 % of I_N
xrn1 VN vn1 VSS sky130_fd_pr__res_high_po w=0.35 l=453
xrn2 vn1 vn2 VSS sky130_fd_pr__res_high_po w=0.35 l=453
xrn3 vn2 vn3 VSS sky130_fd_pr__res_high_po w=0.35 l=453
xrn4 vn3 vn4 VSS sky130_fd_pr__res_high_po w=0.35 l=453
xrn5 vn4 vn5 VSS sky130_fd_pr__res_high_po w=0.35 l=453
xrn6 vn5 vn6 VSS sky130_fd_pr__res_high_po w=0.35 l=453
xrn7 vn6 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=453

* ---- GP detector: VR against ES; M2's current x4 into O against MREF, the excess into MD
* and out as the GP pull and the EA injection, fading as VR nears ES, zero above it
* tail: NBT x 0.4, 0.1 uA at tt
xtail tl NBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18
* pair: lvt W 2 u L 1 u, deep weak inversion: sharp, low Vgs for ES at ff_hot
xm1 VDD VR tl VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 d2 ES tl VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* P2 and P3 = 4 separate units of it (one W 4 u device is another width bin)
xp2 d2 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3a O d2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3b O d2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3c O d2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3d O d2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MREF: NBT x 0.25, 0.06 uA: release at I(M2) = I_tail / 6, VR about ES + 1.6 nVT
xmref O NBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
* MD and MINJ x44 (W 22 u), same L so the ratio holds near threshold: 14.5 uA at tt,
* between OP1's pull-up in the all-off state and what OP1 sources when active
xmd O O VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xinj INJ O VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
* EA injection, MD x4 mirrored 1:1, 1.3 uA at tt: lifts G1A above the tap in the all-off
* state, where OP1's output is undefined and its driver outweighs MINJ at 125 C
xinje PI O VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpid PI PI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpie INJE PI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- GN detector: VN against ES, as the GP detector; the GN pull lets go on its own line, so
* the GP pull does not run on while the NTAT half is still missing (I_P at 2-3 x)
xtailn tln NBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18
xm1n VDD VN tln VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2n d2n ES tln VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2n d2n d2n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3na ON d2n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3nb ON d2n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3nc ON d2n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3nd ON d2n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrefn ON NBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
* GN pull: MDn x11, 3.7 uA at tt
xmdn ON ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xinjn INJN ON VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=1 ad=1.6 as=1.6 pd=11.58 ps=11.58

* ---- PD
* GP and GN to VDD within 0.1 us (with the mirror's W 1 u): a short pulse turns the mirror
* fully off, as a long one does, and the start is the same
xpgp GP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xpgn GN PDB VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
* O, ON, NB, NBT to VSS, d2, d2n to VDD
xpdo O PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpdon ON PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpud2 d2 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpud2n d2n PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpdnb NB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpdnbt NBT PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ---- driver hold: while K is high (I_P below about I_N / 4: the state of design notes 37,
* NTAT on, PTAT off, OP1's X at VSS) pull GP and hold X on a replica of OP1's driver.
* No cascodes: in a supply dip both gates sit low and K stays low.
* GN-line unit, as the mirror's (0.24 uA at tt)
xkt K GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* GP-line unit (0.20 uA at tt) into a diode, mirrored x4 onto K
xkg KD GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xkd KD KD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkn1 K KD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkn2 K KD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkn3 K KD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkn4 K KD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PD: K low
xpdk K PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
* pull: W 1 u L 8 u, 16-17 uA at every corner, as MINJ
xkp INJ K VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* replica: pfet diode W 10 u L 2 u (OP1's driver / 4) at one NBT unit: the driver copies
* about 1 uA, below its 1.5 uA sink
* switches on K: X at most 1.15 V (ff_hot) against K - Vt about 1.4 V
xrs X K R VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrd R R VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrk R K rk VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb rk NBT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends starter
