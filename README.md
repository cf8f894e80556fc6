# micvref

micvref is a trimmable 1.000 V current-mode bandgap reference with a 5 uA current output,
a hard macro on SKY130 (sky130A) for the SAR ADC and DAC of a mixed-signal chip running
from 1.62 to 1.98 V over -40 to 125 C. OP1 forces dVbe across a tapped resistor R1 between
a unit pnp and an array of eight to make a PTAT current; OP2 copies Vbe onto R2 to make an
NTAT current; a cascoded PMOS mirror sums both into R3 (VREF) and copies a different mix of
them as IREF. A 6-bit code taps R1 for one trim at 27 C; PD turns every current off. The
cells are transistor SPICE on the kit's models, sized from gm/ID tables: hand-written,
except the core's netlist, which `blocks/core_gen.py` types out. The core is drawn
(`layout/core.py`, gdstk) and every bench simulates its extraction with the metal's
resistance as well as its capacitance.

```
 VDD --+------+------+------+----------+------+------+------   every source cascoded by VC
      MP1    MP2    MP4    MP6        MP3    MP5    MP7          (cell mirror)
 GP ---+------+------+------+    GN ---+------+------+
       |EA    |EB    |      |          |NT    |      |
       |      R1     +------|----------|------+      |
       |      |-TAP  |VREF  +----------|-------------+--> IREF
       |      |      R3                R2
      Q1    Q2..Q9   |                 |
 VSS --+------+------+-----------------+--------------------
 OP1 senses V(TAP)-V(EA) -> GP      OP2 senses V(NT)-V(EA) -> GN
 starter: trickle, NB, NBT, VC; pulls GP low and lifts EA until VREF > its Vbe;
          while I_P < I_N / 4 also pulls GP and holds OP1's driver on a replica
```

## Results

<!-- results: begin (python3 -m doc.readme) -->
From `signoff run signoff/micvref.toml` (OPEN), run on 2026-12-27 at commit d0c6d4e; the values are the run's spec/values.csv. tt is the typical corner (its worst temperature where the row names several); the worst value is over every corner and temperature the row names (for the sigma row: the statistic over 100 mismatch samples).

