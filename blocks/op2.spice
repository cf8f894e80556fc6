* op2
* OUT (GN) rises with V(NT) - V(INN). MP3 into R2 is a second gain stage (gm3 R2 6-10):
* compensated from NT to a VSS-referenced node, since a capacitor from GN (which follows
* VDD) would put C dVDD/dt into R2.
.subckt op2 VDD VSS NB INN NT OUT

* ---- VBP reference from NB (follows GP, not GN: no loop through OP2's bias)
* Iu = 0.25 uA; narrow, but the ratios do not rest on it
xmbn   VBP NB  VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
* gm/ID 7, Vsg 1.37 V at ss_cold; 9.3 um2, so VBP (0.7 pF) settles in 2 us after PD release
xmbp   VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.93 l=10 ad=0.27 as=0.27 pd=2.44 ps=2.44

* ---- tail, 6 Iu = 1.5 uA
* feed: 1 Iu into two diodes
xmtf   NTB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.93 l=10 ad=0.27 as=0.27 pd=2.44 ps=2.44
xmtd1  NTB NTB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtd2  NTB NTB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.125 uA/square, Vdsat 60 mV: saturated at ff_hot (sources at 0.14 V)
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

* ---- input pair, lvt, 2 x W8 L2 a side (32 um2: 1.37 mV sigma); gm/ID 21 at 0.75 uA;
* short and wide for NT's load (0.15 pF an input)
xm1a1  DA  INN S2  VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1a2  DA  INN S2  VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b1  DB  NT  S2  VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b2  DB  NT  S2  VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- folding sources, 5 units a side (pair 0.75 uA + 0.5 uA); 0.56 mV input-referred sigma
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

* ---- folding cascodes, weak inversion at 0.5 uA: the sources keep 0.38-0.56 V
xmca   OUT VBP DA  VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmcb   YB  VBP DB  VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ---- nfet mirror, diode on the NT side, output at GN
* cascodes: lvt at 8x the mirror's W/L, drains held 0.14-0.17 V up, GN down to 0.3 V
xmnbc  YB  YB  NMB VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* gm/ID 20 at 0.5 uA; 0.39 mV input-referred sigma for the two
xmnb   NMB YB  VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmnac  OUT YB  NMA VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmna   NMA YB  VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58

* ---- slew helper for GN's fall after PD release: with NT far below INN the tail (1.5 uA)
* exceeds the A sources (1.25 uA), DA collapses and xmhp pulls GN down; in operation DA
* sits above GN and xmhp is off by 0.5-1.0 V
xmhp   NH  DA  OUT VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* limit 4 uA; blocks the path in PD (NB at VSS), so the lvt device never holds the supply alone
xmhn   NH  NB  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- compensation, NT to the output cascode's source (current buffer: no RHP zero)
* 10.1 pF MIM, 70 x 70 um
xcc    NT  NMA sky130_fd_pr__cap_mim_m3_1 w=70 l=70
.ends op2
