* micvref: top of the macro. Not a signoff cell: the benches include it.
* Loop probes after Tian: a 0 V series source and a 0 A shunt source at each op-amp output.
.subckt micvref VDD VSS PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VREF IREF

* PTAT core, tapped R1 with its tap tree (TAPO) and replica chain (EAR), R2, R3, OP1's pair.
* The pair's gates are wired here: G1B <- tap tree (non-inverting as seen at GP),
* G1A <- EA through the replica chain.
xcore VDD VSS EA EB NT VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 G1B G1A G1A G1B D1A D1B S1 core

* OP1: tail, first-stage load, second stage, Miller compensation; drives GP. Its output
* sink is biased by IBN, an NTAT copy from the mirror; PDB holds its driver off in PD.
* X1: its second stage's gate, held by the starter while the core has no PTAT current.
xop1 VDD VSS NBT IBN PDB D1A D1B S1 GPO X1 op1
* loop probe, PTAT loop: V(GP) = V(GPO) + vlp1; ilp1 injects into GP.
vlp1 GP GPO dc 0 ac 0
ilp1 VSS GP dc 0 ac 0

* OP2: senses NT (non-inverting at GN) against EA; its compensation capacitor runs from NT
* to an internal cascode node (both VSS-referenced), inside op2.
xop2 VDD VSS NB EA NT GNO op2
* loop probe, NTAT loop: V(GN) = V(GNO) + vlp2; ilp2 injects into GN.
vlp2 GN GNO dc 0 ac 0
ilp2 VSS GN dc 0 ac 0

* Cascoded PMOS mirror: MP1..MP7, MPB, MPN (IBN); PD pull-ups on GP, GN, VC; VREF pull-down.
xmir VDD VSS PD PDB GP GN VC EAM EB NT VREF IREF IB IBN mirror
* ammeter: the PTAT core current, MP1 into Q1 (i(vcore) is the current into EA)
vcore EAM EA 0

* Starter, trickle, NB, NBT and VC generation, PD inverter, driver hold.
xst VDD VSS PD PDB NB NBT VC IB INJ INJE INJN X1 GP GN starter
* ammeters: starter injection, the current it sinks from GP (i(vinj) > 0 while it pulls)
* and the current it sources into EA (i(vinje) > 0 while it pushes)
vinj GP INJ 0
vinje INJE EA 0
* and the current it sinks from GN (the GN pull)
vinjn GN INJN 0

* ESTIMATE: wire loads of the nets between the cells that are not drawn. The core's nets
* (EA, EB, NT, VREF, G1A, G1B, D1A, D1B, S1) carry its extracted capacitance instead.
cw_gp   GP  VSS 40f
cw_gn   GN  VSS 40f
cw_vc   VC  VSS 30f
cw_nb   NB  VSS 30f
cw_nbt  NBT VSS 20f
cw_ibn  IBN VSS 20f
.ends micvref
