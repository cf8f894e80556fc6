# micvref design notes

Each design failure met so far: what failed, its cause, its fix. Figures name the bench and
corner that showed them (`signoff sim signoff/micvref.toml BENCH --corner C --samples 0`,
block benches `blk_*`, or the whole circuit's benches).

## First cut of the whole circuit

### Whole circuit (wiring and integration)

1. **False operating point at 125 C.** `vref` at tt 125 C and at ff_hot found the core off
   (I_P 0.5 nA, VREF 33 mV) while the starter sank 17 uA from GP. Cause: with both OP1
   inputs near 0 V the pair carries no signal; OP1's first stage left X near VSS, so its
   pfet driver held GP at VDD, far stronger than the starter's pull on GP. Fix: the starter
   also sources about 1.3 uA into EA (Q1's emitter, pin INJE) while VREF is below its Vbe;
   that lifts G1A above the tap and OP1 itself drives GP down. `vref` then finds the core on
   at every corner.
2. **Wake-up from PD release 59 us at tt** (`wakeup`, limit 50). Cause: in power-down OP1 is
   unbiased and X sat near VSS; after release X had to slew up about 0.9 V with 0.6 uA into
   OP1's 10 pF Miller capacitor (0.03-0.06 V/us) before the driver let go of GP; the core
   stayed off for 35 us. Fix: a PDB pull-up holds X at VDD in power-down (driver off).
   `wakeup` at tt: 23.9 us.
3. **Wake-up on the 1 ms ramp 105 us at tt.** VREF stayed 2.3-4.8 mV high while VDD rose at
   1800 V/s and came into the band 5 us after the ramp ended. Cause: OP1's output sink was
   biased from the trickle, whose current moves with VDD (about 2.5/V); so X = VDD - Vsg(xm6)
   moved against GP and the ramp put current through OP1's Miller capacitor: 0.2 mV at OP1's
   input, 1.7 mV at VREF (an ac run showed OP1's input error rising with frequency, 1e-3 V/V
   at 1 kHz). Fix: the sink is mirrored from IBN, an NTAT copy in the mirror (MPN), which
   neither follows GP (design review DR5) nor moves with VDD. `wakeup` at tt: 0 us (VREF is
   in its band when VDD crosses 1.62 V).
4. **Spurious injection current after a supply ramp.** `start` at tt read -18 nA in the
   injection ammeters 300 us after the 1 us ramp (0.9 % of the core current, against a 1 %
   bound), with the circuit's nodes the same as after PD release (pA there). Cause:
   trapezoidal integration left charge ringing in the large gate capacitances. Fix: gear
   integration for every simulation (`[spice]` options); the ammeters then read 5 pA.

5. **IREF 5.35 uA at tt** (`vref`, own row 4.5-5.5 uA) and 104 ppm/C drift (`tc`). Cause:
   the core's R2 gives I_N = 2.68 uA, not the plan's 2.4 uA, and MP7 was sized for 2.4.
   Fix: MP7 of 9 units instead of 10 (chosen from the tc bench's I_P(T) and I_N(T) at every
   corner): 5.08 uA, about 80 ppm/C.
6. **"Second DC solutions" that were the fallback's snapshots.** The tc bench's dc sweep of
   temperature at ss_cold jumped between solutions (VREF 0.45 V, 1.56 V at single points),
   and a plain op found VREF 1.56 V with GP at VSS at ss_cold -35 C and VREF 0.64 V at tt
   105 C. A transient from the 1.56 V state reached the on state by 100 us. The first fix
   took every operating point by a 300 us transient from power-up (`optran 0 0 0 50n 300u
   10u`): about 25 s an op, 15 minutes a tc corner, and PD release at ss_cold moved from 32
   to 40.7 us because leakage-held nodes settle differently. The cause, found later (see
   Corners, mismatch and review repairs), was the simulator's, not the circuit's.

### Benches

7. **The trim sweep needs gmin stepping at every code** (`trim`, 2.4 min a corner). Each
   code step switches the tap tree at once, and Newton from the previous code does not
   converge. Tried: a higher iteration limit (slower), a shunt resistance on every node
   (faster, but it changes the circuit: rejected), smooth sub-steps between codes, and
   KLU (slower). Kept as it is; it runs once per corner.
8. **ngspice control language**: an `if` with a parenthesised expression inside two nested
   loops lost its spaces (`err_pctgt1`); the flag is now computed with `let` first. After an
   `op` a vector is a scalar and cannot be indexed, so the core-on check works on whole
   vectors and the transient benches check their last point in the post script or by `meas`.
9. **The gm/ID tables ran without the kit's ngspice start-up** (`set ngbehavior=hsa`,
   BSIM compatibility for nf and W), which signoff's runs use. Fix: `make tables` writes the
   kit's lines into each run folder. The single-finger figures did not move; a dc sweep runs
   several times slower with them.

### core (first cut by a helper designer)

10. **Pair at L = 24 um**: "could not find a valid modelname": the lvt bins stop at 20.2 um.
   Fix: each W 12 / L 24 instance is two W 12 / L 12 devices in series with one gate.
11. **Zero TC at -12 C** (box 38 ppm/C, `blk_core`): the PTAT share came from a hand
   estimate of 0.424 V. Fix: measured in the bench, 0.435 V (R2 81.5 units, R1(32) 8.27 units).
12. **Tree junction leakage at 125 C**: 252 junctions leak about 17 nA out of R1's taps,
   +5.7 mV at 125 C, box about 40 ppm/C. Fix: a leakage replica on VREF (20 off
   nfet_01v8_lvt, W 60). To be retuned in the whole circuit and after extraction.
13. **Bench ideal loops** solved into the all-off state or a negative current; fixed current
    sources solved by Newton passes in the control block instead.
14. **Kit `mult` does not scale junction leakage**: separate instances (as matching needs).
15. **A vector named like a node** (`tcor`) made `v(tcor)` read the vector: renamed.

### op1 and op2 (first cut by a helper designer)

16. **OP1's fold current 0.04 uA instead of 0.15 and a starved latch**: ratios of devices in
    different model bins (W 1 against W 4). Fix: equal unit instances, ratios by count.
17. **OP1's tail out of saturation at ff_hot** (-9 mV): a 1:1 copy of NB has NB's current
    density. Fix: a low-density tail diode (0.125 uA/square): +68 mV.
18. **Miller capacitor to a VSS-referenced node**: 1.4 mV at OP1's input on the 1980 V/s
    ramp (GP follows VDD, the nfet driver's gate does not). A cancelling capacitor into a
    zero-biased mirror failed twice. Fix: a pfet second stage, so X = VDD - Vsg.
19. **Cascode-node compensation in OP1**: complex poles, 5-20 deg. Fix: plain Miller to X
    with a nulling resistor.
20. **OP1's margin 29-45 deg at 20 pF with NBT at -50 %**: first stage from NB, output stage
    from NBT moved independently. Fix: the first stage from NBT, Cc 10.1 pF, Rz 155 kOhm.
21. **PTAT loop stalled at 0.4 uA for 100 us after a 1 us power-up**: VBP (12 pF fed by
    0.25 uA) was pushed above VDD. Fix: two-high source stacks and a 0.5 uA reference.
22. **ac runs landed in another operating point than the op** (block bench): nodesets and a
    check of the loop gain at low frequency.
23. **OP2 without compensation**: 5-36 deg; a GN-to-NT Miller capacitor large enough would
    need 5 pF or more (2.2 mV at VREF on the 1 ms ramp). Fix: 10.1 pF from NT to
    the output cascode's source NMA (both VSS-referenced): ramp error 0.03 mV (`blk_op2`).
24. **OP2's wake-up 36 us at ss_cold** (block bench): GN slews down from VDD at
    0.05-0.08 V/us. Partial fix: a slew helper (32 us in the block bench); still open.

### mirror and starter (first cut by a helper designer)

25. **Bang-bang starter drove a relaxation oscillation**: VREF lags the core current by
    R3 x 10 pF, so release came late with the core at 3-7x its current. Fix: proportional
    injection (current comparator into a diode and a x44 mirror).
26. **Detector as a five-transistor op-amp** only fell to its tail voltage, leaving the
    injection device on at ff_hot. Fix: a current comparator whose output goes to VSS.
27. **Injection mirror with unequal lengths** gave 1/30 of the current near threshold. Fix:
    L 1 for both.
28. **A single W 4 device for a x4 copy** gave x1.8 at ff_hot (another width bin). Fix: four
    W 1 units.
29. **Injection strength**: W 16 took 58 us at ss 125 C, W 32 relaxed at ff -40 C. Fix: W 22.
30. **VC from an lvt stack** gave a PTAT drain voltage, 0.15 V at ss_cold where 0.245 V is
    needed. Fix: a regular-threshold diode.
31. **VC's sink from an NB copy** (25 nA in the all-off state) took 20 us to bring VC down.
    Fix: the sink from NBT.
32. **VC diode W 10**: the IREF cascode at VDD - 0.5 V was -34 mV at ff_hot. Fix: W 30 and
    wider GN cascodes (8 mV left there: still open, see pending).
33. **MPB from an L 5 quarter unit** carried 1.75x: threshold depends on L. Fix: L 10 unit.
34. **IREF leaked 1.09 nA in power-down at ff_hot** (drain junctions through the cascodes).
    Fix: pull-downs on MP6's and MP7's drains: 0.08 nA.
35. **Kit limits**: pfet_01v8 W 0.42 at L 20 gives NaN in the ss models; no model above
    L 20.2 um.

## Corners, mismatch and review repairs

36. **The "second DC solutions" were not equilibria.** A `dc` sweep of VDD at ss -35 C
    (whole circuit, code 32) is continuous, with no second branch. The states found before
    were where ngspice's default 10 us transient fallback stopped, mid start-up. What
    fails is convergence: at ss_cold (kit compatibility mode hsa), Newton from scratch,
    dynamic and true gmin stepping and source stepping all fail, also with nodesets on GP,
    GN, VREF, EA and NT (start deck at ss_cold, one mismatch sample, run by hand). Newton
    converges from the whole node set of a converged point, which is what the tc sweep
    uses now. Two fallbacks were tried as the global method and dropped:
    `optran 1 1 0 50n 300u 10u` left every op after the first at zero sources (a VREF of
    2e-25 V), and `optran 1 1 0 50n 300u 0` (a 0 s supply step) ended once with the core
    off (`start` at ss_cold, 20 samples: samples 3, 8 and 12; the unsampled run was still
    in its transient op after 26 minutes). So every whole-circuit op is still a 300 us
    transient from power-up with a 10 us supply ramp (`optran 0 0 0 50n 300u 10u`). The
    tc sweep keeps its own Newton-first method with a transient fallback, and redoes a
    point by a 400 us transient if it is not on (`points_by_transient`: 0 at tt and
    in all 10 tt samples; `signoff sim signoff/micvref.toml tc --corner tt`).
37. **A slow start from the state a 0 s supply step can leave.** The op that ended off
    (ss_cold, sample 3) had GP at VDD, OP1's X near VSS (its output driver full on), GN at
    0.30 V (OP2 railed) and MP1's cascode source kicked to -0.8 V. From that state (`tran
    uic`) VREF reached its band after 132 us; a 1 ns supply step of the same sample wakes in
    26-33 us, so the state needs the 0 s step. With the top's nets of that state as `.ic`
    (bench `wound`, nominal ss_cold): 130 us. Cause: the starter pulls 8 uA out of GP, but
    GP can only fall as fast as OP1's X rises through the 10 pF Miller capacitor, about
    14 mV/us with OP1's first-stage current at ss_cold. Tried: (a) the starter sources a
    copy of its EA injection into X, turning OP1's driver off while it pulls GP: one copy
    62.3 us, four copies 47.4 us at ss_cold (39.5 tt, 39.7 ff_hot); (b) four copies
    together with the GN pull and faster VBP of 42: PD release at ss_cold 83 us (four copies with the
    GN pull alone 88 us, with the faster VBP alone 83 us): the push winds X up to VDD, and
    after release VREF stays at 1.56 V with I_P at 10x for 50 us while OP1 brings X back
    through Cc. Dropped: a push that winds X the other way is the dip's fault made on
    purpose. (c) Without the push, with 42: 126 us at ss_cold. There the starter injects in
    bursts: with GN low the NTAT half alone lifts VREF (0.74-0.86 V) above the starter's
    pnp Vbe (0.75 V at ss_cold), so the detector lets go with the PTAT copy still off, and
    catches again as OP2 lowers the NTAT current. The starter's release criterion (VREF
    above its Vbe) does not prove the PTAT copy on; a detector on the PTAT current (a copy
    from GP against a threshold) would. (d) Such a check, tried: a node K pulled low by an
    NBT copy (0.06 uA) unless a GP copy (0.4 uA) holds it up, and a trickle stack into the
    detector's node O while K is low. The injection then held at 12 uA, but I_P stayed off
    for 90 us: with X at VSS, OP1's driver sources more than the starter's pull, and the
    GN pull drove VREF to 1.54 V meanwhile; 137.6 us at ss_cold, 72.7 tt, 49.7 ff_hot
    (`wound`, scratch). Dropped. The fix needs both: a release on the PTAT current and a
    limit on OP1's driver (or X kept from winding to VSS). Met later by the driver hold (56).
38. **IREF cascodes with 11 mV beyond Vdsat** at ff_hot with IREF at VDD - 0.5 V (bench
    `iref`). Cause: IREF's sources sat on the shared cascode gate VC, 0.35-0.39 V below
    VDD; in 0.5 V a source with Vdsat 0.20 V and its cascode had 0.22 V to share. Fix: MC6
    and MC7 on their own gates VCP, VCN from replicas over R4 (sources at V0 = 0.27-0.31 V
    below VDD, V0 = VREF R4 / (10 R3)) and 4x wider: at least 110 mV at every corner
    (`iref` at tt 128.7, ss_cold 118.8, ff_hot 110.2 mV) for 0.97 uA (`idd` at tt 27.74 uA).
    IREF's output resistance at tt fell from 522 to 257 MOhm (`blk_mirror`).
39. **The iref bench printed no compliance figure**: the second op starts a new plot, and
    the current of the first was gone. Fix: it is kept in a variable between the two.
40. **The wakeup bench took 8 minutes at ff_hot**, 7 of them in the first 3 us of the 1 ms
    ramp (VDD 0-6 mV): 0.1 ns steps and 26 Newton iterations a point. Cause: the fixture
    held IREF at 0.7 V while VDD was 0, forward-biasing MC6's and MC7's drains into their
    well (0.37 mA at 125 C). Fix: on the ramp runs IREF's termination rises with VDD up to
    0.7 V. ff_hot: 2 min 4 s, figures within 0.16 us (`signoff sim signoff/micvref.toml
    wakeup --corner ff_hot`). The IREF pin conducts into VDD whenever it is held above an
    unpowered VDD, as any PMOS source output does: a datasheet condition.

### Supply dip and wake-up margin

Scratch runs below are the benches' decks cut to one transient or one code, run with
ngspice on the sign-off run folder's models and start-up file; the bench figures name
their `signoff sim` command.

41. **VREF overshoots to 1.45 V after a supply dip at ss_cold** (`signoff sim
    signoff/micvref.toml dip --corner ss_cold`: VDD 1.62 -> 1.3 V for 200 us, back in 1 us;
    recovery 26.7 us, limit 50; `dip_overshoot_mv` 456). Cause: at 1.3 V the mirror's
    cascodes lose their headroom (VC 0.38 V) and the core leaves regulation: OP1 sees the
    tap below EA and pulls GP to VSS, while its own VBP reference starves (Iu about 1/9,
    VBP's sink in triode). VREF drifts to 1.13-1.15 V during the dip. On the return GP
    follows VDD only in part (0.01 -> 0.29 V against 0.37 V settled), the mirror runs at
    3x for 3 us while OP1's first stage, its VBP still 0.1 V high, moves X at 7.5 mV/us.
    Not the windup of X that was suspected: a pfet driver 2x or 4x wider changed nothing
    (X was not at its floor). Tried, with ideal elements: a clamp holding GP's Vsg within
    21 mV of its settled value: 133 mV of overshoot but 34.6 us (X then winds up the other
    way); an upper clamp on X at VDD - 1.12 V: 0.9 mV and 9.5 us, but at that level it
    already draws nA from X in operation (VREF -5.5 mV), and a real one needs a replica of
    the driver's Vsg at each corner and a PD switch. Not done: below 1.62 V the part is
    out of its range and the recovery meets its row; the overshoot is a datasheet figure.
    After 42: `dip` 26.1 us and 457 mV at ss_cold, 13.6 us and 19 mV at tt, 11.5 us and
    37 mV at ff_hot.
42. **Wake-up from PD release 36.1 us and from the 1 us ramp 40.8 us at ss_cold** (`wakeup
    --corner ss_cold`; target 30). Both end on a -1 to -3.6 mV tail of the PTAT loop
    (OP1 input -0.2 to -1.7 mV, decaying with 3-4 us: the loop's crossover is 55-59 kHz at
    ss_cold against 223 kHz at ff -40 C, both set by the trickle-biased first stage). The
    tail is what is left of three start-up faults, not a linear ring (82 deg there):
    (a) the starter releases when VREF reaches its pnp's Vbe (0.75 V at ss_cold), but with
    GN still at VDD VREF holds only the PTAT half, so I_P overshot to 3.2 uA (2.2x) and OP1,
    fighting the pull, wound X down to 0.38 V (0.47 V settled): the PTAT current then fell
    to 1.19 uA for 5 us after release; (b) OP2 slewed GN down from VDD only after that; (c)
    OP1's VBP (about 9 pF, 0.5 uA) reached its level 13-20 us after the event, so OP1 was
    unbiased for most of the start. A faster OP1 (output stage 2x, Cc 7.4 pF: PD 33.7 us) cost
    phase margin at ff -40 C (65 -> 50 deg; with Cc 5.2 pF 42 deg), and an X pull-up or
    clamp during the injection made the release overshoot worse (530 mV). Fix: the starter
    also pulls GN with an eighth of its GP pull (a quarter or a half pulled NT to 1.45 V), and VBP
    gets 1.0 uA into 8 diode units (same Iu, twice the slew). Scratch runs, PD release /
    1 us ramp: ss_cold 36.1 / 40.8 -> 30.3 / 34.9 us, tt 23.9 / 28.0 -> 21.4 / 24.8 us,
    ff_hot 19.9 / 19.6 -> 18.7 / 17.8 us; ss 125 C PD 39.4 -> 36.9 us, ff -40 C 18.6 -> 18.0 us;
    both loops' margins unchanged (same Iu, the pull is off once released). The bench:
    `wakeup --corner ss_cold` 30.3 / 34.9 us, 1 ms ramp 0 us; `wakeup --corner tt,ff_hot`
    21.4 / 24.8 us and 18.6 / 17.8 us, ramp error 0.29 and 0.41 mV. In the CI run of
    eb031da (operating points by the transient with the ramp, 36): ss_cold 34.2 / 34.3 us,
    tt 24.3 / 24.2 us, ff_hot 18.5 / 16.5 us: short of the 30 us target at ss_cold. What is left at
    ss_cold is the NTAT loop's approach (NT rises through OP2's 10.1 pF and R2, 3 us) and
    the PTAT tail above.
43. **The loop bench did not finish at ss_cold -40 C** (`loop --corner ss_cold`) with the
    operating-point method without a supply ramp tried in 36: ngspice was still in its
    transient operating point at code 0 after 30 minutes. With the method of 36 (a
    transient with a 10 us ramp) it runs at every corner and temperature.

### Crossings

Run once, outside CI, on the design of commit 7d8fa78 (the trim bench of 7d8fa78 by hand,
below), from a scratch configuration: the project's configuration with two more corners,
ff at 1.62 V and 125 C with res and cap high (`ff_lv_hot`), and ss at 1.98 V and -40 C with
res and cap low (`ss_hv_cold`); ss at 125 C is `ss_cold --at temp=125` and ff at -40 C is
`ff_hot --at temp=-40`. Each: `signoff sim build/cross.toml BENCH --corner C --samples 0`.
The scratch configuration's own operating-point line was Newton, gmin stepping and a
transient without the supply ramp for vref, trim and the block benches (the block benches
and the trim bench set their own), the project's for the rest; every figure passed its
core-on check.

| Bench: figure | ss, 1.62 V, 125 C | ff, 1.98 V, -40 C | ff, 1.62 V, 125 C, RC high | ss, 1.98 V, -40 C, RC low |
|---|---|---|---|---|
| blk_core: tree kOhm / step max mV | 2.28 / 1.821 | 0.91 / 1.822 | 1.69 / 1.822 | 1.26 / 1.823 |
| blk_op1: PM deg / wake-up us | 88.3 / 20.8 | 79.1 / 7.6 | 90.0 / 21.7 | 77.6 / 9.0 |
| blk_op2: PM deg / wake-up us | 71.7 / 18.1 | 66.8 / 21.1 | 71.2 / 18.7 | 66.3 / 24.6 |
| blk_starter: started / t us | 1 / 17.6 | 1 / 10.6 | 1 / 16.9 | 1 / 12.0 |
| blk_mirror: MP4/MP1, MP5/MP3 | 0.9976, 0.9994 | 1.0000, 1.0000 | 0.9998, 0.9999 | 0.9999, 0.9999 |
| vref: VREF mV / IREF uA (code 32) | 995.9 / 4.53 | 995.6 / 5.82 | 996.4 / 4.43 | 996.5 / 5.90 |
| trim at 27 C: step max / min mV, range mV | (ss_cold's) | (ff_hot's) | 1.841 / 1.670, 943.8-1054.2 | 1.819 / 1.686, 943.9-1054.2 |
| start: started (-40, 27, 125 C) | 1 | 1 | 1, 1, 1 | 1, 1, 1 |
| wakeup: PD / 1 us / 1 ms us, ramp error mV | 37.9 / 34.6 / 0, 0 | 18.3 / 18.2 / 0, 0.37 | 35.1 / 29.7 / 0, 0 | 18.9 / 18.9 / 0, 0.31 |
| loop: PM OP1 / OP2 deg (worst of -40, 27, 125 C) | 66.9 / 61.1 | 66.2 / 59.4 | 67.6 / 60.2 | 58.1 / 57.2 |

- Every row that applies is met at every crossing. IREF's absolute value follows the
  resistor corner (4.43 to 5.90 uA against 5.07 at tt): the datasheet must state it.
- The trim rows are judged at 27 C; run at the crossings' own temperature the steps follow
  the PTAT current: 2.40 mV at ss 125 C, 1.31-1.41 mV and a top of 1037.7 mV at ff -40 C.
- 44. **The trim bench at ff, 1.62 V, 27 C, res and cap high gave no figure**: at code 12
  gmin and source stepping failed, and the bench's transient fallback with a 10 us supply
  ramp returned every node at 0 V (VREF -3.6e-23 V; the core-on check stopped the run).
  Fix: the fallback without the ramp (`optran 1 1 1 50n 300u 0` in the bench). The same
  deck with that line, by hand on the run folder: step max 1.841, min 1.670 mV, range
  943.8-1054.2 mV, VREF at code 32 999.9 mV, one transient fallback.
- 45. **The whole CI run of 7d8fa78 failed on one sample**: `vref` at tt, 27 C, sample 49
  of 100 read OP2's input at 5.08 mV, over the core-on check's 5 mV, with the core on
  (I_P 2.05 uA, VREF 1.0045 V, OP1's input 0.39 mV). Cause: the check's bound was below
  OP2's offset under mismatch (the samples changed when cells gained devices). Fix: the
  bound on OP2's input is 20 mV, one bound for the decks and the scripts
  (`micvref.figures.core_off`); an open loop leaves 0.1 V or more.

## The drawn core

`layout/core.py` draws every device of `blocks/core.spice` with gdstk: rows by the
netlist's groups (leakage replica; the resistor array, R1, R2 and R3 interleaved over three
rows of 91 units with two dummies at each row end and a row of dummies above and below;
the tap tree, level 0 in code order; the 3x3 pnp array with Q1 in the centre, the replica
chain and the inverters; OP1's pair as A1 B1 over B2 A2 with a dummy at each row end).
Each pin rises on met1 into the channel above its row, each net is one met2 strap on its
own track there, and a net that spans channels, or is a port, is a met3 column at its own
x. Figures from `signoff run signoff/core.toml` on the design below (SIGNOFF PASS, 7
minutes on 8 cores beside other simulations): 249 x 327 um, 81 223 um2; DRC zero in Magic and KLayout; LVS match;
5.26 pF of wiring.

46. **The resistor unit extracted 0.16 um short.** The first unit, drawn with the body
    marker 18.34 um long for l = 18.5 (the tool notes' `l = l + 0.16`), extracted as
    l = 18.34 (`signoff extract signoff/core.toml core`). Cause: this extraction takes the
    marked body's length as it is. Fix: body drawn 18.5 um; every unit extracts
    w = 2, l = 18.5.
47. **First DRC: 24 li and 18 met1 enclosure errors, one met2 spacing** (`signoff run
    signoff/core.toml --only drc`). Causes: the end cuts of the w 0.42 and w 1 devices sat
    0.055-0.075 um from the strip ends (li needs 0.08, met1 0.06 on one side); the pnp
    block's EA pad reached 0.1 um from the first track above it. Fix: cuts inset 0.1 um
    from the strip ends; the block's outline includes the pad. DRC then zero.
48. **The extracted core gave 53.5 ppm/C at tt** (`signoff sim signoff/core.toml tc
    --corner tt`), 47.5 at ff_hot, against 21.9 on the schematic: VREF fell to 991.2 mV at
    125 C. Cause: the leakage replica's devices had drain and source on VREF, and the
    extraction gave each its drain area and one of them the net's whole area as source:
    1044 um2 of junction on VREF for 696 drawn, so the replica drew 1.5 times the tree's
    leakage. Fix: the replica's sources on R3's first node, 15 mV below VREF (the channel
    sees Vgs -1 V: nothing flows); the extraction then gives 17.4 um2 a terminal, as
    drawn. Extracted TC 21.8 ppm/C at tt; the block bench at tt and ff_hot (schematic)
    22.7 and 23.4 ppm/C with VREF at 125 C 997.0 and 996.4 mV.
49. **OP1's inputs are wired alike**: from the extraction, G1A 41.9 fF and G1B 40.9 fF,
    the tree's output TAPO 13.4 fF and the replica chain's EAR 11.2 fF of wiring.
50. **Every bench on the extracted core ran about 4 times slower**: `vref` at tt 116 s
    against 28 s on the schematic, `wakeup` at ss_cold 19 minutes, `loop` at ss_cold over
    25 minutes a temperature (stopped). Cause: Magic's extraction couples each of the
    core's 328 nets to some 36 others (5604 coupling capacitors, 3.07 pF in all, most under
    1 fF), which fills the matrix. KLU did not help (`vref` at tt over 5 minutes, stopped).
    Fix: the benches simulate `layout/pex.py`'s netlist: Magic's, with the couplings of
    1 fF and more kept (640, 2.16 pF of the 3.07) and each smaller one moved to VSS at both
    of its nets, so every net keeps its total capacitance; signoff's `extracted` key points
    at it, and signoff checks that it matches the schematic. `vref` at tt 33 s.
51. **The core's block bench gave no value at ss_cold in CI** (fresh-clone `.ci/run` of
    0e68262): its probes of Q1's gm, cpi and cmu name the
    device as in the schematic, and the extraction renumbers devices. Fix: those two
    figures (r_ea_kohm, c_q1_ff) are gone from the deck; the tree, chain and node figures
    it keeps read nodes, which keep their names. `blk_core` at ss_cold then: tree 16.2 kOhm
    (limit 30), VREF at code 32 1001.0 mV, steps 1.687-1.826 mV.
52. **The same CI run took 48 minutes**, its micvref spec 2728 s: every bench now carries
    the extracted core, and the loop bench repeats a 300 us transient operating point before
    each of its 12 ac sweeps (15 a run, 8-9 minutes a run). A 1 us step in that transient
    (50 ns in the project's init) gave the same operating point at tt in a third of the
    time, but at ss_cold -40 C the loop bench and the vref bench stopped with "timestep too
    small". Not taken; the CI aim of 30 minutes is not met: the fresh-clone run of bf1245a
    (model, noise and three faults added) took 2878 s, 212 simulation runs, the longest
    10.9 minutes (`loop` at ss_cold, -40 C).

## The error and noise model

`micvref/model.py` (the equations, one function a term, the trim and the residual) takes its
parameters from `micvref/modelbench.py` (block benches at the corner); the command bench
`model` runs both and compares with the whole circuit at its picked code. Figures from
`signoff sim build/helperB.toml model --corner C --samples 0` (the project's configuration
with the model bench; run on the design of d864fa8):

| Corner | agree_mv | residual 3-sigma % | OP1 | OP2 | resistors | mirror | pnp | nominal |
|---|---|---|---|---|---|---|---|---|
| tt | 0.156 | 0.812 | 0.742 | 0.529 | 0.476 | 0.614 | 0.444 | 0.361 |
| ss_cold | 0.116 | 0.931 | 0.881 | 0.639 | 0.592 | 0.728 | 0.565 | 0.393 |
| ff_hot | 0.161 | 0.790 | 0.728 | 0.517 | 0.472 | 0.580 | 0.452 | 0.446 |

Each term's column is the residual with that term alone drawn (it includes the nominal
curvature and the half step, so the columns do not add). Sigmas at 27 C from 20 seeded
mismatch runs of the block benches (tt): OP1 0.481 mV, OP2 1.688 mV, resistor unit
0.361 %, pnp unit Vbe 70 uV, MP1/MP2 0.274 %, MP4/MP1 0.312 %.

53. **One operating point a temperature hung the block benches** (more than 10 minutes at
    tt, NaN at most temperatures and "timestep too small"): signoff's transient fallback
    ran 300 us for each point. Fix: the held sources are tables on the temperature; one op
    at 27 C from the whole circuit's nodesets, then dc temperature sweeps down and up from
    it, with the deck's own `optran 1 1 1 1n 2n 0`. A corner takes about 4 minutes.
54. **The model has no leakage term**: the tree's junction leakage at 125 C and the replica
    on VREF cancel in the transistors (agreement 0.16 mV at ff_hot), so the model leaves
    both out. The planted fault `leak_replica_doubled` (the replica at 40 devices) puts
    the transistors 5.8 mV below the model at tt and fails `model_agreement`.
55. **VREF's 0.1-10 Hz noise is 496 uVpp at tt** (75.2 uV rms, `signoff sim build/helperC.toml
    noise --corner tt`), against the architecture's design target of 100 uVpp: 99.9 % of
    the band is the pnp model's flicker noise (Q1 60 %, each array unit 3.3 %); the poly
    resistors make the expected thermal noise (R3 186 nV rms over the band) and 0.007 %
    of it. The figure is reported (stretch row `noise_0p1_10hz`); lowering it needs larger
    or more pnp units, not built.

## The wound start

Scratch runs below are `signoff sim signoff/micvref.toml BENCH --corner C --samples 0` on
copies of the project with the variant in `blocks/starter.spice`, the core extracted.

56. **From the wound state OP1 moved GP at its slew rate** (`wound`: 103.1 us at ss_cold,
    60.5 tt, 65.3 ff_hot, limit 50; four attempts in 37). With the bench's nodes printed:
    X fell to 0.01 V within 0.2 us, rose at 25 mV/us to its level (0.47 V) by 20 us, and
    GP then fell from VDD at 21 mV/us, the first stage's current over Cc, while the starter
    stayed off (VREF 0.74-0.85 V on the NTAT half against its pnp's 0.75 V): I_P appeared at
    75 us. A pull on GP alone changed nothing (103.1 us): OP1 as a Miller integrator holds
    GP's slew and its driver supplies whatever the pull takes. Tried, each with a node K
    high while the PTAT current is missing: (a) K from IB against a trickle, a pull on GP
    and a current pushed into X: 37.4 us, but a supply dip (IB collapses with the cascodes'
    headroom) then wound X to 1.29 V: `dip` 107.3 us at ss_cold; (b) K from an uncascoded
    GP copy against a trickle: dip 26.3 us, but the push still wound X up after PD release
    (`wakeup` PD 37.5 us at ss_cold); (c) the push replaced by a switch tying X to a
    replica of OP1's driver (a pfet diode at one NBT unit), so the driver copies about
    1 uA while the pull works and X is let go near its own level: 38.9-41.9 us over the
    pull's and replica's sizes, wake-up unchanged; (d) K from IB with the trickle again
    (38.2 us, dip 29.4 us and 525 mV), and a separate, lower threshold for the hold than
    for the pull (45.1-49.8 us: X was let go low and crawled back). A trickle threshold
    would also move with the trickle's spread (ss -44 %, ff +60 %, more at 1.98 V) against
    a PTAT current that is smallest cold. Kept: K from one GN-line unit against four GP-line units (no
    cascodes), high while I_P is below about a quarter of I_N: the wound state is exactly
    NTAT on with PTAT off, and in a dip both gates sit low and K stays low. Pull nfet W 1
    L 8 on K (16-17 uA at each corner), replica pfet W 10 L 2 (a quarter of the driver) at
    one NBT unit. `wound` 39.2 us at ss_cold, 30.1 tt, 31.3 ff_hot; `wakeup` PD / 1 us ramp
    30.1 / 30.2 us at ss_cold (30.05 / 30.08 before), 22.5 / 22.3 tt, 17.8 / 17.3 ff_hot;
    `dip` 26.3 us and 448 mV at ss_cold, 13.5 tt, 12.0 ff_hot; `vref` within 0.02 mV of
    before; supply current 0.48 uA more at tt (the two units); `pd` 11.7 nA at ff_hot;
    `start` started at every corner and temperature (run before the new devices' drain
    areas were written in); `loop` PTAT / NTAT margins 55.2 / 54.5 deg at ff_hot 125 C and
    67.6 / 59.3 at tt 27 C (55.3 / 54.5 and 67.7 / 59.1 before); `model` at tt agreement
    0.17 mV, residual 0.81 %; block benches of the starter, the mirror and OP1 run at tt.
    What is left at ss_cold after the hold lets go is the PTAT loop's own approach
    (OP1's input -20 mV, X moving at 10 mV/us) and VREF's R3 x 10 pF.
57. **An internal node of the mirror kicked to -5 V.** In the wound runs MP1's cascode
    source (xmir.s1) fell to -5 V as GP came down from VDD, and I_P stayed at zero for
    2-4 us with GP already at its level. The ten off units of MP1 take their channel
    charge through the drain's share of the model's charge partition, and the node holds
    only junction capacitance. The quasi-static model gives this; left as it is (the
    wake-up figures carry it).

## CI time

Figures from `signoff sim` runs on copies of the project (c1c20f5 and f3d4e42), CPU seconds
a run at tt / ss_cold / ff_hot; the machine was shared, so pairs run together compare.

58. **Every operating point cost a 300 us transient, and the loop bench took fifteen a
    run** (CI of 9eebaab: about 250 CPU-minutes of benches, 40 minutes on 8 cores, over
    the 120-minute limit on 2). Changed: the configuration's transient operating point
    runs 100 us (wake-up from a 10 us ramp ends by 35 us at ss_cold; 75 us saved only 1-2 s
    and a 100 ns step nothing): `vref` 31 / 33 / 40 -> 16 / 18 / 18 s, every one of 60
    mismatch samples at ss_cold and ff_hot and 100 at tt on, VREF within 0.001 mV, sigma
    4.362316 -> 4.362279 mV at tt. The loop bench is a command bench
    (`micvref/loopbench.py`): one transient op a code writes its nodes, then Newton from
    them as nodesets, checked on (core_on.ctl) and against the transient's VREF (within
    10 uV), then the four ac runs: 390-410 -> 60-77 s a point. The start and wakeup
    benches take their all-off states (PD high, every source at 0 V) by Newton; wakeup
    keeps a 300 us op for its PD run (below): start 199 / 213 / 234 -> 67 / 86 / 72 s,
    wakeup 233 / 239 / 283 -> 118 / 129 / 133 s, figures within 0.004 us and 0.0006 mV.
    Found on the way:
    (a) The loop margins of the old bench followed the transient op's time step: an ac
    linearised at the end of a transient depends on where the transient stopped (tt
    27 C, code 0: 67.48 / 67.73 / 70.69 / 71.88 deg for 100 / 50 / 20 / 10 ns; Newton
    from scratch and from the nodesets both 66.70). The Newton figures are kept: PTAT
    loop 53.3 deg at ff_hot 125 C (55.3 before), 57.1 at ff_hot -40 C (64.7 before);
    NTAT within 0.1 deg. `psrr` and `noise` still linearise at the transient's end:
    psrr_1khz_db moved -0.95 dB with the op's length alone; not changed.
    (b) `wakeup`'s t_pd_us depends on how long the PD-high op ran: nodes held by leakage
    still move (100 us: -1.39 us at ff_hot; a settled state by Newton -2.9 / +1.4 /
    +3.6 us), so that run keeps 300 us. Which power-down state the figure should start
    from is open.
    (c) `model`: at ss_cold with the 100 us reading one Newton point of the block sweep
    (-35 C) failed and printed its temperature with some values only; `rows` took it as
    garbled. It now marks such a point failed (NaN), to be redone as before.
    (d) `blk_core` at -40 C needs gmin stepping in 309 of its 316 analyses; a current
    predictor a code saved 7 % but moved its sweep figures (box 22.340 -> 22.363 ppm/C);
    not kept.
59. **One mismatch sample's operating point stopped with "timestep too small"** (fresh-clone
    `.ci/run` of ca79639: `vref` at ss_cold, sample 28 of 30, "trouble with node
    xdut.xop1.vbp"; the row vref_sigma_corners gave no value and CI failed). The same deck
    fails with the transient op at 100, 150 and 300 us, with steps of 20-100 ns and with
    ramps of 5-20 us, so neither the shorter op (58) nor its step is the cause; the same
    sample before the driver hold (56) passed in the CI run of 9eebaab. A plain transient
    of the same sample with VDD ramped by a source of its own, from 0 V, starts and ends at
    998.24 mV at 60 us: the failure is in ngspice's transient op, which ramps every source
    at once (the code source, and with it the trim pins, among them). With Newton tried
    first (`optran 1 0 0 50n 100u 10u`) it fails from scratch as in 36 and the transient op
    then starts from its last iterate and finishes: 998.236 mV. Tried as the
    configuration's method (CI of a62971e, stopped): every deck with more than one op
    (start, iref, loop's op deck) then had its later ops at zero sources (VREF 1e-24 V),
    as 36 found with stepping on. Kept: only the vref bench, whose deck has one op, tries
    Newton first; every other bench keeps the transient op alone.

## The core's metal (design review B1)

Both configurations now extract the core with the metal's resistance (`parasitics = "rc"`);
every bench simulates `layout/pex.py`'s pruning of Magic's RC netlist,
build/extracted/core_rc.spice (`make gds`). `layout/metal.py` solves the resistive network
alone (poly units at 3.21 kOhm, MOS and pnps open, 1 A into EB with the eight array emitters
at 0 V): R1(k) at each tap's sense pin, R2 (NT to VSS), R3 (VREF to VSS); `tests/test_pex.py`
holds the pruned netlist to Magic's on every tap, step, R2 and R3, and the block bench
`blk_core` prints the figures of the netlist it ran (its post script).

60. **Magic's RC extraction loses two pnp collectors.** `signoff extract` (rc) refused the
    netlist: "Magic changed the circuit: pnp_05v5_w3p40l3p40: 3 in the layout, 2 in the
    schematic". In Magic's res.ext the collectors of the bottom-left and bottom-middle cells
    of the 3x3 array got a terminal node (label0x.t574) with no rnode and no resistor, the
    other seven the substrate's node. The interleaved array of 0bf82e3 did it in 1 of 5
    runs of the same GDS (the same file passed twice right after); the serpentine array
    below in every one of about 20 runs, with each of: the collector rings tied to the row's
    tie on met1 and the base rings to them (li links removed), the rings joined in one p+
    diffusion, 64/59 (Magic's pwell) drawn round each base, the tie strip under the block
    removed, the block 1 um to the right, the pnp row moved to the bottom of the core, E8
    narrow. Magic's pnp device takes "pwell,space/w" beside the base as its collector;
    which tile it lands on seems to follow Magic's own ordering, not the layout's: a flat
    copy of the GDS with p+ tap filling the gaps between the cells, with the row's tie
    removed, or with 64/59 round each cell up to its nwell, gave the same two nodes in
    Magic's own run of the same script (scratch, outside signoff). Fixed the other way:
    the project extracts the core itself (`layout/extract.tcl`: Magic's RC extraction of
    the flattened GDS, its ports in the schematic's order and a label on each net's strap,
    written by `layout/core.py`, so the nets carry the schematic's names), and
    `layout/pex.py` lands a pnp collector that has no resistor on VSS's port: the collector
    is the substrate, which Magic's resistance network does not hold. signoff checks the
    result against the schematic (`signoff run signoff/core.toml --only lvs,pex`: pass; the
    same netlist with one collector left on its own node: "not an extraction of this
    cell"). The serpentine array is then the only one drawn, and Magic's RC netlist of it
    holds 68,005 resistors and 12,190 capacitors (1,356 and 1,605 after pruning).
61. **Pruning.** Magic's netlist of the interleaved core: 141,395 resistors, 15,895
    capacitors, 4,092 nodes; 140,094 of the resistors a dense mesh on VSS (signoff has
    already eliminated the sub-nodes with no capacitance). `layout/pex.py` keeps the device
    pins and ports, takes every net's Schur complement onto them (exact), drops the weakest
    fill by leverage while every pin-to-pin resistance of the net stays within 0.1 %
    (checked exactly, net by net; 0.082 % worst), and lets hubs stay as nodes where that is
    smaller. Pins that carry no DC current (MOS gates and bulks, the poly units' bulks, both
    ends of a dummy unit) land on their nearest kept pin. Result: 1,251 resistors, 1,128
    capacitors; `signoff run signoff/core.toml --only lvs,pex` passes (6178 fF of wiring,
    as the C netlist's, couplings under 1 fF counted at both nets). The first version kept
    the couplings on the sub-nodes they came on (1,648 resistors, 2,056 capacitors): the
    trim bench at tt took 26.4 minutes (C netlist: 2.8); `rusage` on four codes: factor time
    34.1 s against 2.85 s, 7,165 against 4,984 iterations. Each pair of nets' kept
    couplings as one capacitor between the nets' main nodes (the port, else the node with
    the most capacitance), the capacitors to VSS at its port, and the current-free pins
    landed: factor 9.4 s, 25.5 s for the four codes against 12.4 s (with each net's own-named
    piece kept, below: 1,263 resistors, 1,131 capacitors). KLU was slower (74.6 s,
    37,037 iterations). Bench times at tt (wall clock, 8 cores shared with other sessions'
    runs): vref 31.6 s RC against 22.1 s C, trim 417.5 s against 169.9 s (7.0 against 2.8
    minutes; the trim run is one ngspice run), tc 194.5 s (on the serpentine array's RC
    netlist, 21.9 ppm/C; 441.1 s and 21.6 ppm/C on the interleaved array's, the machine
    busier) against 144.1 s (21.8 ppm/C): the longest single run stays under
    the 8 minutes CI aims at, with little margin for the trim bench on 2 cores.
62. **Before** (the interleaved array, `signoff sim signoff/micvref.toml trim --corner tt
    --samples 0 -j 1 --out build/trim_before`): steps 1.593-2.427 mV; the largest 49-50
    2.427, 48-49 2.374, 23-24 2.291, 22-23 2.066, 56-57 2.043 mV, the smallest 62-63
    1.593 mV (the C netlist: 1.687-1.819 mV). trim_step fails (2.427 > 2); range 940.9 /
    1055.1 mV met; ladder_deviation 2.55 mV and ladder_trim_cost 2.97 mV against the
    committed ladder. The same with the final pruning: 1.597-2.427 mV (the DC figures do
    not depend on where the capacitors land). Metal (`layout/metal.py`): up to 19.3 % of a
    unit inside R1(k) (at EB), one tap step up to +39.2 % (code 49), R2 87.6 % and R3
    73.7 % of a unit (1.07 % and 1.12 %), R3/R2 +0.041 %.
63. **The serpentine array** (`layout/core.py`): each string in segments of
    adjacent units joined head to head by met1 jumpers over the heads' contact grids; R1's
    sections in order in the two middle rows (fixed part's branches and sections 0-3, then
    sections 4-7 and the fixed part's string right to left, so 3 and 4 meet across one
    channel), each section's string followed by its shunt branches, the string's start at
    the level where the last section ended; R2 and R3 in mirrored segments in the two outer
    rows (R3 6 x 11, R2 7-14 units), so all three are centred on the array; each tap sensed
    at its own unit's head on its own wire (tap~s); the nets of a string's current on 1.2 um
    straps, 0.7 um risers with via1 grids, 1.4 um columns with via2 grids. DRC (Magic and
    KLayout) and LVS clean on the first run; 91,572 um2 (81,223 before). Metal (scratch
    path of 60): R1(k) 3.0-4.6 % of a unit, the largest step change 2.10 % (code 56, a
    section boundary), R2 25.2 % and R3 21.4 % of a unit (0.31 % and 0.32 % a unit: the
    jumpers are alike), R3/R2 +0.014 %. Trim bench on it (scratch configuration: the
    project's with this layout and netlist; `--corner tt,ss_cold,ff_hot -j 3`, 372 s):
    steps 1.706-1.824 mV at tt (largest 7-8 1.824, 55-56 1.824, 31-32 1.820, 40-41 1.814),
    1.700-1.820 at ss_cold (7-8 1.820, 55-56 1.816), 1.708-1.827 at ff_hot (55-56 1.827,
    7-8 1.826): every step under the 1.9 mV design target, within 0.01 mV of the C
    netlist's; range 943.2-944.5 / 1054.4-1055.1 mV; ladder_deviation 0.14-0.52 mV and
    ladder_trim_cost 0.21-0.88 mV against the committed ladder (bounds 1.8 and 0.9). `vref`
    at tt: 1000.17 mV, IREF 5.058 uA. The committed ladder was then regenerated on this
    array (`make ladder`: steps 1.704-1.827 mV at tt).
    Each net's piece that bears the net's own name is kept by the pruning (the benches
    probe xcore.e8 and the taps; `blk_core` stopped with "ideal loops not settled" when
    those had gone).
64. **The metal row.** `blk_core` prints r1_metal_pct, r2_metal_pct, r3_metal_pct,
    r1_step_metal_pct and ratio_metal_pct (layout/metal.py on the run folder's
    cells.spice). Row `tap_step_metal`: r1_step_metal_pct at most 4 %, since a tap step's
    relative change by the metal moves that VREF step by the same fraction and 4 % takes the
    largest nominal step (1.826 mV) to the 1.9 mV design target. The interleaved array
    fails it (39.2 %), the serpentine array meets it (2.10 %).
65. **Planted fault** `tests/faults/section_out_of_order.patch`: section 3
    drawn first, left of section 0, so taps 41 and 32 join by long straps carrying I_P:
    r1_step_metal_pct 8.34 % at code 32 (clean: 2.10 % at code 56). Caught by hand on a
    patched copy in /tmp (its netlist by the scratch path of 60, then again by `make gds` of
    60 on a patched clone: 8.3373 %, the same): `blk_core` at tt, row
    tap_step_metal "missed: 8.33734 % (at most 4)", its largest step 1.850 mV; the clean
    array "met: 2.10003 %", steps 1.708-1.827 mV, box 22.4 ppm/C. With the extraction of 60
    it is the configuration's fault `section_out_of_order` (build `make gds`).

## The per-part TC: the model against transistor samples

Transistor samples are `signoff sim signoff/mc.toml tc --corner C --samples N -j 3 --out
build/mc/tc_C` (rows tc_trimmed_mismatch and residual_mismatch, and their `_corners` twins;
30 samples at tt, 20 at ss_cold and ff_hot, seeds 1-N, the extracted core); the model's
figures are `signoff sim signoff/micvref.toml model --corner C --samples 0` and
`python3 -m micvref.model --params .../model_params.json` on its parameters.

66. **The model's tail was thinner than the transistors'** (design review, "Review of the
    signed-off design", B2), reproduced on dc87e28 (the circuits and capacitance-only
    extraction of 0bf82e3) before any change to the model: at tt the 30 samples' box TC runs 19.2-62.7 ppm/C, median 27.4, 90th percentile
    47.3; the four largest are samples 11 (62.7), 26 (55.3), 7 (48.0) and 29 (47.2), as the
    review found, and sample 11 misses 60 ppm/C (reading 984.14 mV, code 41, VREF 991.92 to
    1002.27 mV: a 10.35 mV box). ss_cold, 20 samples: 24.2-58.1 (sample 11 the largest, code
    41); ff_hot, 20 samples: 20.5-69.1 (sample 11 again, reading 983.33 mV, code 42). Every
    figure is the review's to its last digit. Residual after trim (the largest |VREF -
    1.000 V| over -40..125 C, now printed by the tc bench as residual_pct): 0.29-0.81 % at tt,
    0.31-0.80 % at ss_cold, 0.29-0.77 % at ff_hot. No sweep point needed a transient (0 in
    every sample). Cost: 25, 17 and 18 minutes on 3 cores, 143 CPU-seconds a run on the
    shared machine. Cause and fix: 68.
67. **The model bench did not run.** Since the scripts moved to benches/, the configuration's
    command for the bench `model` still named the model module, which only prints a saved
    parameter file's table and needs `--params`: `signoff sim ... model` would have stopped
    on its usage line. Fix: the command is `python3 -m benches.modelbench`.
68. **The pnp term was one Vbe shift measured at 27 C and scaled by T/T0**, so the trim
    removed all of it. The kit's mismatch moves each pnp's IS and XTI together (xti = 5 (1 +
    mm_is), tref 30 C) and its BF, ISE and VAF together: the IS part is -VT mm_is (1 + 5
    ln(T/Tref)), which bends, and with the emitter current forced a BF error moves the
    collector current by about 1/(1 + BF) of it, most where BF is lowest (cold). Fix: the
    model bench runs, for each of its 20 seeds, a deck of 12 copies of Q1 at I(MP1) and 12
    arrays of eight separate units at I(MP2), the core's own currents at each of the tc
    bench's 35 temperatures (0.2 s a deck), and takes each part's Vbe error against the
    nominal deck; the model's d1(T) and d8(T) are the principal components of those 240
    curves each, scaled to 1 sigma and weighted by normal draws. Two components leave 0.03 %
    of the squared error at every corner (bench figure unexplained_max): one mechanism that
    grows to hot (IS/XTI) and one largest cold (BF). The unit's sigma at -40 / 27 / 125 C:
    80.8 / 64.7 / 130.9 uV at ss_cold, 91.7 / 75.5 / 135.7 at ff_hot; dVbe's (Q1 against the
    array): 84.8 / 67.5 / 137.3 and 95.6 / 78.5 / 142.4 uV (the review's deck: 93 / 72 / 146
    at 2 uA each, 30 seeds); after its PTAT part is taken off, 59.7 and 113.4 uV remain at
    -40 and 125 C at ss_cold, 61.1 and 114.3 at ff_hot (review 66 and 124). The model's draws
    give dVbe 85.7 / 68.4 / 139.2 uV at ss_cold. With the term following temperature the pnp
    share of the per-part box TC is 45.0 ppm/C at ss_cold and 39.8 at ff_hot (the nominal
    bow included), and the residual's pnp share 0.77 % and 0.63 %.
69. **The tc bench counted a transient fallback as none** (review B5). Its sweep takes each
    point by Newton, then gmin stepping, then ngspice's 2 ns transient op; only points redone
    by the bench's own 400 us transient were counted. The runner could not tell which point
    the fallback gave: it read ngspice's stdout and stderr from two pipes, and on a pipe
    ngspice's stdout is buffered, so its notes ("Transient op started") all landed after the
    result lines (a diode deck of three ops, run by hand). Fix: the runner has ngspice write
    its own log (`-o`), where each note stands before its point; the bench counts a point
    whose note precedes its line, or that it redid (points_by_transient). On today's design
    no tc sweep fell back at any corner or sample (ss_cold nominal: six points by gmin
    stepping), so the review's ss_cold, 10 C point is not seen again; the count is tested on
    a canned log and on a real diode deck.
70. **Two rules for a part-printed result line.** The model bench's sweep took a failed
    point that printed its temperature and some values as a point to redo; the tc bench's
    sweep, reading the same deck's 'tcp' lines, stopped with "an unreadable result line".
    Fix: one function (tcbench.tagged) reads both benches' lines: a point with values
    missing or NaN is all NaN (redone) where its op may fail and an error elsewhere; a value
    that is not a number, extra values or a missing line are errors everywhere.

## The starter's release on current and the supply dip (design review B3)

Bench figures are `signoff sim signoff/micvref.toml BENCH --corner tt,ss_cold,ff_hot --samples
0` on the extracted core; scratch runs are a run folder's deck with more nodes written.

71. **A short PD pulse sent VREF about 50 % high** (review B3): PD high for 0.1 us at
    ss_cold, code 32, VREF peaked at 1.527 V (0.5 us: 1.467 V). The starter let go of GP
    when VREF passed its pnp's Vbe, but VREF lags I_P by R3 x 10 pF, so the pull let go
    with I_P at 5-6 times its final value, while OP1's bias and NT, EA were still near
    their running values after the short pulse. Fix: the pulls let go on copies of the
    core's current, which lag by nothing but their own small capacitance: VR, a GP-line
    and a GN-line unit into 10 R3 (1.05 VREF), against the starter pnp's ES for the GP
    pull; VN, a GN-line unit into 12 R2 (1.2 NT), against ES for a GN pull of its own
    (3.7 uA at tt), so neither half's pull waits on the other's; and PD pull-ups W 9 L
    0.5 put GP and GN at VDD within 0.1 us, so a pulse of any length turns the mirror fully
    off and the start is the one from PD. `pdpulse` (PD high 0.1, 0.5, 2 and 50 us;
    overshoot above final, worst pulse / time to 0.1 % of final): ss_cold 43.2 mV (the 50
    us pulse; 0.1 us: 35.4 mV) / 31.4 us, tt 29.0 mV / 20.7 us, ff_hot 26.6 mV / 18.6 us.
    Supply current at tt 29.47 uA (the three copies, 0.8 uA); `pd` 2.96 / 3.39 / 12.1 nA;
    `wound` 39.0 / 26.5 / 27.7 us at ss_cold / tt / ff_hot.
72. **The supply dip still overshot by 380 mV at ss_cold** (`dip`: VDD 1.62 -> 1.3 V for
    200 us, back in 1 us; row dip_overshoot at most 50 mV above final; 448.5 mV before 71;
    tt 17.7 mV, ff_hot 34.2 mV). Cause (scratch run with GP, X, NBT, VBP, VR written): at
    1.3 V the mirror's cascodes lose their headroom and the core leaves regulation with
    its currents 13 % high, so VREF already sits at 1.13-1.17 V when VDD returns (note 41);
    on the return GP follows VDD to 20-80 mV short of its running Vsg while OP1, whose
    trickle-fed VBP collapsed with VDD, takes 3-5 us to recover, and I_P runs at 2.6 times
    final. No release threshold of the starter sees this: the starter is not pulling.
    Tried: (a) 71 alone: 380.2 mV; (b) a replica of OP1's VBP bias (two of its diode units
    at one NBT unit, a copy against NBT / 4) to pull GP, GN and X to VDD when OP1's bias
    starves: it never tripped (380.4 mV), since at 1.3 V the trickle falls with VDD and
    the replica's demand with it (VBP 0.118 V, its sink still saturated); (c) scratch, ideal
    capacitors: 10 pF from VBP to VSS, peak 1.183 V; 10 pF from GP to VDD, 1.121 V: neither
    reaches 50 mV, since VREF is already high before VDD returns; (d) a supply monitor,
    VDD x 13/25 (a divider of 25 res_high_po units W 0.35 u L 453 u, 12 MOhm, switched off
    in PD) against ES on a copy of the detectors' comparator: below ES x 1.92 (1.44 V at
    ss_cold, about 1.2 V at tt) GP, GN and X go to VDD and both detectors are held off, as
    in PD, and the core restarts through the starter when VDD returns. It met the row:
    `dip` 46.1 / 17.8 / 34.2 mV and 29.4 / 13.3 / 12.7 us at ss_cold / tt / ff_hot;
    `pdpulse` 43.8 / 28.3 / 26.3 mV; `wakeup` PD 35.0 / 25.5 / 22.9 us; `start` started at
    every corner and temperature; supply current +0.25 uA. But the tc bench's sweep at tt
    then fell back to transient operating points from -40 C on (the divider's nodes NaN
    in Newton's last iterate; at -30 C the transient op also failed, "timestep too
    small"), where the same sweep without the monitor took every point by Newton, and the
    model bench passed its 30-minute limit at all three corners. Not kept: a monitor whose
    operating points do not converge cannot be signed off, and the tc and model rows run on
    those sweeps. The row stays open with 380.2 mV at ss_cold; the monitor with a divider
    the sweeps can solve (fewer, shorter units, or a diode-referenced level) is the next
    attempt. Run with 71 alone: `wound` 39.0 / 26.5 / 27.7 us, `pd` 2.96 / 3.39 / 12.1 nA,
    `dip` and `pdpulse` (50 ns steps) as above; `wakeup` and `start` ran only with the
    monitor (PD / 1 us ramp 35.0 / 34.7 us at ss_cold against 30.1 / 30.2 before 71; limit
    50): the CI run of this change gives them without it. The pdpulse bench's four runs of
    310 us at 50 ns steps took over 30 minutes a corner with twelve runs sharing the
    machine; at 100 ns steps its overshoots are 0.2-0.4 mV larger and its times within
    0.01 us (runs with the monitor, three corners).
73. **Two benches and a new user's first commands** (review B4, B6). The wound bench asked
    for its state by `.ic` with `uic`, but the run took the transient operating point
    (GP 0.375 V, X 0.463 V at ss_cold instead of 1.617 V and 0.01 V), so it did not start
    wound. Fix: switches hold GP at VDD and OP1's X at VSS through the operating point and
    let go at 30 us, and the row times from the release (`wound`: GP held at 1.620 V, X at
    0.35 mV at ss_cold; 39.0 / 26.5 / 27.7 us with the starter of 71). On a fresh clone
    `make sim` stopped for want of the core's extraction, and `make trim VREF=0.9871`
    printed its code, then exited 2 for want of the model's parameters. Fix: `sim` builds
    the extraction; `trim` prints the code and says where the band comes from (a fresh
    clone with an empty HOME: "code 39 ... model band: not available: there is no
    build/signoff/micvref/spec/model/tt/model_params.json; ...", exit 0); `.ci/run` runs
    `make sim` before `make test`.
74. **The per-part TC, model against transistor samples after 68.** `make mc`'s tc runs
    (`signoff sim signoff/mc.toml tc --corner C --samples N`, f091c5f: the circuits and the
    RC extraction of this change but the starter before 71, which carries no current into
    the core in operation) on a machine shared with the starter's benches: at ss_cold and
    ff_hot all 20 samples; at tt 15 of 30 (samples 1-13, 29, 30), the other 15 stopped at
    the runner's 30-minute limit with twelve runs sharing eight threads (at 4-10 minutes a
    sample alone). The model is the bench `model` at the three corners on 8323e53. Each
    line from doc/mc.py's `beside` (tt samples read from each sample's command.log, since
    the run's values.csv holds no sample once some have failed): transistor / model,
    median, 90th percentile, largest against the model's 99.73rd percentile, the model's
    99th, samples above it (expected):

    | Corner | Figure | Samples | Median | 90th | Largest / 99.73rd | 99th | Above |
    |---|---|---|---|---|---|---|---|
    | tt | box TC, ppm/C | 15 | 31.7 / 28.3 | 38.1 / 40.0 | 45.2 / 59.7 | 53.2 | 0 (0.2) |
    | tt | residual, % | 15 | 0.485 / 0.452 | 0.634 / 0.618 | 0.742 / 0.877 | 0.792 | 0 (0.2) |
    | ss_cold | box TC, ppm/C | 20 | 32.5 / 30.9 | 42.9 / 44.9 | 50.8 / 67.2 | 60.4 | 0 (0.2) |
    | ss_cold | residual, % | 20 | 0.580 / 0.498 | 0.727 / 0.722 | 0.769 / 1.049 | 0.953 | 0 (0.2) |
    | ff_hot | box TC, ppm/C | 20 | 29.7 / 28.8 | 35.4 / 40.8 | 38.2 / 60.6 | 54.6 | 0 (0.2) |
    | ff_hot | residual, % | 20 | 0.455 / 0.454 | 0.581 / 0.609 | 0.603 / 0.834 | 0.770 | 0 (0.2) |

    Before 68 four of 30 samples at tt lay above the model's 99th percentile; now none at
    any corner, and the medians agree within 3.4 ppm/C. These are not the parts of 66: the
    mismatch draws follow the netlist's devices in order, and the extracted netlist changed
    with the serpentine array (sample 11 reads 31.9 ppm/C at tt here, 62.7 in 66). The
    model's per-part figure (row tc_per_part) is 59.7 / 67.2 / 60.6 ppm/C at tt / ss_cold /
    ff_hot: missed at two corners, left to the curvature correction. `make mc`'s start
    samples were run on bbc1216 and stopped for the CI run: 19 of 20 at ss_cold started
    (the 20th and the ff_hot samples not run).
75. **CI ran out of time: nodesets, and Newton for the vref samples.** The CI run of
    61913aa failed after 6539 s: the model bench passed the runner's 30-minute limit with
    both configurations sharing the machine, so `model_agreement` had no value and the
    planted fault `leak_replica_doubled` could not be judged. Alone, the model bench took
    15.0 minutes at tt, of which 4.9 in its block benches' deck. Cause: the benches that
    start Newton from a checked operating point gave ngspice a nodeset for every node that
    `wrdata` wrote: 4,928 lines in the whole circuit's decks, 3,172 of them wrdata's scale
    column `vdd` over and over, and about 900 pieces of extracted nets (NET__t3, NET__n14);
    1,727 in the block benches' deck. Each nodeset costs ngspice time at every Newton
    iteration (the block deck's matrix load took 0.5 s an iteration, 3 ms without
    nodesets). Fix: nodesets only for the nets of the top and of each cell, once each (278).
    Same commands, alone on the machine: `signoff sim signoff/micvref.toml model --corner
    tt` 15.0 to 7.6 minutes with every figure unchanged (e1 at 27 C moved by 0.02 uV); tc
    at tt 2.1 minutes, box 21.949 ppm/C, VREF at -40, 27 and 125 C unchanged to 1 uV; loop at
    tt, 27 C 2.4 minutes with its figures unchanged. The vref bench's 100 mismatch samples
    each ran a 100 us transient op (Newton from nothing does not converge, plain-operating-
    point): 48 s a sample alone. It now starts Newton from the nominal nets at tt
    (benches/vref_nodeset.spice, written by `make nodeset`), with the transient op still
    behind it: 8.6 s nominal; samples 1-6 at tt ran without the fallback and read what the
    transient op gave within 2 uV. The trim bench is not helped: every code step still takes
    gmin stepping (no better with nodesets, itl2 200 or rshunt).
76. **The CI run of 77db931: green, 5210 s.** A fresh clone's `.ci/run` (CI=true, empty
    HOME) ended SIGNOFF OPEN for micvref (spec 29 of 31, only the two pending rows; faults 4
    of 4) and SIGNOFF PASS for the core; `make sim` 1000.1 mV, 271 tests. It shared the
    machine with one other ngspice run throughout and, from its fault stage on, with `make
    mc` at six runs. Spec stage 3350 s, faults 1765 s. The longest runs (first to last file
    of each run folder): wakeup at ff_hot 1702 s (its 1.41 ms ramp transient alone 19
    minutes), blk_core 1341 s at ss_cold and 1068 s at tt (64 ops of the tap sweep, each by
    gmin stepping like the trim bench's), model 995-1039 s, trim 821-943 s, wakeup 681-712 s
    at tt and ss_cold; the fault section_out_of_order reran blk_core (917 s) and
    leak_replica_doubled the model at three corners (up to 1051 s). The issue's aim, under
    30 minutes with no run over 8, is not met. The noise bench stopped with "R3 is not one
    chain of units from VREF to VSS (at node vref)": on the RC extraction R3's units meet
    the pieces of their nets (VREF__t12, r3_n1__t3), which the chain walk did not join. Fix:
    a piece counts as its net; `signoff sim signoff/micvref.toml noise --corner tt` then
    gives 492.8 uVpp (stretch row, 100; 495.9 on the capacitance-only extraction, note 55).
    The CI run of ed13705, with that fix: green, 5146 s (spec 3758 s, faults 1276 s), the
    noise row measured (492.8 uVpp); for its first 45 minutes it shared the machine with
    `make mc`'s start stage at six runs. Longest runs: model 1525-1600 s, trim 1159-1400 s,
    blk_core 1060-1281 s, wakeup 759-1005 s, pdpulse 517-536 s.
77. **Two start samples at ss_cold could not be simulated.** `make mc` on ed13705 (its
    start stage, `signoff sim signoff/mc.toml start --corner ss_cold,ff_hot --samples 20`,
    sharing the machine with a CI run): ff_hot 20 of 20 started; at ss_cold samples 11 and
    19 stopped before any start-up with "Transient op failed, timestep too small": the
    bench's operating values (an op at code 0, then at code 32) come from the
    configuration's transient op from all-zero, the failure the vref bench met in 59. So
    start_mismatch had no value (2 of 40 runs). Tried: Newton first with the transient op
    from its last iterate behind it (`optran 1 0 0 50n 100u 10u` before the operating
    values), as the vref bench does for its single op. The two samples' decks run by hand
    with it: both ops converged by the fallback and both samples started from PD release
    and from the ramp at codes 0 and 32 (VREF at the end 991.6 and 994.7 mV at code 32).
    But the nominal run at ss_cold, -40 C (`signoff sim signoff/micvref.toml start
    --corner ss_cold --at temp=-40`) then failed its core-on check at the second op (VREF
    1e-27 V): with Newton on, an op after the first lands at zero sources, as in 36. Not
    kept; open. Next: one op per deck, or the code 32 value from a dc step off code 0's
    point. The rest of that `make mc` (the tc samples and the model) was stopped to leave
    the machine to the CI run; `make mc` is to be run again alone.
    The tc stage alone was begun again on 1acaab5 (`signoff sim signoff/mc.toml tc`, the
    three corners at once, eight runs sharing the machine, about 8 minutes a sample) and
    stopped at the session's end with tt samples 1-8, ss_cold 1-3 and ff_hot 1-4 done, each
    with points_by_transient 0. Box TC, ppm/C: tt 31.0, 30.3, 45.2, 33.2, 25.9, 29.9, 31.7,
    22.7; ss_cold 30.0, 41.4, 50.9; ff_hot 34.9, 28.2, 38.2, 28.2. None is above the model's
    99th percentile of 74 (53.2, 60.4, 54.6). This is not a make mc run.

## The curvature branch (schematic only)


78. **Q3 and RC = R2/4 alone gave 222 ppm/C at tt.** Q3 (one more kit pnp) at I3 = 0.4
    (I_P + I_N) from four GP and four GN units (MP8, MP9), RC = 20.5 units from NT to E3,
    R1, R2, R3 and the ladder unchanged: `signoff sim signoff/micvref.toml tc --corner tt
    --schematic` reads 1005.3 mV at code 32, trims to code 29 and gives a box of 222.4 ppm/C
    (VREF 982.9 mV at -40 C to 1019.6 mV at 125 C, nearly straight), against 21.8 ppm/C
    without the branch; RC = 27 units 182.0, RC = 16.5 units 263.6. Cause: (R3/RC) VT
    ln(T/T0) cancels the linear part of Vbe1's bow with its curvature, so the magnitude at
    which VREF has no slope falls from about (R3/R2)(EG + (XTI - 1) VT0) to (R3/R2) EG, near
    0.9 V; a trim to 1.000 V on R1 then adds PTAT slope. Besides, RC's current flows in Q3,
    so Vbe1 - Vbe3 is VT ln(T/T0) scaled by about RC / (RC + re3) (re3 = VT/I3, about 13
    kOhm), and the kit pnp bends more than XTI - 1 = 4 gives (a fit of Q1's and Q3's Vbe on
    emitter current: XTI 5.6, EG 1.11): RC near R2/4 took out about half the bow. Fix: raise
    R3/R2 and lower R3/R1 together, RC near R2/8. With R3 = 56, R2 = 60 + (3u || u) = 60.75
    and RC = 7.5 units (R1 and the ladder unchanged, code 31): 9.3 ppm/C at tt (peak at
    30 C), 15.0 at ss_cold, 10.0 at ff_hot on the schematic, against 21.8, 27.4 and 22.7
    without the branch. Its costs: I_N 3.5 uA, IREF 5.85 uA into 0.7 V (MP6 and MP7 to
    reweight for 5 uA), supply 35.5 uA at tt. I3 at about half I1 (two units a line, R2 65.5,
    RC 15.5 units) gave 20.7 ppm/C at tt. These ran in a separate clone
    (23 runs, one ngspice at a time, nominal devices); the branch is not on main, since the
    core is not redrawn for it, and nothing of it ran on the extraction, in the trim, model,
    loop or mismatch benches.
79. **R3 must stay a plain string of units.** The leakage replica's source is r3_n1, the
    first node below VREF only while R3 is n units in series. With R3 = 54 + (u || u) the
    generator put r3_n1 at the shunt, 9 mV above VSS: the replica's 1200 um of lvt channel
    ran with 0.9 V across it and drew about 0.3 uA from VREF at 125 C (VREF 57 mV low there).
