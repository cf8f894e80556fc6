* micvref pd bench: supply current in power-down
.include ../blocks/micvref.spice
vdd VDD 0 {vdd}
vpd PD 0 pwl(0 0 10u 0 10.01u {vdd})
.include fixture.spice
.control
set num_threads=1
save v(vref) i(vdd) i(viref) i(v.xdut.vcore) v(xdut.g1a) v(xdut.g1b) v(xdut.nt) v(xdut.ea) i(v.xdut.vinj) i(v.xdut.vinje)
op
.include core_on.ctl
tran 100n 400u 0 1u
meas tran ivdd avg i(vdd) from=300u to=400u
meas tran iiref avg i(viref) from=300u to=400u
meas tran vref_end find v(vref) at=400u
if vref_end gt 0.01
  echo "error: VREF is $&vref_end V in power-down, not pulled to VSS"
  quit
end
let ipd_na = -ivdd*1e9
let iref_pd_na = iiref*1e9
echo "ipd_na = $&ipd_na"
echo "iref_pd_na = $&iref_pd_na"
.endc
.end
