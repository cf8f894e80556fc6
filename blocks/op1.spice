* op1
* OUT rises with V(G1B) - V(G1A); the pair is in the core (G1A, G1B, D1A, D1B, S1).
* Both ends of Cc follow VDD (OUT = VDD - Vsg, X = VDD - Vsg of xm6): a supply ramp puts no
* current through Cc. The kit's bins end at L 20: longer devices are stacks of L 20 units.
.subckt op1 VDD VSS NBT IBN PDB D1A D1B S1 OUT X

* ---- VBP reference, from the trickle (NBT), not from GP (DR5); both stages scale with NBT,
* so its spread moves the crossover, not the margin
* 4 x NBT diode: 1.0 uA
xmbn1   VBP   NBT VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn2   VBP   NBT VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn3   VBP   NBT VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn4   VBP   NBT VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VBP diode, 8 units of W1.85 L40 at Iu = 0.125 uA: gm/ID 7, Vsg 1.37 V at ss_cold keeps xmbn saturated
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

* ---- tail, 8 Iu = 1.0 uA
* feed: 1 Iu
xmtfa   ntf   VBP VDD   VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
xmtfb   NTB   VBP ntf   VDD sky130_fd_pr__pfet_01v8 w=1.85 l=20 ad=0.536 as=0.536 pd=4.28 ps=4.28
* 0.125 uA/square, gm/ID 24, Vdsat 60 mV: saturated at ff_hot (sources at 0.16 V)
xmtd    NTB   NTB VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt1    S1    NTB VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2    S1    NTB VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt3    S1    NTB VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt4    S1    NTB VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt5    S1    NTB VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt6    S1    NTB VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt7    S1    NTB VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt8    S1    NTB VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- folding sources, A and B: 5 Iu each (pair 0.5 uA + Iu), gm/ID 5, 370 um2 a side for offset
* pfet_01v8 (A 5.86 mV um), not lvt (10.9); with the mirror 0.18 mV input-referred sigma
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

* ---- folding cascodes, Iu each, weak inversion: Vsg 0.9 V tt leaves the sources 0.3-0.45 V (DR2)
xmca    Y     VBP D1A   VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcb    X     VBP D1B   VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- first-stage load: nfet mirror, Iu each
* cascodes: lvt at 8x the mirror's W/L hold its drains 0.16-0.19 V up, so X may swing without offset
xmnac   Y     Y   nma   VSS sky130_fd_pr__nfet_01v8_lvt w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78
* gm/ID 21, W6 L20 for offset (0.12 mV input-referred for the two)
xmna    nma   Y   VSS   VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnbc   X     Y   nmb   VSS sky130_fd_pr__nfet_01v8_lvt w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78
xmnb    nmb   Y   VSS   VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---- second stage
* 1.5 uA, gm/ID 17, gm 26 uS; X = VDD - Vsg (0.47 V ss_cold to 1.15 V ff_hot)
xm6     OUT   X   VDD   VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ---- output sink, 1:1 from IBN (the NTAT copy): follows neither GP (DR5) nor VDD
* diode, 6 units
xmkd1   IBN   IBN VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkd2   IBN   IBN VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkd3   IBN   IBN VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkd4   IBN   IBN VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkd5   IBN   IBN VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkd6   IBN   IBN VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sink, 6 units: Vdsat 70 mV against GP >= 0.35 V at ss_cold; L 4 holds VDD in PD
xmk1    OUT   IBN VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk2    OUT   IBN VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk3    OUT   IBN VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk4    OUT   IBN VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk5    OUT   IBN VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk6    OUT   IBN VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- power-down: X to VDD, so the driver starts off at PD release
xpux    X     PDB VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- Miller compensation
* 10.1 pF MIM, 70 x 70 um
xcc     OUT   NCC sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* nulling resistor 155 kOhm (above 1/gm6, 38 kOhm): LHP zero near 130 kHz, margin held at 20 pF on GP
xrz     NCC   X   VSS sky130_fd_pr__res_high_po w=0.35 l=150
.ends op1