| Row | Figure | Limit | tt | Worst (where) | Status |
|---|---|---|---|---|---|
| tc_trimmed | tc.vref_box_ppm | <= 60 ppm/C | 21.95 | 27.54 (ss_cold) | pass |
| vref_sigma_untrimmed | vref.vref_mv | sigma <= 10 mV | 4.497 | 4.497 (tt temp=27, sigma of 100 samples) | pass |
| residual_after_trim | model.residual_3sigma_pct | <= 1.5 % | 0.8774 | 1.049 (ss_cold) | pass |
| trim_step | trim.step_max_mv | <= 2 mV | 1.827 | 1.829 (ff_hot temp=27) | pass |
| trim_monotonic | trim.step_min_mv | >= 0 mV | 1.706 | 1.699 (ss_cold temp=27) | pass |
| trim_range_low | trim.vref_lo_mv | <= 955 mV | 943.8 | 944.4 (ss_cold temp=27) | pass |
| trim_range_high | trim.vref_hi_mv | >= 1045 mV | 1055 | 1054 (ff_hot temp=27) | pass |
| wakeup_pd_release | wakeup.t_pd_us | <= 50 us | 25.43 | 34.93 (ss_cold) | pass |
| wakeup_ramp_1us | wakeup.t_ramp1u_us | <= 50 us | 25.41 | 34.92 (ss_cold) | pass |
| wakeup_ramp_1ms | wakeup.t_ramp1m_us | <= 50 us | 0 | 0 (tt) | pass |
| idd_active | idd.iq_ua | <= 50 uA | 29.47 | 29.47 (tt) | pass |
| ipd | pd.ipd_na | <= 500 nA | - | 12.1 (ff_hot) | pass |
| pm_ptat_loop | loop.pm_op1_deg | >= 45 deg | 53.78 (tt temp=125) | 47.73 (ff_hot temp=125) | pass |
| pm_ntat_loop | loop.pm_op2_deg | >= 45 deg | 58.62 (tt temp=125) | 55.25 (ff_hot temp=125) | pass |
| starter | start.started | >= 1 | 1 (tt temp=-40) | 1 (tt temp=-40) | pass |
| model_agreement | model.agree_mv | <= 3 mV | 0.2784 | 0.368 (ff_hot) | pass |
| psrr_dc | psrr.dc_db | >= 50 dB (stretch) | 109.9 | 64.83 (ff_hot) | met (stretch) |
| iref_drift | tc.iref_drift_ppm | <= 300 ppm/C (stretch) | 86.52 | 125.7 (ss_cold) | met (stretch) |
| vref_typical | vref.vref_mv | >= 990 mV, <= 1010 mV | 1000 | 1000 (tt) | pass |
| iref_typical | vref.iref_ua | >= 4.5 uA, <= 5.5 uA | 5.058 | 5.058 (tt) | pass |
| iref_compliance | iref.iref_change_pct | <= 1 % | 0.08552 | 0.1133 (ff_hot) | pass |
| iref_headroom | iref.headroom_iref_hi_mv | >= 100 mV | 128.2 | 111 (ff_hot) | pass |
| op1_pair_headroom | vref.pair_vds_mv | >= 150 mV | 1259 | 1102 (ss_cold) | pass |
| tap_tree_resistance | blk_core.tree_kohm | <= 30 kOhm | - | 16.74 (ss_cold) | pass |
| tap_step_metal | blk_core.r1_step_metal_pct | <= 4 % | 2.1 | 2.1 (tt) | pass |
| ramp_supply_error | wakeup.ramp1m_err_mv | <= 0.5 mV | 0.2154 | 0.3278 (ff_hot) | pass |
| vref_sigma_corners | vref.vref_mv | sigma <= 10 mV | - | 5.803 (ss_cold, sigma of 30 samples) | pass |
| wound_start | wound.t_wound_us | <= 50 us | 26.54 | 39 (ss_cold) | pass |
| wakeup_supply_dip | dip.t_dip_us | <= 50 us | 13.26 | 25.63 (ss_cold) | pass |
| dip_overshoot | dip.dip_overshoot_mv | <= 50 mV | 17.74 | 380.2 (ss_cold) | fail, pending |
| pd_pulse_overshoot | pdpulse.over_max_mv | <= 50 mV | 29.04 | 43.55 (ss_cold) | pass |
| pd_pulse_settle | pdpulse.t_max_us | <= 50 us | 20.72 | 31.43 (ss_cold) | pass |
| ladder_deviation | trim.ladder_dev_mv | <= 1.8 mV (stretch) | 0.0139 | 0.2353 (ss_cold temp=27) | met (stretch) |
| ladder_trim_cost | trim.ladder_cost_mv | <= 0.9 mV (stretch) | 0 | 0.3838 (ss_cold temp=27) | met (stretch) |
| tc_per_part | model.tc_part_ppm | <= 60 ppm/C | 59.7 | 67.22 (ss_cold) | fail, pending |
| noise_0p1_10hz | noise.noise_pp_uv | <= 100 uVpp (stretch) | 492.8 | 492.8 (tt) | missed (stretch) |

From `signoff run signoff/core.toml` (PASS) in the same run: the core drawn by layout/core.py, alone.

| Check or row | Result |
|---|---|
| DRC (Magic's full rules and the kit's KLayout deck) | pass |
| LVS (Magic extraction, netgen) | pass |
| C extraction | pass |
| planted layout fault caught | pass |
| core.area_um2 | 91572 um2 |
| core.wiring_fF | 9453 fF |
| tc_trimmed_extracted (tc.vref_box_ppm) | tt 21.95, worst 27.54 (ss_cold), limit 60 ppm/C, pass |
<!-- results: end -->

Rows named in `signoff/pending` are not met yet or not built yet; the list gives each
one's reason and best figure. Only a run whose last line is `SIGNOFF PASS` is signed off.

The plots come from the same run (`make readme`, which runs `python3 -m doc.plots`):
trimmed VREF and IREF against temperature at each corner (bench `tc`), the trim ladder at
27 C (bench `trim`) and the three wake-up transients at tt (bench `wakeup`).

![VREF and IREF against temperature](doc/vref_temp.png)
![trim ladder](doc/trim_ladder.png)
![wake-up at tt](doc/wakeup_tt.png)

