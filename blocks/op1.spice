* op1: OP1 of the PTAT loop; its input pair is in the core.
* OUT rises with V(G1B) - V(G1A): G1B up -> more current out of D1B -> less down xmcb
* into X -> X down -> xm6 sources more -> OUT up.
* Folded (DR2): D1A/D1B sit 0.35-0.45 V below VDD, so the pair keeps about 0.7 V beyond
* Vdsat at ss_cold with inputs at 0.82 V. The offset-critical devices are pfet_01v8
* sources (A 5.86 mV um) and an nfet_01v8 mirror (A 3.36 mV um) at a quarter of the
* pair's current, not pfet_01v8_lvt (A 10.9).
* Both ends of Cc follow VDD (OUT = VDD - Vsg of the mirror, X = VDD - Vsg of xm6), so a
* supply ramp puts no current through Cc.
* Every bias current is a copy of NBT, the always-on trickle; nothing here follows GP
* (DR5). NBT is there from PD release, so VBP (about 6 pF) settles while the starter
* works; the two stages scale together, so NBT's +-50 % spread moves the crossover, not
* the phase margin.
* The kit's bins end at L = 20 um: longer devices are series stacks of L = 20 instances;
* ratioed devices are separate equal units (equal W keeps one bin).
* Currents at tt (Iu = 0.125 uA): VBP reference 8 Iu, tail feed 1 Iu, folding sources
* 2 x 5 Iu, output stage 1.5 uA: 3.9 uA from VDD with the pair.
* X is a port: the starter holds it while the core has no PTAT current (starter, driver hold).
.subckt op1 VDD VSS NBT IBN PDB D1A D1B S1 OUT X

* ---- PMOS reference VBP from NBT
* four copies of the NBT diode (W2 L4 each): 1.0 uA into the VBP diode
* VBP carries about 9 pF of gates and starts near VDD (1 us ramp) or at 1.08 V (PD at
* ss_cold); with 0.5 uA into 4 units it reached its level 13-20 us after the event and OP1
* stayed unbiased that long (1 us ramp at ss_cold: 40.8 us). 1.0 uA into 8 units keeps Iu
* and halves that (32 us with the diode alone).
xmbn1   VBP   NBT VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn2   VBP   NBT VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn3   VBP   NBT VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn4   VBP   NBT VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VBP diode: 8 units; a unit is a stack of two pfet_01v8 W1.85 L20 (W1.85 L40),
* gm/ID about 7 at Iu = 0.125 uA; Vsg 1.29 V tt, 1.37 V ss_cold (VBP 0.25 V keeps
* xmbn saturated), 1.16 V ff_hot
xmbp1a  nbp1  VBP VDD   VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmbp1b  VBP   VBP nbp1  VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmbp2a  nbp2  VBP VDD   VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmbp2b  VBP   VBP nbp2  VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmbp3a  nbp3  VBP VDD   VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmbp3b  VBP   VBP nbp3  VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmbp4a  nbp4  VBP VDD   VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmbp4b  VBP   VBP nbp4  VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmbp5a  nbp5  VBP VDD   VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmbp5b  VBP   VBP nbp5  VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmbp6a  nbp6  VBP VDD   VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmbp6b  VBP   VBP nbp6  VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmbp7a  nbp7  VBP VDD   VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmbp7b  VBP   VBP nbp7  VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmbp8a  nbp8  VBP VDD   VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmbp8b  VBP   VBP nbp8  VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28

