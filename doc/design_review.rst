micvref review table
====================

Every finding of the design reviews, with its severity, what the design does about it, and
the test or run that covers it. Rows and benches are those of ``signoff/micvref.toml``;
figures name their run. Severity: *high* would have broken a row of the specification or
made the part fail in use; *medium* would have cost margin or hidden a fault; *low* is
wording or structure.

Design review of the architecture
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 30 30 7

   * - ID
     - Finding
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR1
     - The tap tree is off at ss_cold, and an RC on one input of OP1 only adds a pole and a
       right-half-plane zero to the PTAT loop.
     - high
     - 126 nfet_01v8_lvt switches (W 6, L 0.15); an always-on replica chain of six equal
       switches from EA to OP1's other input.
     - Row ``tap_tree_resistance`` (``blk_core``, largest over the 64 codes at ss_cold, at
       most 30 kOhm); rows ``pm_ptat_loop`` (``loop``, codes 0, 32, 63, every corner at
       -40, 27 and 125 C).
     - met on the schematic; the extracted core is still to be drawn
   * - DR2
     - OP1's first stage collapses at ss_cold with a pfet_01v8 diode load.
     - high
     - Folded first stage: the pair's drains sit 0.35-0.45 V below VDD.
     - Row ``op1_pair_headroom`` (``vref``, every corner, at least 150 mV); ``blk_op1``
       prints the pair's Vds - Vdsat and the DC gain.
     - met
   * - DR3
     - The trim window is short on the upper side.
     - high
     - A graded window: eight sections of 7-9 unit strings, each with its own shunt, and a
       fixed part.
     - ``trim`` prints ``sum_up_mv``, ``sum_dn_mv``, ``vref32_mv`` besides the locked step
       and range rows; row ``tc_trimmed_mismatch`` trims ten mismatch samples (codes 24 to
       36 used).
     - met
   * - DR4
     - The NTAT loop is a two-stage loop with no compensation.
     - high
     - 10.1 pF from NT to OP2's output cascode source (two VSS-referenced nodes), not from
       GN to NT, which would put C dVDD/dt into R2 on the 1 ms ramp.
     - Rows ``pm_ntat_loop``, ``wakeup_*``, ``ramp_supply_error``.
     - met
   * - DR5
     - NB taken from GP feeds back round OP1's output.
     - high
     - OP1's output sink is mirrored from IBN, an NTAT copy, and its first stage runs from
       NBT (the trickle).
     - Rows ``pm_ptat_loop`` at every corner and temperature; ``vref`` prints ``ibn_mv``,
       ``nb_mv``, ``nbt_mv``.
     - met
   * - DR6
     - The loop bench cannot break GP or GN in place; OP1 cannot be benched alone.
     - medium
     - A 0 V series source and a 0 A shunt source at each op-amp output in the top; the core
       exposes G1A and G1B.
     - ``loop`` (Tian's method, ``benches/loopgain.py``, ``tests/test_loopgain.py``); the
       model's OP1 offset bench.
     - done: the model bench drives G1A/G1B (``benches/modelbench.py``)
   * - DR7
     - The 3-sigma residual target was below what the budget allows.
     - medium
     - Model target at most 1.0 % with its terms listed.
     - The model bench (``model.residual_3sigma_pct``): 0.81 % tt, 0.93 % ss_cold, 0.79 %
       ff_hot with each term's share (design notes, The error and noise model).
     - met
   * - DR8
     - Vbe curvature budgeted too low.
     - medium
     - R3/R2 set for a zero TC near 42 C.
     - ``blk_core`` with ideal op-amps: zero TC at 42.4 C; row ``tc_trimmed`` at every
       corner; row ``tc_trimmed_mismatch``.
     - met on the extracted core; the model carries curvature through the measured Vbe
       table (its nominal residual 0.36-0.45 %)

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 30 30 7

   * - Case
     - Finding
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - The trim procedure gave a code for a reading that no code can correct (a defective
       part, a reading typed in millivolts, an open probe).
     - high
     - ``micvref/trim.py`` refuses, with no code printed and a non-zero exit, a reading that
       is missing, not a number, not finite, not positive, or whose best code still
       predicts more than one local step from 1.000 V.
     - ``tests/test_trim.py``; fault ``trim_accepts_uncorrectable`` removes the refusal in
       a copy, and the test must fail.
     - fixed
   * - 2
     - A Miller capacitor from GN to NT turns the 1 ms ramp into a VREF error that the DC
       supply rejection omits.
     - high
     - OP2's capacitor joins two VSS-referenced nodes; OP1's joins two VDD-referenced nodes
       and its output sink no longer moves with VDD.
     - Row ``ramp_supply_error`` (``wakeup``: largest VREF error while VDD still rises
       after 1.62 V, at most 0.5 mV, every corner).
     - fixed

Review of the first cut as built
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 30 30 7

   * - ID
     - Finding
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - OP1 winds up in a supply dip: GP pinned at VSS, X integrates, VREF overshoots on
       recovery.
     - medium
     - See R8: the overshoot comes from the mirror running at 3x while OP1's bias recovers,
       not from X (a wider driver changed nothing).
     - Row ``wakeup_supply_dip``.
     - see R8
   * - S2
     - The starter may be blind to a half-started core above 100 C.
     - high
     - From power-up and PD release it starts (tt and ss at 105 C, every corner, 40
       mismatch samples). From a state with the NTAT copy at its largest and the PTAT copy
       off it is blind at every temperature: the NTAT half alone lifts VREF above the
       starter's Vbe (design notes 37). The fix, not built: a release on the PTAT current
       together with a limit on OP1's driver.
     - Rows ``starter``, ``start_mismatch``; row ``wound_start``.
     - open (pending ``wound_start``)
   * - S3
     - The starter's strength sits between two failures at the temperature crossings.
     - medium
     - None needed: x44 between the x32 that was slow and the x64 that relaxed.
     - Crossings ss 125 C and ff -40 C (design notes).
     - holds
   * - R1
     - The review table was not where the specification puts it.
     - low
     - This table; one documentation folder, ``doc/``.
     - This file; README, Files.
     - fixed
   * - R2
     - Files named the work's history (the filing of a case, the people) instead of the
       case itself.
     - low
     - Cell headers, the configuration and the notes describe the circuit and the case.
     - ``tests/test_wording.py`` searches every committed text file.
     - fixed
   * - R3
     - The generated core netlist did not sit beside its generator, and the README called
       every cell hand-written.
     - low
     - ``blocks/core_gen.py`` beside ``blocks/core.spice``, whose first line says it is
       generated and by what; README, Files.
     - ``tests/test_core_gen.py``: the committed core is the generator's output.
     - fixed
   * - R4
     - OP1's port NB was unused.
     - low
     - Port and wiring removed.
     - ``blk_op1`` at tt (phase margin 84.6 deg, wake-up 16.3 us); every whole-circuit
       bench includes the top.
     - fixed
   * - R5
     - The tc bench's docstring said 1 C steps; the sweep steps 5 C.
     - low
     - The docstring says 5 C and why it suffices: the ends are on the grid and the
       curvature hides at most 3 uV of the peak between points.
     - Read against ``T_STEP`` in ``benches/tcbench.py``.
     - fixed
   * - R6
     - A plain op found a second DC solution; every op was taken by a 300 us transient.
     - high
     - No second equilibrium exists (a dc sweep of VDD at ss -35 C is continuous); the
       states were where ngspice's transient fallback stopped. Newton and its stepping
       methods do not converge from scratch at ss_cold, so the ops stay a transient from
       power-up; the tc sweep takes Newton from the reading's nodes (design notes 36, 37).
     - Row ``wound_start`` (bench ``wound``: from the state a transient op ended in, to
       VREF in its band): 103.1 us at ss_cold before the starter's driver hold, 39.2 us
       with it (30.1 tt, 31.3 ff_hot; design notes 56).
     - ``wound_start`` met; open (pending ``plain-operating-point``)
   * - R7
     - CI took 34 minutes, 20 of them one ngspice run: the wakeup bench's 1 ms ramp at
       ff_hot.
     - medium
     - IREF's termination rises with VDD on the ramps (design notes 40); the start
       bench's ramp starts from the all-zero state; the two costliest mismatch rows run by
       ``make mc`` (``signoff/mc.toml``), outside CI.
     - Fresh-clone ``.ci/run`` on 8 cores: eb031da 1011 s, 83e4bb1 1391 s (same code), 205
       simulation runs each; the longest 5.1 minutes (``loop`` at ff_hot, -40 C, eb031da).
       With the drawn core, its extraction in every bench, the model and noise benches and
       three faults: bf1245a 2878 s (micvref spec 2346 s, faults 511 s; core 7 minutes
       beside it), 212 simulation runs; the longest 10.9 minutes (``loop`` at ss_cold,
       -40 C: a 300 us transient operating point before each of its 12 ac sweeps);
       9eebaab 2432 s (spec 1917 s, faults 498 s). With operating points by a 100 us
       transient, the loop bench by Newton from each code's transient op and the start and
       wakeup benches' all-off states by Newton (design notes 58): a6c9bc9 1522 s (spec
       996 s, faults 503 s), the longest run 5.3 minutes (``blk_core`` at ss_cold).
     - met on 8 cores: 25 minutes against the 30-minute aim; the longest run 5.3 minutes
       (8-minute aim)
   * - R8
     - Supply dips and short power-down pulses were not benched; VREF overshot to 1.45 V
       after a dip at ss_cold.
     - medium
     - Recovery is within the limit (26.1 us at ss_cold). No cheap clamp was found for the
       overshoot: a clamp on GP slowed the recovery to 34.6 us, one on OP1's X drew current
       in operation (design notes 41); ``dip_overshoot_mv`` is printed for the datasheet.
     - Row ``wakeup_supply_dip`` (bench ``dip``: VDD to 1.3 V for 200 us, back in 1 us,
       at most 50 us at every corner); ``tests/test_dip.py``.
     - met; overshoot open for the datasheet

