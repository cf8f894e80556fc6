* micvref wound bench: start from both loops wound the wrong way, code 32, PD low, 10 pF
* The state is the end of an operating point taken by a transient from a 0 s supply step at
* ss_cold (one mismatch sample): PTAT copy off (GP at VDD), OP1's X (X1) near VSS, NTAT copy at
* its largest (GN low, OP2's input 0.4 V apart). With uic the top's nets start at these values,
* every other node where the configuration's transient operating point left it (the on state).
* The post script (benches.settle wound) prints t_wound_us, from the start to VREF within
* +-0.1 % of its final value.
.include ../blocks/micvref.spice
vdd VDD 0 {vdd}
vpd PD 0 0
.include fixture.spice
* the top's nets as an op by transient (optran 1 1 0 50n 300u 0) left them at ss_cold
.ic v(vref)=0.7997 v(xdut.ea)=0.5877 v(xdut.eam)=0.5877 v(xdut.eb)=0.5846 v(xdut.nt)=0.9881
.ic v(xdut.g1a)=0.5877 v(xdut.g1b)=0.5846 v(xdut.s1)=0.0836
.ic v(xdut.d1a)={vdd-0.2444} v(xdut.d1b)={vdd-0.2355}
.ic v(xdut.gp)={vdd-0.0033} v(xdut.gpo)={vdd-0.0033} v(xdut.inj)={vdd-0.0033} v(xdut.pdb)={vdd}
.ic v(xdut.gn)=0.3026 v(xdut.gno)=0.3026 v(xdut.inje)=0.5877
.ic v(xdut.nbt)=0.6285 v(xdut.nb)=0.5657 v(xdut.ib)=0.5657 v(xdut.ibn)=0.6638 v(xdut.vc)=0.6225
* OP1's X, near VSS in that state (design notes 37) but not recorded with the rest
.ic v(xdut.x1)=0.01
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vref) v(vdd) i(v.xdut.vcore) v(xdut.g1a) v(xdut.g1b) v(xdut.nt) v(xdut.ea) i(v.xdut.vinj) i(v.xdut.vinje)
tran 20n 320u 0 50n uic
wrdata wound v(vref) v(vdd) i(v.xdut.vcore) v(xdut.g1b)-v(xdut.g1a) v(xdut.nt)-v(xdut.ea) i(v.xdut.vinj)+i(v.xdut.vinje)
.endc
.end
