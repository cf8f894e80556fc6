# micvref review table

The findings of the design review of the architecture (DR1-DR8) and the cases of the second
review of the plan (issue 4), each with the test or run that shows it handled and its status.
"Step" is the plan's order of work (architecture, Order of work): 1 whole circuit, 2 corners,
mismatch and the drawn core, 3 model, trim procedure, datasheet. Figures are from
`signoff run signoff/micvref.toml` on the schematic (README, Results, names the run).

## Design review DR1-DR8

| ID | Finding | What the design does | Test or run | Status |
|---|---|---|---|---|
| DR1 | tap tree off at ss_cold; RC on one input of OP1 | 126 nfet_01v8_lvt switches (W 6, L 0.15); an always-on replica chain of six equal switches from EA to OP1's other input (core) | row `tap_tree_resistance` (bench `blk_core`, largest over the 64 codes at ss_cold, limit 30 kOhm); rows `pm_ptat_loop` (bench `loop`, codes 0, 32 and 63, every corner at -40, 27 and 125 C) | run in step 1; the margin on the extracted core is step 2 |
| DR2 | OP1's first stage collapses at ss_cold with a pfet_01v8 diode load | folded first stage: the pair's drains sit 0.35-0.45 V below VDD | row `op1_pair_headroom` (bench `vref`: the smaller Vds of the pair, every corner, limit 150 mV); `blk_op1` prints Vds - Vdsat of the pair and the DC gain; pfet_01v8_lvt is in `make tables` | done in step 1 |
| DR3 | trim window short on the upper side | graded window: eight sections of 7-9 unit strings, each with its own shunt, and a fixed part (core) | bench `trim` prints `sum_up_mv`, `sum_dn_mv` and `vref32_mv` at every corner besides the locked step and range rows | done in step 1 (on the schematic); under mismatch, step 2 |
| DR4 | NTAT loop two-stage with no compensation | OP2 is compensated by 10.1 pF from NT to its output cascode's source (indirect), not by a capacitor from GN to NT: issue 4 case 2 showed that a GN-to-NT capacitor large enough puts C dVDD/dt into NT on the 1 ms ramp. NT stays a pin of op2 | rows `pm_ntat_loop` (bench `loop`), `wakeup_*`, `ramp_supply_error` | done in step 1 |
| DR5 | NB taken from GP feeds back round OP1's output | OP1's output sink is mirrored from IBN, an NTAT copy (mirror MPN), not from NB; not from the trickle either, which moves with VDD (design notes, 1 ms ramp). OP1's first stage runs from NBT (the trickle) | rows `pm_ptat_loop` at every corner and temperature; bench `vref` prints `ibn_mv`, `nb_mv`, `nbt_mv` (the sink's bias source) | done in step 1 |
| DR6 | the loop bench cannot break GP or GN; OP1 cannot be benched alone | the top has a 0 V series source and a 0 A shunt source at each op-amp output; the core exposes G1A and G1B | bench `loop` drives the probes (Tian's method, `micvref/loopgain.py`, its tests in `tests/test_loopgain.py`); the model's OP1 offset bench | loop bench done in step 1; the offset bench is step 3 (pending `model`) |
| DR7 | 3-sigma residual target below what the budget allows | model target at most 1.0 % with its terms listed | the model bench (`model.residual_3sigma_pct`) | step 3 (pending `model`) |
| DR8 | Vbe curvature budgeted too low | R3/R2 set for a zero TC near 42 C | `blk_core` with ideal op-amps: zero TC at 42.4 C, box 22.7 ppm/C at tt; bench `tc` at every corner (row `tc_trimmed`); the model's curvature term | tc bench done in step 1 (schematic); extracted core step 2; model step 3 |

## Second review of the plan (issue 4)

| Case | Finding (in brief) | What was done | Test or row | Status |
|---|---|---|---|---|
| 1 | the trim procedure gives a code for a reading that no code can correct (a defective part, a reading in mV, an open probe) | `micvref/trim.py` refuses, with no code printed and a non-zero exit, a reading that is missing, not a number, not finite, not positive, or whose best code still predicts more than one local step from 1.000 V | `tests/test_trim.py` (987.1, 0, -0.5, 0.920, 1.080; the command line prints nothing on stdout); fault `trim_accepts_uncorrectable` in `signoff/micvref.toml` removes the refusal in a copy and the test must fail | fixed |
| 2 | the NTAT Miller capacitor from GN to NT turns the 1 ms ramp into a VREF error that the DC PSRR budget omits | OP2's compensation capacitor joins two VSS-referenced nodes (NT and its output cascode's source), so a ramp puts no current into NT (`blk_op2`: 0.03 mV); OP1's capacitor joins two VDD-referenced nodes, and its output-stage current no longer moves with VDD | row `ramp_supply_error` (bench `wakeup`: largest VREF error while VDD still rises after 1.62 V, limit 0.5 mV, every corner); rows `wakeup_ramp_1ms` | fixed |
