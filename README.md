# micvref

micvref is a trimmable 1.000 V current-mode bandgap reference with a 5 uA current output,
a hard macro on SKY130 (sky130A) for the SAR ADC and DAC of a mixed-signal chip running
from 1.62 to 1.98 V over -40 to 125 C. OP1 forces dVbe across a tapped resistor R1 between
a unit pnp and an array of eight to make a PTAT current; OP2 copies Vbe onto R2 to make an
NTAT current; a cascoded PMOS mirror sums both into R3 (VREF) and copies a different mix of
them as IREF. A 6-bit code taps R1 for one trim at 27 C; PD turns every current off. The
circuits are hand-written transistor SPICE on the kit's models, sized from gm/ID tables.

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
 starter: trickle bias, NB (op-amp tails), NBT, VC; pulls GP low until VREF > Vbe
```

## Results

<!-- results: begin (python3 -m micvref.readme) -->
(no run yet)
<!-- results: end -->

Rows named in `signoff/pending` are not met yet or not built yet; the list gives each
one's reason and best figure. Only a run whose last line is `SIGNOFF PASS` is signed off.

The plots come from the same run (`make readme`, which runs `python3 -m micvref.plots`):
trimmed VREF and IREF against temperature at each corner (bench `tc`), the trim ladder at
27 C (bench `trim`) and the three wake-up transients at tt (bench `wakeup`).

![VREF and IREF against temperature](docs/vref_temp.png)
![trim ladder](docs/trim_ladder.png)
![wake-up at tt](docs/wakeup_tt.png)

## Pins

| Pin | Dir | Level | Function |
|---|---|---|---|
| VDD | supply | 1.62-1.98 V | |
| VSS | ground | 0 V | substrate; pnp bases and collectors |
| PD | in | CMOS, static | 1: every current off, VREF pulled to VSS, IREF off |
| TRIM0..TRIM5 | in | CMOS, static | code 0-63 (TRIM0 the LSB); a higher code gives a higher VREF; 32 is the default |
| VREF | out | 1.000 V trimmed | up to 10 pF, no DC load; output resistance is R3 |
| IREF | out | 5 uA sourced | into a node at 0.2 V to VDD - 0.5 V |

## Use

On a fresh machine of the project's kind (ngspice, the kit under `$PDK_ROOT`, and the
sign-off command `signoff` on the PATH), two commands:

    make sim      # one bench (vref) at tt, nominal; prints its figures
    make test     # pytest, then the whole sign-off run, then signoff/pending

Each installs the Python packages of `requirements.txt` on first use.

Other targets:

    make sim BENCH=loop CORNER=ss TEMP=-40   # any bench, corner (tt, ss or ss_cold, ff or ff_hot), temperature
    make tables                              # gm/ID tables of nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt (build/tables)
    make trim VREF=0.9871                    # the production pick from one reading at code 32, 27 C
    make ladder                              # regenerates micvref/ladder.csv from the trim bench at tt
    make readme                              # the table above and the plots in docs/ from the last sign-off run
    make layout | model | datasheet          # not built yet (signoff/pending)

## Sign-off

The project needs the sign-off command `signoff` (`signoff help`). `signoff run
signoff/micvref.toml` runs every row of the specification (locked in
`signoff/micvref.limits.toml`, a copy that nobody here edits) and the project's own rows,
at every corner, and prints a verdict as its last line. Only `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list.

## Files

    blocks/    core op1 op2 mirror starter (the signoff cells), micvref (the top)
    benches/   one ngspice deck a bench; benches/blocks/ the cells' own benches
    micvref/   Python: tables, trim (product code), ladder, the benches' post scripts, readme
    signoff/   micvref.toml (includes the locked limits), pending
    tests/     pytest
    docs/      review table (DR1-DR8, issue cases), design notes, plots