The drawn core (`make layout-png`, generated by `layout/plot.py` from the GDS of
`layout/core.py`): the leakage replica at the bottom, the resistor array (R2 and R3 in
mirrored segments in the outer rows, R1's sections in order in the two middle rows, each
string a serpentine of adjacent units joined by equal jumpers, every tap sensed at its own
unit's head; dummies at the edges), the tap tree, the 3x3 pnp array with the replica chain
and the trim inverters, the inverters' pfets and OP1's pair as a common-centroid quad.

![the drawn core](doc/core-layout.png)

## Mismatch rows outside CI

The rows of `signoff/mc.toml` cost more than CI's time allows and run by `make mc`, which
then runs the model bench at the three corners and writes the section below
(`python3 -m doc.mc`): the transistor samples of each per-part figure beside the model's
draws.

No `make mc` has run to the end on the RC extraction, so `python3 -m doc.mc`, which refuses
a partial run, has written nothing below. Design notes 74 holds the tc samples that ran (15
at tt, 20 at ss_cold and at ff_hot, on f091c5f). Design notes 77 holds the start stage on
ed13705: 38 of 40 samples started, and two at ss_cold could not be simulated.

<!-- mc: begin (python3 -m doc.mc) -->
<!-- mc: end -->

## Pins

| Pin | Dir | Level | Function |
|---|---|---|---|
| VDD | supply | 1.62-1.98 V | |
| VSS | ground | 0 V | substrate; pnp bases and collectors |
| PD | in | CMOS, static | 1: every current off, VREF pulled to VSS, IREF off |
| TRIM0..TRIM5 | in | CMOS, static | code 0-63 (TRIM0 the LSB); a higher code gives a higher VREF; 32 is the default |
| VREF | out | 1.000 V trimmed | up to 10 pF, no DC load; output resistance is R3 |
| IREF | out | 5 uA sourced | into a node at 0.2 V to VDD - 0.5 V; not above VDD (its PMOS source conducts into an unpowered VDD) |

## Use

On a fresh machine of the project's kind (ngspice, Magic, the kit under `$PDK_ROOT`, and
the sign-off command `signoff` on the PATH), two commands:

    make sim      # one bench (vref) at tt, nominal; prints its figures
    make test     # pytest, the core's GDS, both sign-off runs, then signoff/pending

Each installs the Python packages of `requirements.txt` on first use.

Other targets:

    make sim BENCH=loop CORNER=ss TEMP=-40   # any bench, corner (tt, ss or ss_cold, ff or ff_hot), temperature
    make tables                              # gm/ID tables of nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt (build/tables)
    make trim VREF=0.9871                    # the production pick from one reading at code 32, 27 C, and the
                                             # model's 3-sigma band after trim (from the last make test)
    make ladder                              # regenerates micvref/ladder.csv from the trim bench at tt
    make nodeset                             # regenerates benches/vref_nodeset.spice, the vref bench's Newton start
    make mc                                  # the mismatch rows that CI leaves out for its time, beside the model (below)
    make readme                              # the table above and the plots in doc/ from the last sign-off run
    make layout                              # the core's GDS from layout/core.py, then signoff run signoff/core.toml
    make layout-png                          # doc/core-layout.png from that GDS
    make model                               # the error model at the three corners and its budget tables
    make datasheet                           # doc/datasheet.md and its plots from the last make test

## Sign-off

The project needs the sign-off command `signoff` (`signoff help`). `signoff run
signoff/micvref.toml` runs every row of the specification (locked in
`signoff/micvref.limits.toml`, a copy that nobody here edits) and the project's own rows,
at every corner, and prints a verdict as its last line. `signoff run signoff/core.toml`
judges the drawn core alone: DRC in Magic and in the kit's KLayout deck, LVS, the project's
RC extraction against the schematic, the planted layout fault, and the locked row `tc_trimmed_extracted` (in
`signoff/core.limits.toml`). Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list.

## Files

    blocks/    op1 op2 mirror starter micvref (hand-written), core.spice (generated by core_gen.py)
    layout/    core.py (the core's GDS and its net labels, with the kit's pnp cell read from
               $PDK_ROOT), extract.tcl (Magic's RC extraction of it), pex.py (its pruning: the
               netlist the benches simulate), metal.py (the metal inside R1(k), R2 and R3),
               plot.py (doc/core-layout.png)
    benches/   one ngspice deck a bench, and the scripts that run or read them: tcbench, loopbench
               and loopgain, modelbench (the model's block benches), noise, settle, dip,
               ladder_post, figures (how a script prints its figures), tables (gm/ID);
               benches/blocks/ the cells' own benches
    micvref/   what a user of the macro runs: trim (the production pick), ladder (the committed
               nominal ladder, ladder.csv, and its generator), model (the error model)
    signoff/   micvref.toml and core.toml (each includes its locked limits), mc.toml, pending
    tests/     pytest; faults/ the planted bugs as patches
    doc/       design_review.rst (the review table), design-notes.md, plots, datasheet.md, and
               their generators: readme (the README's results), mc (its mismatch section), plots,
               datasheet
