* micvref start bench: PD release and a 1 us ramp at codes 0 and 32
.include ../blocks/micvref.spice
vdd VDD 0 {vdd}
vpd PD 0 0
.include fixture.spice
.control
set num_threads=1
save v(vref) v(vdd) i(v.xdut.vcore) v(xdut.g1a) v(xdut.g1b) v(xdut.nt) v(xdut.ea) i(v.xdut.vinj) i(v.xdut.vinje) i(v.xdut.vinjn)
* made before the first analysis: stays visible in every later plot
let vop = vector(2)
set started = 1
let vddc = @vdd[dc]
set vddc = "$&vddc"
* on the ramp IREF's termination follows VDD up to 0.7 V, as in the wakeup bench
let t07 = 10u + 1u * 0.7 / vddc
set t07 = "$&t07"
* the operating values: the configuration's operating point (the core on)
let k = 0
foreach code 0 32
  alter vcode dc = $code
  op
    .include core_on.ctl
  let vop[k] = v(vref)
  let k = k + 1
end
* Each run starts with the core off: PD high, or every source at 0 V (the ramp, uic). Newton
* finds those states; its op takes each source's dc value, so PD's is set high for it.
optran 1 1 1 1n 2n 0
let k = 0
foreach code 0 32
  alter vcode dc = $code
  foreach run 1 2
    if $run = 1
      set rname = pd
      alter @vdd[pwl] = [ 0 $vddc 1 $vddc ]
      alter @viref[pwl] = [ 0 0.7 1 0.7 ]
      alter vpd dc = $vddc
      alter @vpd[pwl] = [ 0 $vddc 10u $vddc 10.01u 0 ]
      * at most 400 ns steps: the end values as with 100 ns
      tran 20n 310u 0 400n
      alter vpd dc = 0
      let vref0 = v(vref)[0]
      let ip0 = abs(i(v.xdut.vcore)[0])
      let ck_off = (vref0 gt 0.01) | (ip0 gt 1e-9)
      if ck_off
        echo "error: the PD release did not start in power-down: VREF $&vref0 V, I_P $&ip0 A"
        quit
      end
    else
      set rname = ramp
      alter @vpd[pwl] = [ 0 0 1 0 ]
      alter @vdd[pwl] = [ 0 0 10u 0 11u $vddc ]
      alter @viref[pwl] = [ 0 0 10u 0 $t07 0.7 ]
      * every source is at 0 V at t = 0, so the all-zero state is the operating point
      tran 20n 310u 0 400n uic
    end
    let n = length(v(vref)) - 1
    let vopk = vop[k]
    let vend_mv = v(vref)[n]*1e3
    let err_pct = 100*abs(v(vref)[n]/vopk - 1)
    let inj_na = (i(v.xdut.vinj)[n] + i(v.xdut.vinje)[n] + i(v.xdut.vinjn)[n])*1e9
    let inj_pct = inj_na*1e-7/i(v.xdut.vcore)[n]
    echo "vend_mv_c$code$rname = $&vend_mv"
    echo "inj_na_c$code$rname = $&inj_na"
    let bad = (err_pct gt 1) | (inj_pct gt 1) | (i(v.xdut.vcore)[n] lt 1e-7)
    if bad
      set started = 0
    end
  end
  let k = k + 1
end
echo "started = $started"
.endc
.end