The drawn core
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 30 30 7

   * - ID
     - Finding
     - Severity
     - Fix
     - Test or run
     - Status
   * - L1
     - The extraction counted the leakage replica's junctions 1.5 times (drain and source
       on one net): the extracted core gave 53.5 ppm/C at tt against 21.9 on the
       schematic.
     - high
     - The replica's sources on R3's first node, 15 mV below VREF (design notes 48).
     - Row ``tc_trimmed_extracted`` (``signoff/core.toml``) and ``tc_trimmed`` on the
       extracted core, every corner.
     - fixed
   * - L2
     - The resistor unit extracted 0.16 um shorter than the tool notes predicted.
     - medium
     - Body drawn 18.5 um, as the schematic's l (design notes 46).
     - LVS and the extracted netlist (every unit w = 2, l = 18.5).
     - fixed
   * - L3
     - A tap of R1 wired to the wrong switch of the tree swaps two codes of the ladder.
     - high
     - LVS compares the tree's wiring with the netlist.
     - Fault ``layout_taps_swapped`` (taps 5 and 6 swapped; LVS must fail).
     - caught
   * - L4
     - OP1's two inputs must see the same wiring.
     - medium
     - Pair as a common-centroid quad; replica chain and tree alike (design notes 49).
     - Extraction: G1A 41.9 / G1B 40.9 fF, TAPO 13.4 / EAR 11.2 fF.
     - holds

