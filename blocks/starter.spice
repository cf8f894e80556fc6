* starter: PD inverter, trickle, NB and NBT diodes, VC, start-up detector, driver hold.
.subckt starter VDD VSS PD PDB VREF NB NBT VC IB INJ INJE INJN X GP GN

* ---- PD inverter: PDB = not PD; both devices hold VDD off in one state or the other: L 0.5 u
xinvp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ---- trickle: long pfet_01v8 stacks with their gates on PD (0 V in active mode: on; VDD in
* power-down: off, holding VDD with L 20 u). They need no start-up and do not depend on GP.
* One W 0.5 u stack segment of L 20 u carries about 0.63 uA at tt 27 C with |Vgs| = VDD;
* n segments in series about 0.63/n uA. Spread: ss -44 %, ff +60 % (process, not temperature).
* (W 0.5 u: at L 20 u, W 0.42 u gives NaN in the ss models.)
* NBT trickle, about 0.25 uA at tt: two L 20 u segments and one L 10 u
xtn1 tn1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xtn2 tn2 PD tn1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xtn3 NBT PD tn2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=10
* NBT diode: nfet_01v8 W 2 u, L 4 u (size fixed by the op-amps, DR5: OP1's second-stage sink)
xdnbt NBT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* trickle share into NB, about 0.1 uA at tt: six L 20 u segments
xtb1 tb1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xtb2 tb2 PD tb1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xtb3 tb3 PD tb2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xtb4 tb4 PD tb3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xtb5 tb5 PD tb4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xtb6 NB PD tb5 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20

* ---- NB: IB (PTAT copy) through a PD switch into the NB diode, plus the trickle share
* switch: nfet_01v8 W 1 u, L 0.5 u, on in active mode (a few mV at 1 uA), isolates IB in PD
xsib NB PDB IB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NB diode: nfet_01v8 W 4 u, L 4 u, 1.1 uA at tt (size fixed by the op-amps' L 4 u tail mirrors)
xdnb NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- VC: VC = VDD - |Vgs(XVC)|, XVC a diode-connected pfet_01v8 (regular Vt) W 30 u, L 1 u in
* weak inversion. The sources' Vds is |Vgs(XVC)| - |Vgs(cascode, lvt)|: the regular-lvt
* threshold difference less the weak-inversion terms: 0.26-0.27 V at ss_cold, 0.33 V at tt,
* 0.37-0.42 V at ff_hot (an lvt stack instead gave a PTAT Vds, 0.15 V cold to 0.28 V hot, too
* little at ss_cold). W 30 u (not 10 u) centres the ss_cold window: the NTAT sources need
* Vds >= 0.245 V, the IREF cascode at VDD - 0.5 V needs Vds(source) <= 0.34 V.
* VC = 0.62 V ss_cold, 0.93 V tt, 1.29 V ff_hot. Weak inversion: insensitive to its current.
xvc VC VC VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* sink: nfet_01v8 W 2 u, L 4 u = NBT diode x 1: 0.25 uA at tt. From the trickle, not from NB, so
* that VC is pulled down fast after PD release (about 0.5 pF on VC with XVC) before IB flows
* (from NB, 25 nA of trickle share, it took about 20 us); holds VDD
* off in PD (NBT = 0), L 4 u
xvcs VC NBT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- starter pnp, biased by a trickle stack (0.10 uA at tt, 0.06 ss_cold, 0.16 ff_hot): Vbe
* 0.62 V tt, 0.75 V ss_cold, 0.41 V ff_hot, always below VREF at code 0 (>= 0.93 V)
xte1 te1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xte2 te2 PD te1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xte3 te3 PD te2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xte4 te4 PD te3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xte5 te5 PD te4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xte6 ES PD te5 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20
xqs VSS VSS ES sky130_fd_pr__pnp_05v5_W3p40L3p40

* ---- detector: nfet_01v8_lvt pair VREF (M1) against ES (M2), tail from NBT. M2's current is
* mirrored x4 (P2 -> P3) into node O against a fixed sink MREF; the excess goes into the diode MD
* and is mirrored x44 by MINJ into INJ. So the injection is proportional: 9 uA (ss_cold) to
* 16 uA (ff_hot) while VREF is well below Vbe, fading over the pair's few nVT as VREF reaches
* Vbe, and zero (MD off, O at VSS) once VREF is above: the release is gradual, so OP1 takes
* over without the relaxation cycle a bang-bang injection gave. Its strength must lie between
* OP1's pull-up of GP in the all-off state and what OP1 can source when active (see report).
* tail: W 0.8 u, L 4 u = NBT diode x 0.4: 0.1 uA at tt
xtail tl NBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18
* pair: W 2 u, L 1 u, deep weak inversion at 0.04-0.14 uA: sharp switch, low Vgs for the
* 0.40 V Vbe at ff_hot
xm1 VDD VREF tl VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 d2 ES tl VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* P2 diode and P3 = 4 equal units of it (x4), pfet_01v8 W 1 u, L 2 u (one W 4 u device gave
* x1.8 only at ff_hot: another width bin); hold VDD off in PD: L >= 0.5 u
xp2 d2 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3a O d2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3b O d2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3c O d2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3d O d2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MREF: W 0.5 u, L 4 u = NBT x 0.25: 0.06 uA against P3's 0.4 uA (threshold: I(M2) = I_tail/6,
* VREF about ES + 1.6 nVT)
xmref O NBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
* MD: diode nfet_01v8 W 0.5 u, L 1 u; MINJ: W 22 u, L 1 u, x44 of MD (same L so the ratio
* holds near threshold); 14.5 uA at tt. x32 was slow at ss 125 C (58 us), x64 relaxed at
* ff -40 C (it overpowered OP1's 20 uA); off: 2 pA at 27 C, 0.6 nA at 125 C
xmd O O VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xinj INJ O VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
* EA injection: in the all-off state OP1's pair has both inputs near 0 V and no signal, so
* OP1's output can sit anywhere, and at 125 C it sat at VDD with its pfet driver far
* stronger than MINJ (a false operating point with I_P 0.5 nA). A current into EA (Q1's
* emitter) lifts G1A above the tap, and OP1 itself then drives GP down. MINJE = MD x 4
* (W 2 u, L 1 u, about 1.3 uA at tt) into a pfet diode, mirrored 1:1 into INJE; off with
* MD (0.05 nA at 125 C). pfet_01v8 W 2 u, L 1 u: holds VDD off (L >= 0.5 u).
xinje PI O VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpid PI PI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpie INJE PI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* GN pull (INJN): with GN left at VDD the NTAT current and its half of VREF are missing
* while the starter works, so VREF reached the release level only with I_P at about twice
* its final value (3.2 uA at ss_cold), and OP2 then slewed GN down from VDD after release.
* MINJN, W 2.75 u, L 1 u (an eighth of MINJ), starts the NTAT current with the
* PTAT one and fades with it: PD release at ss_cold 36 -> 30 us (with OP1's faster VBP).
* x22 and x11 (of MD) pulled NT to 1.45 V and OP2 wound up. Off in PD (O at VSS); holds VDD, L 1 u.
xinjn INJN O VSS VSS sky130_fd_pr__nfet_01v8 w=2.75 l=1 ad=0.8 as=0.8 pd=6.08 ps=6.08
* PD: O to VSS, d2 to VDD (P3 off), NB and NBT to VSS
xpdo O PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpud2 d2 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpdnb NB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpdnbt NBT PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
* ---- driver hold. In the state a 0 s supply step can leave (design notes 37) GP is at VDD,
* OP1's X is wound to VSS and GN is low: the NTAT half alone holds VREF above the pnp's Vbe, so
* the detector stays off, and OP1 moves GP down only at its slew rate (about 20 mV/us at
* ss_cold, 100 us in all). While K is high the starter pulls GP and holds X on a replica of
* OP1's driver, so the pull is not fought and X is let go near its own level.
* K: one GN-line unit against four GP-line units (through an nfet mirror): high while I_P is
* below about a quarter of I_N. No cascodes: in a supply dip both gates sit low and K stays low.
* GN-line unit: pfet_01v8 W 5 u, L 20 u, as the mirror's (0.24 uA at tt)
xkt K GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* GP-line unit (0.20 uA at tt) into a diode, mirrored x4 onto K: nfet_01v8 W 2 u, L 4 u
xkg KD GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xkd KD KD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkn1 K KD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkn2 K KD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkn3 K KD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkn4 K KD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PD: K low
xpdk K PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
* pull: nfet_01v8 W 1 u, L 8 u with K at VDD: 16-17 uA at every corner, as strong as MINJ
xkp INJ K VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* replica: pfet_01v8 diode W 10 u, L 2 u (a quarter of OP1's xm6) at one NBT unit (0.25 uA
* at tt), so the driver copies about 1 uA, below its 1.5 uA sink; switches nfet_01v8 W 1 u,
* L 0.5 u on K (X at most 1.15 V at ff_hot against K - Vt about 1.4 V)
xrs X K R VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrd R R VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrk R K rk VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb rk NBT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends starter
