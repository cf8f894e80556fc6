* micvref vref bench: op at code 32
.include ../blocks/micvref.spice
vdd VDD 0 {vdd}
vpd PD 0 0
.include fixture.spice
.include vref_nodeset.spice
.control
set num_threads=1
* Newton from the nominal nets first, then the configuration's transient op from its last
* iterate: from all-zero one mismatch sample at ss_cold stopped with "timestep too small"
* (design notes 59). The deck's only op: with Newton on, ops after the first land at zero
* sources (design notes 36).
optran 1 0 0 50n 100u 10u
op
* for benches/vref_nodeset.py
set wr_vecnames
option numdgt=12
wrdata op.dat all
.include core_on.ctl
let vref_mv = v(vref)*1e3
let iref_ua = i(viref)*1e6
let ip_ua = i(v.xdut.vcore)*1e6
let vds_a = v(xdut.d1a) - v(xdut.s1)
let vds_b = v(xdut.d1b) - v(xdut.s1)
let pair_vds_mv = 1e3*(vds_a + vds_b - abs(vds_a - vds_b))/2
let nb_mv = v(xdut.nb)*1e3
let nbt_mv = v(xdut.nbt)*1e3
let ibn_mv = v(xdut.ibn)*1e3
let gp_mv = v(xdut.gp)*1e3
let gn_mv = v(xdut.gn)*1e3
let vc_mv = v(xdut.vc)*1e3
let ivdd_ua = -i(vdd)*1e6
echo "vref_mv = $&vref_mv"
echo "iref_ua = $&iref_ua"
echo "ip_ua = $&ip_ua"
echo "pair_vds_mv = $&pair_vds_mv"
echo "nb_mv = $&nb_mv"
echo "nbt_mv = $&nbt_mv"
echo "ibn_mv = $&ibn_mv"
echo "gp_mv = $&gp_mv"
echo "gn_mv = $&gn_mv"
echo "vc_mv = $&vc_mv"
echo "ivdd_op_ua = $&ivdd_ua"
.endc
.end
