* Included at the top of each block bench's .control: ngspice's default operating-point
* method (direct Newton, gmin and source stepping, then a 10 us transient), for which these
* stand-in benches were set up. The whole-circuit benches take every operating point by a
* transient from power-up instead (optran in the [spice] init of signoff/micvref.toml),
* which stalls or settles leakage-held nodes too loosely in these benches.
optran 1 1 1 100n 10u 0
