* micvref psrr bench: rejection of VDD at VREF at DC (ac at 0.1 Hz), code 32
.include ../blocks/micvref.spice
vdd VDD 0 dc {vdd} ac 1
vpd PD 0 0
.include fixture.spice
.control
set num_threads=1
op
.include core_on.ctl
ac dec 10 0.1 10
let dc_db = -db(v(vref)[0])
let at10hz_db = -db(v(vref)[10])
echo "dc_db = $&dc_db"
echo "psrr_10hz_db = $&at10hz_db"
.endc
.end
