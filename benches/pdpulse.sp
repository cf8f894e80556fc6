* micvref PD-pulse bench: PD high for 0.1, 0.5, 2 and 50 us while running, code 32, 10 pF
.include ../blocks/micvref.spice
vdd VDD 0 {vdd}
vpd PD 0 0
.include fixture.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vref) v(vdd) i(v.xdut.vcore) v(xdut.g1a) v(xdut.g1b) v(xdut.nt) v(xdut.ea) i(v.xdut.vinj) i(v.xdut.vinje) i(v.xdut.vinjn)
let vddc = @vdd[dc]
set vddc = "$&vddc"
* each from the operating point, PD rising at 10 us with 10 ns edges, to 310 us after it falls;
* 100 ns steps: overshoot 0.2-0.4 mV larger, times within 0.01 us of 50 ns (design notes 72)
alter @vpd[pwl] = [ 0 0 10u 0 10.01u $vddc 10.1u $vddc 10.11u 0 ]
tran 20n 320.1u 0 100n
wrdata pdpulse_0p1 v(vref) v(vdd) i(v.xdut.vcore) v(xdut.g1b)-v(xdut.g1a) v(xdut.nt)-v(xdut.ea) i(v.xdut.vinj)+i(v.xdut.vinje)+i(v.xdut.vinjn)
alter @vpd[pwl] = [ 0 0 10u 0 10.01u $vddc 10.5u $vddc 10.51u 0 ]
tran 20n 320.5u 0 100n
wrdata pdpulse_0p5 v(vref) v(vdd) i(v.xdut.vcore) v(xdut.g1b)-v(xdut.g1a) v(xdut.nt)-v(xdut.ea) i(v.xdut.vinj)+i(v.xdut.vinje)+i(v.xdut.vinjn)
alter @vpd[pwl] = [ 0 0 10u 0 10.01u $vddc 12u $vddc 12.01u 0 ]
tran 20n 322u 0 100n
wrdata pdpulse_2 v(vref) v(vdd) i(v.xdut.vcore) v(xdut.g1b)-v(xdut.g1a) v(xdut.nt)-v(xdut.ea) i(v.xdut.vinj)+i(v.xdut.vinje)+i(v.xdut.vinjn)
alter @vpd[pwl] = [ 0 0 10u 0 10.01u $vddc 60u $vddc 60.01u 0 ]
tran 20n 370u 0 100n
wrdata pdpulse_50 v(vref) v(vdd) i(v.xdut.vcore) v(xdut.g1b)-v(xdut.g1a) v(xdut.nt)-v(xdut.ea) i(v.xdut.vinj)+i(v.xdut.vinje)+i(v.xdut.vinjn)
.endc
.end
