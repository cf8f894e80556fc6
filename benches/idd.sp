* micvref idd bench: supply current, IREF into 0.7 V, code 32
.include ../blocks/micvref.spice
vdd VDD 0 {vdd}
vpd PD 0 0
.include fixture.spice
.control
set num_threads=1
save v(vref) i(vdd) i(viref) i(v.xdut.vcore) v(xdut.g1a) v(xdut.g1b) v(xdut.nt) v(xdut.ea) i(v.xdut.vinj) i(v.xdut.vinje)
op
.include core_on.ctl
let ip_op = i(v.xdut.vcore)
set ip_op = "$&ip_op"
tran 50n 60u 0 200n
meas tran ivdd avg i(vdd) from=40u to=60u
meas tran iiref avg i(viref) from=40u to=60u
meas tran ip_end find i(v.xdut.vcore) at=60u
if abs(ip_end/$ip_op - 1) gt 0.01
  echo "error: the core current moved from $ip_op A (op) to $&ip_end A in the transient"
  quit
end
let iq_ua = -ivdd*1e6
let iref_ua = iiref*1e6
echo "iq_ua = $&iq_ua"
echo "iref_idd_ua = $&iref_ua"
.endc
.end
