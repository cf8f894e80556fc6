* micvref wakeup bench: PD release, 1 us and 1 ms ramps into 10 pF, code 32
.include ../blocks/micvref.spice
vdd VDD 0 {vdd}
vpd PD 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)
.include fixture.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vref) v(vdd) i(v.xdut.vcore) v(xdut.g1a) v(xdut.g1b) v(xdut.nt) v(xdut.ea) i(v.xdut.vinj) i(v.xdut.vinje) i(v.xdut.vinjn)
* PD's op: 300 us of power-up with PD high. t_pd_us depends on that time (leakage-held nodes
* still move): 100 us, or a settled op by Newton, moved it by 1.4 to 3.6 us.
optran 0 0 0 50n 300u 10u
tran 20n 410u 0 50n
wrdata wake_pd v(vref) v(vdd) i(v.xdut.vcore) v(xdut.g1b)-v(xdut.g1a) v(xdut.nt)-v(xdut.ea) i(v.xdut.vinj)+i(v.xdut.vinje)+i(v.xdut.vinjn)
let vddc = v(vdd)[0]
set vddc = "$&vddc"
* On the ramps IREF's termination follows VDD up to 0.7 V. A fixed 0.7 V with VDD at 0
* forward-biases the drains of the IREF cascodes (MC6, MC7) into their well: 0.37 mA at ff_hot,
* and there ngspice crawled through the ramp's first 3 us in 0.1 ns steps (5 of its 7 minutes).
let t07 = 10u + 1u * 0.7 / vddc
set t07u = "$&t07"
let t07 = 10u + 1m * 0.7 / vddc
set t07m = "$&t07"
alter @vpd[pwl] = [ 0 0 1 0 ]
* the ramps start with every source at 0 V: that op by Newton, at the sources' dc values
optran 1 1 1 1n 2n 0
alter vdd dc = 0
alter viref dc = 0
alter @vdd[pwl] = [ 0 0 10u 0 11u $vddc ]
alter @viref[pwl] = [ 0 0 10u 0 $t07u 0.7 ]
tran 20n 410u 0 50n
wrdata wake_ramp1u v(vref) v(vdd) i(v.xdut.vcore) v(xdut.g1b)-v(xdut.g1a) v(xdut.nt)-v(xdut.ea) i(v.xdut.vinj)+i(v.xdut.vinje)+i(v.xdut.vinjn)
alter @vdd[pwl] = [ 0 0 10u 0 1.01m $vddc ]
alter @viref[pwl] = [ 0 0 10u 0 $t07m 0.7 ]
* at most 200 ns steps: t_ramp1m_us and ramp1m_err_mv within 0.5 uV of those with 50 ns
tran 20n 1.41m 0 200n
wrdata wake_ramp1m v(vref) v(vdd) i(v.xdut.vcore) v(xdut.g1b)-v(xdut.g1a) v(xdut.nt)-v(xdut.ea) i(v.xdut.vinj)+i(v.xdut.vinje)+i(v.xdut.vinjn)
.endc
.end
