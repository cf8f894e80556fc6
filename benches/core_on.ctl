* core-on check, after an op or a dc sweep: a failed op can leave a bandgap off or half on
* bounds as benches.figures.core_off
let ck_ip = vecmin(i(v.xdut.vcore))
let ck_vref = vecmin(v(vref))
let ck_op1 = vecmax(abs(v(xdut.g1b) - v(xdut.g1a)))
let ck_op2 = vecmax(abs(v(xdut.nt) - v(xdut.ea)))
let ck_inj = vecmax((i(v.xdut.vinj) + i(v.xdut.vinje))/i(v.xdut.vcore))
if (ck_ip lt 1e-6) | (ck_vref lt 0.85) | (ck_op1 gt 2e-3) | (ck_op2 gt 20e-3) | (ck_inj gt 0.05)
  echo "error: core not on: I_P $&ck_ip A, VREF $&ck_vref V, OP1 input $&ck_op1 V, OP2 input $&ck_op2 V, injection/I_P $&ck_inj"
  quit
end
