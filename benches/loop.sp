* micvref loop bench: the loop gain of each loop, broken at the top's probes in the
* closed circuit at its operating point (Tian's method), at codes 0, 32 and 63.
* Per code: op (core on), then four ac runs, each written to a file in the run folder:
*   op1v: vlp1 ac 1 -> v(GPO), v(GP)      op1i: ilp1 ac 1 -> i(vlp1)
*   op2v: vlp2 ac 1 -> v(GNO), v(GN)      op2i: ilp2 ac 1 -> i(vlp2)
* The post script (micvref.loopgain) forms T = (Tv Ti - 1)/(Tv + Ti + 2) and prints the
* worst phase margins pm_op1_deg and pm_op2_deg over the codes.
.include ../blocks/micvref.spice
vdd VDD 0 {vdd}
vpd PD 0 0
.include fixture.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
foreach code 0 32 63
  alter vcode dc = $code
  op
    .include core_on.ctl
  alter @v.xdut.vlp1[acmag] = 1
  ac dec 40 1 1e9
  wrdata op1v_$code v(xdut.gpo) v(xdut.gp)
  alter @v.xdut.vlp1[acmag] = 0
  alter @i.xdut.ilp1[acmag] = 1
  ac dec 40 1 1e9
  wrdata op1i_$code i(v.xdut.vlp1)
  alter @i.xdut.ilp1[acmag] = 0
  alter @v.xdut.vlp2[acmag] = 1
  ac dec 40 1 1e9
  wrdata op2v_$code v(xdut.gno) v(xdut.gn)
  alter @v.xdut.vlp2[acmag] = 0
  alter @i.xdut.ilp2[acmag] = 1
  ac dec 40 1 1e9
  wrdata op2i_$code i(v.xdut.vlp2)
  alter @i.xdut.ilp2[acmag] = 0
end
.endc
.end