The error and noise model
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 30 30 7

   * - ID
     - Finding
     - Severity
     - Fix
     - Test or run
     - Status
   * - M1
     - The model has no leakage term; its agreement relies on the replica cancelling the
       tree's leakage in the transistors.
     - medium
     - None in the model; a wrong replica is caught by the agreement row.
     - Fault ``leak_replica_doubled`` (row ``model_agreement`` must fail: 5.8 mV at tt).
     - caught
   * - M2
     - One transient operating point a temperature hung the block benches.
     - medium
     - Held sources as tables on temperature, one op and two dc sweeps (design notes 53).
     - Bench ``model``, every corner, about 4 minutes.
     - fixed
   * - M3
     - VREF's 0.1-10 Hz noise, 496 uVpp at tt, is five times the design target; the pnp
       model's flicker noise makes 99.9 % of it.
     - medium
     - None built (larger pnp units would lower it); reported.
     - Stretch row ``noise_0p1_10hz`` (bench ``noise``, tt).
     - open
   * - M4
     - A mirror copy one unit short would move VREF by 43 mV at tt.
     - high
     - None needed; the short bench catches it.
     - Fault ``mirror_copy_short`` (row ``vref_typical`` must fail: 956.6 mV).
     - caught

Review of the signed-off design
-------------------------------

