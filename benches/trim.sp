* micvref trim bench: VREF at the 64 codes, 27 C; ladder.dat for make ladder
.include ../blocks/micvref.spice
vdd VDD 0 {vdd}
vpd PD 0 0
.include fixture.spice
.control
set num_threads=1
* each code step switches the tap tree at once: the sweep continues from the last code with
* Newton and gmin stepping, then source stepping; a transient without a supply ramp is the
* last resort (with the ramp, ngspice 45 returned every node at 0 V after the stepping failed:
* ff, 1.62 V, 27 C, res and cap high, code 12)
optran 1 1 1 50n 300u 0
dc vcode 0 63 1
.include core_on.ctl
let vk = v(vref)
let steps = (vk[1,63] - vk[0,62])*1e3
let step_max_mv = vecmax(steps)
let step_min_mv = vecmin(steps)
let vref_lo_mv = vecmin(vk)*1e3
let vref_hi_mv = vecmax(vk)*1e3
let vref32_mv = vk[32]*1e3
let sum_up_mv = (vk[63] - vk[32])*1e3
let sum_dn_mv = (vk[32] - vk[0])*1e3
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "vref_lo_mv = $&vref_lo_mv"
echo "vref_hi_mv = $&vref_hi_mv"
echo "vref32_mv = $&vref32_mv"
echo "sum_up_mv = $&sum_up_mv"
echo "sum_dn_mv = $&sum_dn_mv"
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata ladder.dat v(vref)
.endc
.end
