* op2: OP2 of the NTAT loop, with its own nfet_01v8_lvt pair.
* OUT (GN) rises with V(NT) - V(INN): NT up -> xm1b takes more of the tail -> xm1a less ->
* more current down the A-side cascode into GN -> GN up.
* The NTAT loop OP2 -> GN -> MP3 -> NT (R2) has gm3 R2 of about 6-10 in it: two stages.
* Compensation is a capacitor from NT to the source of the output-side nfet cascode
* (indirect Miller through a current buffer). Both its ends are VSS-referenced (Vbe and
* about 0.15 V), so a supply ramp puts no current into NT; a capacitor from GN, which
* follows VDD, would put C dVDD/dt into NT: 2.2 mV at VREF for 5 pF on the 1 ms ramp.
* Every bias current is a copy of NB. NB follows GP, not GN, so no loop closes through
* OP2's bias.
* Currents at tt (Iu = 0.25 uA): VBP2 reference 1 Iu, tail feed 1 Iu, folding sources
* 2 x 5 Iu: 3.0 uA from VDD nominal, 2.9 uA simulated at tt.
* Offset (sensitivity run, tt, kit A values): pair 1.37 mV, sources 0.56, mirror 0.39,
* total 1.53 mV sigma.
.subckt op2 VDD VSS NB INN NT OUT

* ---- PMOS reference VBP from NB
* NB copy W1.2 L4: about 0.25 uA (narrow device; it sets Iu, the ratios do not rest on it)
xmbn   VBP NB  VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
* unit: pfet_01v8 W0.93 L10, gm/ID about 7 at Iu = 0.25 uA, Vsg about 1.28 V tt,
* 1.37 V ss_cold (VBP 0.25 V keeps xmbn saturated), 1.15 V ff_hot; small (9.3 um2)
* so that VBP (12 gates, about 0.7 pF) settles in about 2 us after PD release
xmbp   VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.93 l=10 ad=0.27 as=0.27 pd=2.44 ps=2.44

* ---- tail: 1 unit into two parallel W4 L4 diodes, tail 12 x W4 L4 = 6 Iu = 1.5 uA at
* 0.125 uA/square (Vdsat about 60 mV): saturated at ff_hot, where the pair's sources
* sit at about 0.14 V (inputs 0.51 V)
xmtf   NTB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.93 l=10 ad=0.27 as=0.27 pd=2.44 ps=2.44
xmtd1  NTB NTB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtd2  NTB NTB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt1    S2  NTB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2    S2  NTB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt3    S2  NTB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt4    S2  NTB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt5    S2  NTB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt6    S2  NTB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt7    S2  NTB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt8    S2  NTB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt9    S2  NTB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt10   S2  NTB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt11   S2  NTB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt12   S2  NTB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- input pair: nfet_01v8_lvt, two W8 L2 a side (a cross-coupled quad when drawn),
* 32 um2 a side: sigma(dVt) 1.37 mV; 0.75 uA a side at 0.19 uA/square, gm/ID about 21
* (gm 16 uS), Vgs about 0.43 V tt, 0.36 V ff_hot (the tail keeps its Vdsat there);
* short and wide to keep NT's load small (about 0.15 pF on each input)
xm1a1  DA  INN S2  VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1a2  DA  INN S2  VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b1  DB  NT  S2  VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b2  DB  NT  S2  VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- folding sources: 5 units a side (1.25 uA: 0.75 uA of the pair, 0.5 uA folded),
* gm about 8 uS a side against the pair's 16 uS: input-referred sigma 0.56 mV for
* the ten units together (sensitivity run, tt)
xmsa1  DA  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.93 l=10 ad=0.27 as=0.27 pd=2.44 ps=2.44
xmsa2  DA  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.93 l=10 ad=0.27 as=0.27 pd=2.44 ps=2.44
xmsa3  DA  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.93 l=10 ad=0.27 as=0.27 pd=2.44 ps=2.44
xmsa4  DA  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.93 l=10 ad=0.27 as=0.27 pd=2.44 ps=2.44
xmsa5  DA  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.93 l=10 ad=0.27 as=0.27 pd=2.44 ps=2.44
xmsb1  DB  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.93 l=10 ad=0.27 as=0.27 pd=2.44 ps=2.44
xmsb2  DB  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.93 l=10 ad=0.27 as=0.27 pd=2.44 ps=2.44
xmsb3  DB  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.93 l=10 ad=0.27 as=0.27 pd=2.44 ps=2.44
xmsb4  DB  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.93 l=10 ad=0.27 as=0.27 pd=2.44 ps=2.44
xmsb5  DB  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.93 l=10 ad=0.27 as=0.27 pd=2.44 ps=2.44

* ---- folding cascodes: pfet_01v8 W40 L0.5 on VBP at 0.5 uA, weak inversion
* (Vsg 0.81 V tt, 0.99 V ss_cold, 0.59 V ff_hot): the sources keep 0.38-0.56 V of Vsd
xmca   OUT VBP DA  VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmcb   YB  VBP DB  VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ---- nfet mirror, diode on the B (NT) side, output on the A side (GN): W7 L7 at
* 0.5 uA, gm/ID about 20; input-referred sigma 0.39 mV for the two. Cascodes nfet_01v8_lvt
* W16 L2 (8x the mirror's W/L, gates on YB) hold the mirror's drains 0.14-0.17 V up
* (Vdsat 60-100 mV), so GN can go down to about 0.3 V with a high output resistance
xmnbc  YB  YB  NMB VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnb   NMB YB  VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmnac  OUT YB  NMA VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmna   NMA YB  VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58

* ---- slew helper for GN's fall after PD release: when NT is far below INN the pair
* steers its whole tail (1.5 uA) to the A side, more than the A-side sources give
* (1.25 uA), so DA collapses to the tail's node (about 0.05 V). xmhp (pfet_01v8_lvt,
* source GN, gate DA) then conducts and pulls GN down until GN is about |Vt| above DA
* (about 0.7 V at ss_cold); in operation DA sits 0.3-0.45 V below VDD, above GN, so
* xmhp is off by 0.5-1.0 V. xmhn (gate NB) limits it to about 4 uA and blocks the path
* in power-down (NB at VSS), so the lvt device is never alone across the supply.
xmhp   NH  DA  OUT VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmhn   NH  NB  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- compensation: capacitor from NT to NMA, the source of the output-side cascode
* (a low-impedance node, 1/gm about 80 kOhm): the current buffer xmnac passes its current
* to GN without the feedforward path of a plain Miller capacitor (no right-half-plane
* zero, so no nulling resistor is needed). 10.1 pF (MIM 70 x 70 um): without it the
* loop has 5-36 deg at C(GN) 6-15 pF; with it 59-72 deg
xcc    NT  NMA sky130_fd_pr__cap_mim_m3_1 w=70 l=70
.ends op2
