* micvref dip bench: VDD to 1.3 V for 200 us, code 32, 10 pF
.include ../blocks/micvref.spice
vdd VDD 0 pwl(0 {vdd} 10u {vdd} 11u 1.3 211u 1.3 212u {vdd})
vpd PD 0 0
.include fixture.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vref) v(vdd) i(v.xdut.vcore) v(xdut.g1a) v(xdut.g1b) v(xdut.nt) v(xdut.ea) i(v.xdut.vinj) i(v.xdut.vinje) i(v.xdut.vinjn)
tran 20n 530u 0 50n
wrdata dip v(vref) v(vdd) i(v.xdut.vcore) v(xdut.g1b)-v(xdut.g1a) v(xdut.nt)-v(xdut.ea) i(v.xdut.vinj)+i(v.xdut.vinje)+i(v.xdut.vinjn)
.endc
.end
