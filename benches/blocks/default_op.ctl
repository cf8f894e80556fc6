* Included at the top of each block bench's .control: ngspice's default operating-point
* method (direct Newton, gmin and source stepping, then a 10 us transient), for which these
* stand-in benches were set up. The whole-circuit benches skip source stepping and take a
* 300 us transient as the last resort (the [spice] init of signoff/micvref.toml).
optran 1 1 1 100n 10u 0