The review of 0bf82e3 (B1-B6), of the datasheet of ed13705 (B7) and of the plan beyond the
specification (P1-P5). P1-P5 are for the curvature correction and the issue after it;
nothing here answers them yet.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 30 30 7

   * - ID
     - Finding
     - Severity
     - Fix
     - Test or run
     - Status
   * - B1
     - R1, R2 and R3 carry their metal (a tap sensed on the strap that carries R1's
       current, single cuts), and a capacitance-only extraction cannot see it: steps up
       to 2.43 mV on Magic's RC extraction of the interleaved array.
     - high
     - Serpentine array: each tap sensed at its own unit's head on a wire that carries
       no current, units joined by short equal jumpers, wide straps (design notes 63);
       both configurations simulate the core's RC extraction, pruned by
       ``layout/pex.py`` (design notes 60, 61).
     - ``tests/test_pex.py`` (pruned against Magic's netlist: every tap, step, R2, R3);
       row ``tap_step_metal`` (``blk_core``: 2.10 %, at most 4); trim bench at every
       corner on the RC extraction: steps 1.700-1.827 mV (before: 1.593-2.427 mV at
       tt, design notes 62, 63); fault ``section_out_of_order`` (8.34 %, caught).
     - fixed
   * - B2
     - The error model's tail is thinner than the transistors': 4 of 30 samples at tt
       above its 99th percentile, one part in thirty above 60 ppm/C.
     - high
     - The pnp's Vbe errors and the mirror's copy errors follow temperature (principal
       components of the model bench's curves at the core's currents at every tc
       temperature, design notes 68); ``model.tc_part_ppm``, the 99.73rd percentile of
       each draw's trimmed box TC, with each term's share.
     - Row ``tc_per_part`` (at most 60 ppm/C, every corner); ``make mc`` sets the
       transistor samples beside the model at three corners (README, "The model against
       transistor samples").
     - model fixed: no sample above its 99th percentile at any corner (design notes
       74); per-part TC open (pending ``tc_per_part``: 59.7 / 67.2 / 60.6 ppm/C at tt /
       ss_cold / ff_hot)
   * - B3
     - A short PD pulse or a supply dip sends VREF about 50 % high: the starter let go
       of GP on VREF, which lags I_P by R3 x 10 pF.
     - high
     - The starter lets go on copies of the core's current (GP-line and GN-line units
       into resistors that scale like R3 and R2), a pull on each gate line, and PD
       pull-ups that put GP and GN at VDD within 0.1 us (design notes 71). The dip is
       another fault: at 1.3 V the core leaves regulation and VREF is high before VDD
       returns; a supply monitor that restarts the core met the row (46.1 mV) but its
       divider stopped the tc and model sweeps converging, and was not kept (design notes
       72).
     - Bench ``pdpulse``, rows ``pd_pulse_overshoot`` and ``pd_pulse_settle`` (PD high
       0.1, 0.5, 2 and 50 us, every corner); row ``dip_overshoot`` (bench ``dip``).
     - PD pulse fixed; dip open (pending ``dip_overshoot``, 380.2 mV at ss_cold)
   * - B4
     - The wound-start bench did not start wound: ``uic`` took the transient operating
       point.
     - medium
     - Switches hold GP at VDD and OP1's X low through the operating point and release
       at 30 us; the row times from the release.
     - Row ``wound_start``; ``tests/test_settle.py`` (the time from the release).
     - fixed
   * - B5
     - The tc bench counted a transient fallback as none.
     - medium
     - ngspice writes its own ordered log (``-o``); a point whose transient note precedes
       it is counted (design notes 69).
     - ``tests/test_tcbench.py`` on a canned log and on a diode deck.
     - fixed
   * - B6
     - A new user's first commands failed on a fresh clone: ``make sim`` without the
       extraction, ``make trim`` without the model's parameters.
     - medium
     - ``make sim`` builds the extraction it simulates; ``make trim`` prints the code and
       says where the model's band comes from when it is not available.
     - ``.ci/run`` runs ``make sim`` before ``make test`` on a fresh clone; ``make trim
       VREF=0.9871`` on a fresh clone before ``make test`` (design notes 73).
     - fixed
   * - B7
     - The datasheet's trimmed box TC rows read as every part's limit; they hold for a
       part without mismatch.
     - medium
     - Their conditions name the nominal part; a per-part row from ``tc_per_part``
       follows, with its status.
     - ``tests/test_datasheet.py``
     - fixed
   * - P1
     - The curvature branch on NT multiplies OP2's offset into VREF (0.81 to about 3.8).
     - high
     - Planned: OP2 sized for offset, or the branch driven from a node without op-amp
       offset.
     - None yet.
     - open
   * - P2
     - A temperature-flat I3 leaves most of the bow (15.7 ppm/C instead of about 3).
     - medium
     - Planned: I3 a mirror copy with VREF's weights.
     - None yet.
     - open
   * - P3
     - Curvature correction alone cannot bring the per-part TC to 40 ppm/C.
     - high
     - Planned: OP1's offset-critical devices at 3-4 times their area; B2's pnp term
       (built).
     - None yet.
     - open
   * - P4
     - Benches would not simulate what is drawn once more cells are drawn.
     - medium
     - Planned: one include list for every bench from the configuration's cells and their
       extractions; the core-on check from node voltages.
     - None yet.
     - open
   * - P5
     - Five extracted cells break the CI time unless each extraction is pruned.
     - medium
     - Planned: every cell's extraction pruned as the core's; the flat macro at tt only.
     - None yet (the core's pruning: design notes 61).
     - open