* ---- tail: 1 unit (Iu) into an nfet diode W4 L4, tail 8 x W4 L4 = 8 Iu = 1.0 uA
* at 0.125 uA/square (gm/ID about 24, Vdsat about 60 mV): saturated at ff_hot, where
* the pair's sources sit at about 0.16 V (inputs 0.51 V)
xmtfa   ntf   VBP VDD   VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmtfb   NTB   VBP ntf   VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmtd    NTB   NTB VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt1    S1    NTB VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2    S1    NTB VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt3    S1    NTB VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt4    S1    NTB VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt5    S1    NTB VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt6    S1    NTB VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt7    S1    NTB VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt8    S1    NTB VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- folding sources: the matched pair of the first stage, 5 units each (0.625 uA:
* 0.5 uA of the pair and Iu folded), 370 um2 each; the stacked unit runs at an
* effective gm/ID about 5 against the pair's 21: input-referred sigma 0.18 mV for the
* ten units of both sides together (sensitivity run, tt)
xmsa1a  nsa1  VBP VDD   VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmsa1b  D1A   VBP nsa1  VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmsa2a  nsa2  VBP VDD   VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmsa2b  D1A   VBP nsa2  VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmsa3a  nsa3  VBP VDD   VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmsa3b  D1A   VBP nsa3  VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmsa4a  nsa4  VBP VDD   VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmsa4b  D1A   VBP nsa4  VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmsa5a  nsa5  VBP VDD   VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmsa5b  D1A   VBP nsa5  VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmsb1a  nsb1  VBP VDD   VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmsb1b  D1B   VBP nsb1  VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmsb2a  nsb2  VBP VDD   VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmsb2b  D1B   VBP nsb2  VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmsb3a  nsb3  VBP VDD   VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmsb3b  D1B   VBP nsb3  VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmsb4a  nsb4  VBP VDD   VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmsb4b  D1B   VBP nsb4  VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmsb5a  nsb5  VBP VDD   VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmsb5b  D1B   VBP nsb5  VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28

* ---- folding cascodes: pfet_01v8, gate on VBP, Iu each, weak inversion; W16 L1 sets
* Vsg about 0.9 V tt (1.05 ss_cold, 0.7 ff_hot), so the sources keep Vsd = Vsg(src) -
* Vsg(casc) of 0.3-0.45 V and D1A/D1B sit 0.35-0.45 V below VDD
xmca    Y     VBP D1A   VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcb    X     VBP D1B   VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- nfet mirror (the first stage's load): matched, Iu each, gm/ID about 21,
* W6 L20 (120 um2): input-referred sigma 0.12 mV for the two; Y carries about 0.7 pF
* (pole about 0.6 MHz). Cascodes nfet_01v8_lvt W9.6 L2 with their gates on Y: at 8x
* the mirror's W/L and a lower Vt they hold the mirror's drains 0.16-0.19 V up (Vdsat
* 55-90 mV) and make X high-impedance, so X can sit anywhere from 0.3 V to
* VDD - 0.5 V without a systematic offset (the mirror's two drains stay equal)
xmnac   Y     Y   nma   VSS sky130_fd_pr__nfet_01v8_lvt w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78
xmna    nma   Y   VSS   VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnbc   X     Y   nmb   VSS sky130_fd_pr__nfet_01v8_lvt w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78
xmnb    nmb   Y   VSS   VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---- second stage: pfet_01v8 common source from X, 1.5 uA, W40 L2 (gm/ID about 17,
* gm 26 uS tt); X = VDD - Vsg: about 0.8 V tt, 0.47 V ss_cold, 1.15 V ff_hot
xm6     OUT   X   VDD   VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ---- output sink: 6 units (W2 L4) mirrored 1:1 from a diode of 6 equal units fed by IBN,
* the mirror's NTAT copy (about 1.5 uA at tt). Not from NB (DR5: NB follows GP) and
* not from the trickle: the trickle moves with VDD, so X = VDD - Vsg(xm6) moved
* against GP and a supply ramp put current through Cc (2.3 mV at VREF, 1 ms ramp, tt).
* The NTAT current is zero in the all-off state: the starter then pulls GP low itself.
* Vdsat about 70 mV against GP >= 0.35 V (ss_cold); L4 holds off VDD in power-down.
xmkd1   IBN   IBN VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkd2   IBN   IBN VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkd3   IBN   IBN VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkd4   IBN   IBN VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkd5   IBN   IBN VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkd6   IBN   IBN VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk1    OUT   IBN VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk2    OUT   IBN VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk3    OUT   IBN VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk4    OUT   IBN VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk5    OUT   IBN VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk6    OUT   IBN VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- power-down: X to VDD, so that at PD release the driver starts off and the starter's
* pull on GP is not fought (X starting near VSS held the core off for 35 us at tt);
* pfet_01v8 W1 L0.5 (holds VDD - X off in active mode)
xpux    X     PDB VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- Miller capacitor OUT -> X, 10.1 pF (MIM 70 x 70 um), with a nulling resistor
* of about 155 kOhm (res_high_po 0.35 x 150 um): above 1/gm6 (38 kOhm), it puts a
* left-half-plane zero near 130 kHz, which holds the margin at 20 pF on GP
xcc     OUT   NCC sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xrz     NCC   X   VSS sky130_fd_pr__res_high_po w=0.35 l=150
.ends op1
