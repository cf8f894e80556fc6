* mirror: the cascoded PMOS mirror, its PD pull-ups and the VREF pull-down.
* Every source is a pfet_01v8 unit W 5 u, L 20 u with a pfet_01v8_lvt cascode (gate VC) on top;
* the IREF cascodes MC6, MC7 have their own gates VCP, VCN (below).
* Unit: 0.20 uA (PTAT, tt 27 C) or 0.24 uA (NTAT): gm/ID 11.1 / 10.5, Vdsat 0.14 / 0.16 V at tt,
* 0.11 / 0.14 V at ss_cold. Ratios are counts of equal units, each its own instance (no m), so
* every unit draws its own mismatch and the array can be drawn common-centroid.
* Copy precision (Vt mismatch only, A = 5.86 mV um): 10 units a side, W L = 1000 um2 per device:
*   sigma(dI/I) = gm/ID sqrt(2) A / sqrt(W L) = 11.1 * 8.29 mV / 31.6 um = 0.29 % (PTAT), 0.27 % (NTAT)
*   at tt 27 C (limit 0.3 %). L = 20 u is the longest length the kit's models take (the
*   continuous models end at 20.2 u); at L = 20 u more width only raises gm/ID, so 0.29 % is near
*   the floor for a Vdsat that leaves the headroom below.
* Cascodes: pfet_01v8_lvt, L 1 u, weak/moderate inversion (gm/ID about 16, Vdsat 0.07-0.09 V,
* gm/gds about 45). Each gate line's cascodes have W in proportion to their current (GP line
* 10 u/uA, GN line 12.5 u/uA), so matched sources copy at equal Vds = VDD - VC - |Vgs(cascode)|.
* The GN cascodes are 25 % wider: the NTAT current is highest at ss_cold, where Vds is scarcest.
* Headroom (blk_mirror bench, VREF = 1.06 V, IREF at 0.2 / 0.7 / VDD - 0.5 V): every device at
* least 116 mV beyond Vdsat at ss_cold (MP5 the least), 134 mV at tt (MP7 with IREF at
* VDD - 0.5 V), 105 mV at ff_hot (MP6 with IREF at VDD - 0.5 V).
* An lvt cascode is never alone across the supply in power-down: its source units (gate at VDD,
* L 20 u) hold VDD off.
.subckt mirror VDD VSS PD PDB GP GN VC EA EB NT VREF IREF IB IBN

* ---- gate line GP (PTAT, I_P = 2.0 uA at tt 27 C) ----
* MP1 -> EA (Q1): 10 units, 2.0 uA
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
xmc1 EA VC s1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* MC1: cascode of MP1, W 20 u for 2.0 uA
* MP2 -> EB (R1 + Q2..Q9): 10 units, 2.0 uA; MP2/MP1 sets the current ratio in dVbe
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
xmc2 EB VC s2 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* MC2: cascode of MP2, W 20 u
* MP4 -> VREF: 10 units, unity copy of MP1 (PTAT share of VREF)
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
xmc4 VREF VC s4 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* MC4: cascode of MP4, W 20 u
* MP6 -> IREF: 13 units = 1.3 x MP1, 2.6 uA (52 % of IREF); same unit, no accuracy row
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
xmc6 IREF VCP s6 VDD sky130_fd_pr__pfet_01v8_lvt w=104 l=1 ad=30.16 as=30.16 pd=208.58 ps=208.58
* MC6: cascode of MP6 on its own gate VCP, W 104 u (40 u/uA): Vdsat 0.08 V at ff_hot
* MPB -> IB: 5 units of a small unit W 1.8 u, L 10 u, 0.5 x MP1 = 1.0 uA PTAT bias for the
* starter's NB diode. No precision needed: the small unit keeps 1.7 pF off GP. At L 10 u a
* unit carries 1.25x the current of the same W/L at L 20 u (measured, 1.24-1.25 over corners),
* so W is 1.8 u, not 2.5 u: 1.04 uA at tt, 0.50-0.52 x MP1 over corners
xmpb_1 sb GP VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=10 ad=0.52 as=0.52 pd=4.18 ps=4.18
xmpb_2 sb GP VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=10 ad=0.52 as=0.52 pd=4.18 ps=4.18
xmpb_3 sb GP VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=10 ad=0.52 as=0.52 pd=4.18 ps=4.18
xmpb_4 sb GP VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=10 ad=0.52 as=0.52 pd=4.18 ps=4.18
xmpb_5 sb GP VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=10 ad=0.52 as=0.52 pd=4.18 ps=4.18
xmcb IB VC sb VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* MCB: cascode of MPB, W 10 u for 1.0 uA

