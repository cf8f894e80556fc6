* mirror
* Every source: pfet_01v8 unit W5 L20, each its own instance, with a pfet_01v8_lvt cascode on VC
* (MC6, MC7 on VCP, VCN). Copy sigma for 10 units a side: gm/ID 11.1 x sqrt(2) x 5.86 mV um /
* sqrt(1000 um2) = 0.29 % (0.3 % budget); L 20 is the kit's longest. Cascode W in proportion to
* current within a line (GP 10 u/uA, GN 12.5 u/uA), so matched sources copy at equal Vds.
.subckt mirror VDD VSS PD PDB GP GN VC EA EB NT VREF IREF IB IBN

* ---- GP line, I_P 2.0 uA: unit 0.20 uA, gm/ID 11.1, Vdsat 0.14 V (0.11 V at ss_cold)
* MP1 -> EA (Q1), 10 units
xmp1_1 s1 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1_2 s1 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1_3 s1 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1_4 s1 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1_5 s1 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1_6 s1 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1_7 s1 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1_8 s1 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1_9 s1 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1_10 s1 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* MC1
xmc1 EA VC s1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* MP2 -> EB (R1, Q2..Q9), 10 units: MP2/MP1 enters dVbe
xmp2_1 s2 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2_2 s2 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2_3 s2 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2_4 s2 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2_5 s2 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2_6 s2 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2_7 s2 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2_8 s2 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2_9 s2 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2_10 s2 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* MC2
xmc2 EB VC s2 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* MP4 -> VREF, 10 units: PTAT share
xmp4_1 s4 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp4_2 s4 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp4_3 s4 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp4_4 s4 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp4_5 s4 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp4_6 s4 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp4_7 s4 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp4_8 s4 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp4_9 s4 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp4_10 s4 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* MC4
xmc4 VREF VC s4 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* MP6 -> IREF, 13 units = 1.3 x MP1 (52 % of IREF)
xmp6_1 s6 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp6_2 s6 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp6_3 s6 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp6_4 s6 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp6_5 s6 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp6_6 s6 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp6_7 s6 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp6_8 s6 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp6_9 s6 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp6_10 s6 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp6_11 s6 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp6_12 s6 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp6_13 s6 GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* MC6 on VCP, 40 u/uA: Vdsat 0.08 V at ff_hot
xmc6 IREF VCP s6 VDD sky130_fd_pr__pfet_01v8_lvt w=104 l=1 ad=30.16 as=30.16 pd=208.58 ps=208.58
* MPB -> IB, 1.0 uA for the starter's NB; small unit W1.8 L10 keeps 1.7 pF off GP
* (at L 10 a unit carries 1.25 x the same W/L at L 20: W 1.8, not 2.5)
xmpb_1 sb GP VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=10 ad=0.52 as=0.52 pd=4.18 ps=4.18
xmpb_2 sb GP VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=10 ad=0.52 as=0.52 pd=4.18 ps=4.18
xmpb_3 sb GP VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=10 ad=0.52 as=0.52 pd=4.18 ps=4.18
xmpb_4 sb GP VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=10 ad=0.52 as=0.52 pd=4.18 ps=4.18
xmpb_5 sb GP VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=10 ad=0.52 as=0.52 pd=4.18 ps=4.18
* MCB
xmcb IB VC sb VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- GN line, I_N 2.68 uA: unit 0.27 uA, gm/ID 10.5, Vdsat 0.16 V (0.14 V at ss_cold)
* MP3 -> NT (R2), 10 units
xmp3_1 s3 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp3_2 s3 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp3_3 s3 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp3_4 s3 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp3_5 s3 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp3_6 s3 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp3_7 s3 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp3_8 s3 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp3_9 s3 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp3_10 s3 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* MC3, 25 % wider than the GP line's: I_N is largest at ss_cold, where Vds is scarcest
xmc3 NT VC s3 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* MP5 -> VREF, 10 units: NTAT share
xmp5_1 s5 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp5_2 s5 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp5_3 s5 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp5_4 s5 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp5_5 s5 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp5_6 s5 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp5_7 s5 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp5_8 s5 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp5_9 s5 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp5_10 s5 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* MC5
xmc5 VREF VC s5 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* MP7 -> IREF, 9 units = 0.9 x MP3 (48 % of IREF): 5.08 uA, drift 80 ppm/C at tt
xmp7_1 s7 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp7_2 s7 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp7_3 s7 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp7_4 s7 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp7_5 s7 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp7_6 s7 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp7_7 s7 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp7_8 s7 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp7_9 s7 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* MC7 on VCN, 45 u/uA: Vdsat 0.08 V at ff_hot
xmc7 IREF VCN s7 VDD sky130_fd_pr__pfet_01v8_lvt w=108 l=1 ad=31.32 as=31.32 pd=216.58 ps=216.58
* MPN -> IBN, OP1's output-sink bias, 1.5 uA: follows neither GP (DR5) nor VDD
xmpn_1 sn GN VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=10 ad=0.52 as=0.52 pd=4.18 ps=4.18
xmpn_2 sn GN VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=10 ad=0.52 as=0.52 pd=4.18 ps=4.18
xmpn_3 sn GN VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=10 ad=0.52 as=0.52 pd=4.18 ps=4.18
xmpn_4 sn GN VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=10 ad=0.52 as=0.52 pd=4.18 ps=4.18
xmpn_5 sn GN VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=10 ad=0.52 as=0.52 pd=4.18 ps=4.18
xmpn_6 sn GN VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=10 ad=0.52 as=0.52 pd=4.18 ps=4.18
* MCN
xmcn IBN VC sn VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* ---- VCP, VCN: IREF's sources at V0 = VREF R4 / (10 R3) below VDD (0.27-0.31 V), so with
* IREF at VDD - 0.5 V source and cascode share the 0.5 V evenly at ff_hot
* one GP and one GN unit of MPB's size: 0.21 / 0.27 uA
xmpq q6 GP VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=10 ad=0.52 as=0.52 pd=4.18 ps=4.18
xmpr q7 GN VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=10 ad=0.52 as=0.52 pd=4.18 ps=4.18
* diodes and 1:1 sinks, 64 um2: V0 sigma 1.2 %
xdq6 q6 q6 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsq6 VCP q6 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdq7 q7 q7 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsq7 VCN q7 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* replicas at MC6's and MC7's density: W 104/13, 108/9
xrc6 VCP VCP a4 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrc7 VCN VCN a4 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* R4, 630 kOhm: W 0.35 (a few % is enough)
xr4_1 VDD r4_1 VSS sky130_fd_pr__res_high_po w=0.35 l=151
xr4_2 r4_1 r4_2 VSS sky130_fd_pr__res_high_po w=0.35 l=151
xr4_3 r4_2 r4_3 VSS sky130_fd_pr__res_high_po w=0.35 l=151
xr4_4 r4_3 a4 VSS sky130_fd_pr__res_high_po w=0.35 l=151

* ---- power-down: GP, GN, VC, VCP, VCN to VDD; VREF to VSS; the sources (L 20) hold VDD, not
* the lvt cascodes
* pull-ups, L 0.5 holds VDD in active mode
xpu_gp GP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu_gn GN PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu_vc VC PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu_vcp VCP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu_vcn VCN PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L 1: pA of 125 C leakage into VREF
xpd_vref VREF PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* IREF's source nodes to VSS: takes the units' drain leakage (1.09 nA into IREF at ff_hot without)
xpd_s6 s6 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpd_s7 s7 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends mirror
