* micvref bench fixture
* code pins follow VDD, as pins tied on the chip do during a ramp
vcode CODE 0 32
btrim0 TRIM0 0 v = v(VDD)*(floor(v(CODE)+0.5) - 2*floor((v(CODE)+0.5)/2))
btrim1 TRIM1 0 v = v(VDD)*(floor((v(CODE)+0.5)/2) - 2*floor((v(CODE)+0.5)/4))
btrim2 TRIM2 0 v = v(VDD)*(floor((v(CODE)+0.5)/4) - 2*floor((v(CODE)+0.5)/8))
btrim3 TRIM3 0 v = v(VDD)*(floor((v(CODE)+0.5)/8) - 2*floor((v(CODE)+0.5)/16))
btrim4 TRIM4 0 v = v(VDD)*(floor((v(CODE)+0.5)/16) - 2*floor((v(CODE)+0.5)/32))
btrim5 TRIM5 0 v = v(VDD)*(floor((v(CODE)+0.5)/32) - 2*floor((v(CODE)+0.5)/64))
viref IREF 0 0.7
cload VREF 0 10p
xdut VDD 0 PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VREF IREF micvref
