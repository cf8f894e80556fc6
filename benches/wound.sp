* micvref wound bench: both loops wound the wrong way (design notes 37), code 32, 10 pF
.include ../blocks/micvref.spice
vdd VDD 0 {vdd}
vpd PD 0 0
.include fixture.spice
* the state, held through the operating point and released at 30 us: PTAT copy off, OP1's
* driver full on, NTAT copy at its largest (as a transient operating point left it at ss_cold)
vhold HOLD 0 pwl(0 1 30u 1 30.01u 0)
vgnw GNW 0 0.30
sgp xdut.gp VDD HOLD 0 swhold
sx1 xdut.x1 0 HOLD 0 swhold
sgn xdut.gn GNW HOLD 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=10 roff=1e13
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vref) v(vdd) i(v.xdut.vcore) v(xdut.g1a) v(xdut.g1b) v(xdut.nt) v(xdut.ea) i(v.xdut.vinj) i(v.xdut.vinje) i(v.xdut.vinjn) v(xdut.gp) v(xdut.x1) v(xdut.gn)
tran 20n 350u 0 50n
meas tran gp_held find v(xdut.gp) at=29u
meas tran x1_held find v(xdut.x1) at=29u
meas tran gn_held find v(xdut.gn) at=29u
let vddc = @vdd[dc]
if (abs(gp_held - vddc) gt 0.02) | (abs(x1_held) gt 0.02) | (abs(gn_held - 0.30) gt 0.02)
  echo "error: the switches did not hold the state: GP $&gp_held V, X $&x1_held V, GN $&gn_held V"
  quit
end
wrdata wound v(vref) v(vdd) i(v.xdut.vcore) v(xdut.g1b)-v(xdut.g1a) v(xdut.nt)-v(xdut.ea) i(v.xdut.vinj)+i(v.xdut.vinje)+i(v.xdut.vinjn)
.endc
.end