* ---- gate line GN (NTAT, I_N = 2.68 uA at tt 27 C with the core's R2; the plan had 2.4 uA) ----
* MP3 -> NT (R2): 10 units, 2.68 uA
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
xmc3 NT VC s3 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* MC3: cascode of MP3, W 30 u for 2.68 uA
* MP5 -> VREF: 10 units, unity copy of MP3 (NTAT share of VREF)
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
xmc5 VREF VC s5 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* MC5: cascode of MP5, W 30 u
* MP7 -> IREF: 9 units, 0.9 x MP3, 2.41 uA (47 % of IREF). With the core's I_N of 2.68 uA
* (not the plan's 2.4), 10 units gave 5.35 uA and 104 ppm/C drift at tt (tc bench); 9 units give
* about 5.08 uA and 80 ppm/C (the tc bench's I_P and I_N at 13/9 units).
xmp7_1 s7 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp7_2 s7 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp7_3 s7 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp7_4 s7 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp7_5 s7 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp7_6 s7 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp7_7 s7 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp7_8 s7 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp7_9 s7 GN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmc7 IREF VCN s7 VDD sky130_fd_pr__pfet_01v8_lvt w=108 l=1 ad=31.32 as=31.32 pd=216.58 ps=216.58
* MC7: cascode of MP7 on its own gate VCN, W 108 u (45 u/uA): Vdsat 0.08 V at ff_hot

* MPN -> IBN: 6 small units (W 1.8 u, L 10 u, as MPB's) on GN, about 1.5 uA at tt: the
* bias of OP1's output sink. An NTAT copy does not follow GP (design review DR5) and, unlike
* the trickle, does not move with VDD: OP1's second-stage current sets X = VDD - Vsg(xm6),
* and with a VDD-dependent sink the voltage across OP1's Miller capacitor moved on a supply
* ramp (2.3 mV at VREF on the 1 ms ramp at tt). No precision needed.
xmpn_1 sn GN VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=10 ad=0.52 as=0.52 pd=4.18 ps=4.18
xmpn_2 sn GN VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=10 ad=0.52 as=0.52 pd=4.18 ps=4.18
xmpn_3 sn GN VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=10 ad=0.52 as=0.52 pd=4.18 ps=4.18
xmpn_4 sn GN VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=10 ad=0.52 as=0.52 pd=4.18 ps=4.18
xmpn_5 sn GN VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=10 ad=0.52 as=0.52 pd=4.18 ps=4.18
xmpn_6 sn GN VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=10 ad=0.52 as=0.52 pd=4.18 ps=4.18
xmcn IBN VC sn VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* MCN: cascode of MPN, W 15 u for 1.5 uA

* ---- IREF cascode gates VCP, VCN: IREF's sources at Vds = V0 = R4 x I4 below VDD ----
* At VDD - 0.5 V on IREF a source and its cascode share 0.5 V, and at ff_hot MP6's Vdsat is
* 0.20 V and MC6's 0.08 V: 0.22 V is left to share. On VC the sources sat at 0.35-0.39 V there
* and MC7 kept 11 mV. V0 = 0.31 V at ff_hot splits it evenly (110 mV each, iref bench).
* R4 carries one GP and one GN unit's current, about (I_P + I_N)/10 = VREF/(10 R3), so
* V0 = VREF R4/(10 R3) whatever the resistor corner; it is 0.27-0.31 V from ss_cold to ff_hot.
* Replicas of MC6 and MC7 at their current density put s6 and s7 at VDD - V0. The branch draws
* 0.97 uA at tt (iref bench, iq_vcpn_ua).
* GP and GN copies: one small unit each (W 1.8 u, L 10 u, as MPB's), about 0.21 / 0.27 uA
xmpq q6 GP VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=10 ad=0.52 as=0.52 pd=4.18 ps=4.18
xmpr q7 GN VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=10 ad=0.52 as=0.52 pd=4.18 ps=4.18
* nfet_01v8 diodes and 1:1 sinks, W 4 u, L 16 u: at 64 um2 V0's sigma is 1.2 % (iref bench,
* ff_hot, 30 mismatch samples)
xdq6 q6 q6 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsq6 VCP q6 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdq7 q7 q7 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsq7 VCN q7 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* replicas at MC6's and MC7's current density: W 8 u (MC6 / 13), 12 u (MC7 / 9), L 1 u
xrc6 VCP VCP a4 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrc7 VCN VCN a4 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* R4: res_high_po W 0.35 u (as OP1's Rz; a few % is enough): 4 segments L 151 u, about 630 kOhm
xr4_1 VDD r4_1 VSS sky130_fd_pr__res_high_po w=0.35 l=151
xr4_2 r4_1 r4_2 VSS sky130_fd_pr__res_high_po w=0.35 l=151
xr4_3 r4_2 r4_3 VSS sky130_fd_pr__res_high_po w=0.35 l=151
xr4_4 r4_3 a4 VSS sky130_fd_pr__res_high_po w=0.35 l=151

* ---- power-down ----
* PD = 1, PDB = 0: GP, GN, VC, VCP, VCN pulled to VDD (sources and cascodes off), VREF pulled to
* VSS. With GP and GN at VDD the R4 branch carries nothing.
* Pull-ups: pfet_01v8 W 1 u, L 0.5 u: they hold VDD - V(GP) off in active mode (L >= 0.5 u).
xpu_gp GP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu_gn GN PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu_vc VC PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu_vcp VCP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu_vcn VCN PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VREF pull-down: nfet_01v8 W 1 u, L 1 u (L 1 u keeps its 125 C leakage into VREF in the pA range)
xpd_vref VREF PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* IREF off in PD: the source units' drain junctions leak about 40 pA each at ff_hot (125 C);
* with nowhere else to go that current passed the cascodes into IREF (1.09 nA, over the
* 1 nA limit). These nfet_01v8 (W 0.5 u, L 1 u, gate PD) take it to VSS in PD and leave the
* IREF cascodes with their sources at VSS (off for either sign of IREF - VSS). Off in active
* mode (tens of pA at 125 C out of the 2.4-2.6 uA branches).
xpd_s6 s6 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpd_s7 s7 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends mirror
