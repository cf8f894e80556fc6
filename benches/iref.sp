* micvref iref bench: IREF's compliance, terminations 0.2 V and VDD - 0.5 V, code 32
.include ../blocks/micvref.spice
vdd VDD 0 {vdd}
vpd PD 0 0
.include fixture.spice
.control
set num_threads=1
alter viref dc = 0.2
op
.include core_on.ctl
let ilo = i(viref)
* the next op starts a new plot: the current at 0.2 V is carried in a variable
set ilo = $&ilo
let vhi = v(vdd) - 0.5
alter viref dc = $&vhi
op
.include core_on.ctl
let ihi = i(viref)
let ilo = $ilo
if (ilo lt 1e-6) | (ihi lt 1e-6)
  echo "error: IREF not sourced: $&ilo A at 0.2 V, $&ihi A at VDD - 0.5 V"
  quit
end
let iref_lo_ua = ilo*1e6
let iref_hi_ua = ihi*1e6
let iref_change_pct = 100*abs(ihi - ilo)/ilo
let hr_mp6 = v(vdd) - v(xdut.xmir.s6) - @m.xdut.xmir.xmp6_1.msky130_fd_pr__pfet_01v8[vdsat]
let hr_mc6 = v(xdut.xmir.s6) - v(iref) - @m.xdut.xmir.xmc6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let hr_mp7 = v(vdd) - v(xdut.xmir.s7) - @m.xdut.xmir.xmp7_1.msky130_fd_pr__pfet_01v8[vdsat]
let hr_mc7 = v(xdut.xmir.s7) - v(iref) - @m.xdut.xmir.xmc7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
set hmin = 10
set hdev = none
foreach dev mp6 mc6 mp7 mc7
  let m = hr_$dev
  if m < $hmin
    set hmin = $&m
    set hdev = $dev
  end
end
let hmin_mv = $hmin*1e3
echo "iref_lo_ua = $&iref_lo_ua"
echo "iref_hi_ua = $&iref_hi_ua"
echo "iref_change_pct = $&iref_change_pct"
echo "headroom_iref_hi_mv = $&hmin_mv"
echo "headroom_iref_hi_device: $hdev"
let hr_mp6_mv = hr_mp6*1e3
let hr_mc6_mv = hr_mc6*1e3
let hr_mp7_mv = hr_mp7*1e3
let hr_mc7_mv = hr_mc7*1e3
echo "headroom_mp6_hi_mv = $&hr_mp6_mv"
echo "headroom_mc6_hi_mv = $&hr_mc6_mv"
echo "headroom_mp7_hi_mv = $&hr_mp7_mv"
echo "headroom_mc7_hi_mv = $&hr_mc7_mv"
let vds_src6_mv = (v(vdd) - v(xdut.xmir.s6))*1e3
let vds_src7_mv = (v(vdd) - v(xdut.xmir.s7))*1e3
echo "vds_src6_mv = $&vds_src6_mv"
echo "vds_src7_mv = $&vds_src7_mv"
let i4_ua = (@m.xdut.xmir.xsq6.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmir.xsq7.msky130_fd_pr__nfet_01v8[id])*1e6
let iq_vcpn_ua = i4_ua + (@m.xdut.xmir.xdq6.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmir.xdq7.msky130_fd_pr__nfet_01v8[id])*1e6
let v0_mv = (v(vdd) - v(xdut.xmir.a4))*1e3
echo "i4_ua = $&i4_ua"
echo "iq_vcpn_ua = $&iq_vcpn_ua"
echo "v0_mv = $&v0_mv"
.endc
.end
