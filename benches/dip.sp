* micvref dip bench: a supply dip at code 32, PD low, 10 pF on VREF
*   supply settled at the corner's VDD; at 10 us VDD falls to 1.3 V in 1 us, stays 200 us,
*   and returns to the corner's VDD in 1 us (at 212 us); run to 530 us
* Writes time, VREF, VDD and the core's signals to a file; the post script (benches.dip)
* checks that the core is on before the dip and at the end, takes the last instant VREF
* is outside +-0.1 % of its final value from VDD regaining 1.62 V, and prints t_dip_us and
* dip_overshoot_mv (largest VREF - final after that instant).
.include ../blocks/micvref.spice
vdd VDD 0 pwl(0 {vdd} 10u {vdd} 11u 1.3 211u 1.3 212u {vdd})
vpd PD 0 0
.include fixture.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vref) v(vdd) i(v.xdut.vcore) v(xdut.g1a) v(xdut.g1b) v(xdut.nt) v(xdut.ea) i(v.xdut.vinj) i(v.xdut.vinje)
tran 20n 530u 0 50n
wrdata dip v(vref) v(vdd) i(v.xdut.vcore) v(xdut.g1b)-v(xdut.g1a) v(xdut.nt)-v(xdut.ea) i(v.xdut.vinj)+i(v.xdut.vinje)
.endc
.end
