* block benches' operating point: ngspice's default (Newton, gmin and source stepping, then a 10 us transient)
* not the top's optran from power-up, which stalls or settles leakage-held nodes too loosely here
optran 1 1 1 100n 10u 0
