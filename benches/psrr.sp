* micvref psrr bench: rejection of VDD at VREF at DC (ac at 0.1 Hz), 10 Hz and 1 kHz, code 32; psrr.dat to 1 MHz
.include ../blocks/micvref.spice
vdd VDD 0 dc {vdd} ac 1
vpd PD 0 0
.include fixture.spice
.control
set num_threads=1
op
.include core_on.ctl
ac dec 10 0.1 1e6
let dc_db = -db(v(vref)[0])
let at10hz_db = -db(v(vref)[20])
let at1khz_db = -db(v(vref)[40])
echo "dc_db = $&dc_db"
echo "psrr_10hz_db = $&at10hz_db"
echo "psrr_1khz_db = $&at1khz_db"
set wr_singlescale
set wr_vecnames
option numdgt=9
let psrr_db = -db(v(vref))
wrdata psrr.dat psrr_db
.endc
.end
