Design review
=============

The plan was given, with the specification and the locked limits, to reviewers who had no part in it.
They worked concrete cases through it by reading and arithmetic, and each finding below held for the plan.
The table keeps the failing case, its severity, what the design does about it, and the run or test that shows it.
A case whose test is not built yet says so, and its key stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The sequencer was reset only by EN. A supply ramp with EN already high leaves its six-bit count random, so RST is skipped in 24 of 64 states and READY is high from the first clock in 8 of 64.
     - Serious
     - ``nyadel_por`` holds the sequencer in reset until the supply is up, alongside EN low.
     - ``porramp`` ramps VDD over 1 us with EN high and prints the clocks from the end of the ramp to READY, which the project's row ``por_ramp`` holds at 42 or more (71 to 90 at the three corners). The flops are not preset by ``.ic``, because no preset survives a supply that starts at zero. A dip to 0.7 V, where the flops do keep their count, is not caught (``por_brownout``). In the logic, the reset test of ``logic`` (row ``logic_reset``) starts the sequencer with EN high from time zero, every flop unknown and PORB low, and counts any unknown on RST or READY after PORB's release, on the gate-level netlist and on the RTL. The planted-slip test ``porb_ignored`` of ``tests/test_logic.py``, where only EN resets the flops, leaves RST and READY unknown to the end of that run.
   * - The SR latch drove DAC1 directly, so every DAC edge moved with the comparator's decision time, which grows as the log of one over its input. A model with one fixed delay would have printed 78 dB where the transistors give 53 to 66 dB.
     - Serious
     - A falling-edge kit flip-flop retimes the decision, which fixes the excess loop delay at half a period plus a constant driver delay. DAC2 and the loop coefficients are derived for that delay.
     - ``wake`` prints ``dac_edge_spread_ps`` (budget 5 ps rms). ``make tables`` writes the comparator delay against input at tt, ss and ff.
   * - ``swing_ratio`` taken as the output at READY over the next peak gave 1.0 for an integrator clipped at READY and about 0 for a healthy one.
     - Serious
     - The ratio is the peak differential output in the 32 cycles after READY over the peak in cycles 128 to 255. No ratio is printed at all when a single-ended output leaves 0.3 V to 1.4 V, so a clipped integrator fails the row.
     - ``tests/test_wake.py`` (a decaying output in each integrator gives 2.0, an output at 1.45 V gives no ratio). A whole-circuit run with a preloaded integrator is not built yet (``swing_preload``).
   * - The power-down budget left out the clock gate, which spends about 30 fJ a cycle with EN low, and a buffer ahead of it would add 0.7 uA.
     - Minor
     - The gate is driven straight from the CLK port, and the budget carries 0.6 uA for it.
     - ``powerdown`` prints ``clock_gate_ua`` beside ``pd_ua``.
   * - The SNDR model is linear apart from the quantizer. At the slow corner near full scale op-amp 1 loses gain at its output peaks and the real loop distorts, and an assistant OTA of the wrong sign costs the op-amp 50 uA steps, yet a linear model sees neither.
     - Serious
     - The model must take, from block runs at its corner, output clipping, op-amp gain against output voltage, first-stage current against input, and the assistant current with its sign.
     - ``model`` takes each op-amp's input error against its output and its clipping levels from ``opamp``, int1's largest slope from op-amp 1's first-stage current, and int1's time constant, lag and charge errors from ``isi``, which runs the drawn int1 with its assistant, so a reversed assistant shows there (rows ``sndr_slow`` and ``sndr_typ``; ``tests/test_model.py`` shows clipping and finite gain lowering the SNDR).
   * - A second integrator held in reset (RST wired with the wrong polarity) leaves a first-order loop whose DC means are right, and a flat or clipped output gives a ratio of 1.0.
     - Serious
     - ``wake`` gives no ``swing_ratio`` when an output leaves 0.3 V to 1.4 V, and it prints ``swing_to_ideal``, each integrator's late-window peak over the ideal loop's peak for the same input. The project's row ``integrator_activity`` holds that above 0.4. The agreement bench must still compare each integrator's swing with the model's and give no figure beyond 20%.
     - ``tests/test_wake.py``, and the planted fault ``int2_reset_on_enable`` (int2's reset tied to EN), which gives 0.024 at typical while every locked row still passes. ``agreement`` compares each integrator's peak with the model's at three inputs and gives no ``agreement_pct`` (row ``model_agreement``) where one lies more than 20% outside the model's range (``tests/test_agreement.py``).

Review of the first cut and of its fixes
----------------------------------------

The landed first cut was reviewed again by three reviewers with short simulations of their own, and their fixes
once more. The findings are numbered as in that review (R5 to R14). Figures without a run named come from
``signoff sim signoff/nyadel.toml BENCH --corner C`` on the commit that closes them, with the first integrator
extracted from its layout.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5. R1's series gate sat at the signal level, so at slow its resistance moved from 64 to 291 Ohm with the input. A whole-circuit sine at -6 dBFS read 58.9 dB and -59.2 dBc of third harmonic at slow.
     - Serious
     - The gate sits on the virtual-ground side of R1. Each DAC1 branch carries the same gate, always on while converting, and R1 is longer than RDAC1 by the DAC1 switch's mean resistance.
     - ``make sine``, recorded in ``doc/long_runs.rst``: 69.9 dB and -79.7 dBc at -6 dBFS, 62.1 dB and -69.7 dBc at -12 dBFS at slow. The remaining loss follows the integrators' time constants (RC corner and op-amp 1's bandwidth), and the -80 dBc goal at -12 dBFS stays open as ``sine_hd3_slow``.
   * - R6. The power-on reset had no supply threshold, so on a 20 us ramp at fast READY rose at 1.01 V with the op-amps unbiased.
     - Serious
     - ``nyadel_por`` has a level detector, a poly string of VDD against VCM into a comparator with about 13 mV of hysteresis, enabled with EN, ahead of the old RC delay, which stays as a crude detector for power-up with EN low.
     - ``por`` prints the trips (rising 1.687, 1.688 and 1.686 V at tt, slow and fast) and counts invalid cases on 20 us and 100 us ramps and a ramp that stops at 1.55 V. Rows ``por_trip_tt``, ``por_trip_slow``, ``por_trip_fast`` and ``por_ramps``.
   * - R7. The power-on reset did not re-arm: after 1 us dips to 0.7, 0.3 and 0 V READY came back high without a reset.
     - Serious
     - The level detector resets the sequencer whenever VDD falls below its falling trip.
     - ``por_dips`` runs the logic, clock gates and bias through all three dips, ``por_dip`` the whole circuit through the 0.7 V dip and on for 256 clocks after READY returns, each with an invalid count held at zero (rows ``por_dip_logic`` and ``por_dip``). ``por_dip`` counts the case invalid where READY is wrong or where the mean, the swing ratio or an integrator's range after READY misses the wake limits.
   * - R8. ``loop1``, ``loop2`` and ``noise`` biased their cell from an ideal 10 uA, while the bias block gives 6.58 uA at slow and 14.6 uA at fast.
     - Serious
     - Every block bench instantiates ``nyadel_bias`` as the top level loads it and prints the current it got.
     - ``loop1``, ``loop2``, ``noise``, ``assist`` and ``linearity`` print ``bias_ua``. Only the drawn cell's own configuration biases int1 alone, at the bias block's current for each corner, because a configuration of drawn cells holds no undrawn one.
   * - R9. The integrators' common mode sat at a rail while RST was high and the bias started, and came back only about 80 ns before RST fell at slow.
     - Serious
     - Op-amp 1's first-stage load gate is charged from three times the current (R12), and the bias block kicks int1's bias line down by about 1 V when EN rises, because on the drawn cell that line's 2.3 pF was the slowest node. Op-amp 2's common-mode loop lost a 29 to 60 mV offset, which had wound it up in reset and stepped int2's common mode at the release, and its load gates are shorter, so they charge sooner.
     - ``wake`` prints each integrator's worst common-mode error over the last 10 clocks before RST falls and the first 10 after (rows ``int1_cm_before_release``, ``int1_cm_after_release``, ``int2_cm_before_release``, ``int2_cm_after_release``).
   * - R10. A trip window of 1.45 to 1.65 V cannot be met without a reference.
     - Serious
     - The detector takes its accuracy from VCM. The macro's own minimum working supply was measured first (1.65, 1.68 and at most 1.50 V at tt, slow and fast) and the trips are placed above it and at least one hysteresis step below 1.71 V.
     - Rows ``por_trip_tt``, ``por_trip_slow``, ``por_trip_fast`` and ``por_trip_step``. At slow the window is about 8 mV below and 9 mV above the trip, and rows ``por_trip_mismatch`` and ``por_trip_step_mismatch`` hold it over 20 fixed-seed mismatch samples.
   * - R11. "READY high while VDD is below 1.71 V" fails every legal design.
     - Serious
     - READY is counted against validity: it must fall within 4 clocks of PORB falling, stay low for at least 42 clocks after PORB rises, and the wake figures must hold once it rises. Dips have 100 ns edges.
     - ``nyadel.por`` and its tests, used by ``por``, ``por_ramps``, ``por_dips`` and ``por_dip``. In the logic, ``logic`` (row ``logic_bench``) holds the sequencer to a reference model that resets RST and READY as soon as EN or PORB falls, with or without a clock, and raises READY on exactly the 59th clock edge counted from the one that captures the release, over random EN and PORB sequences, runts, and EN and PORB edges placed on and beside clock edges.
   * - R12. Holding op-amp 1's second stage gains nothing, because its first-stage load gate (about 3 pF) charges from 3.3 uA at slow.
     - Serious
     - The load gate's feed is three times larger (XMNF six units against two, its diode three units).
     - ``wake`` prints the load gate's worst clock over the last 10 before RST falls against its converting value (row ``opamp1_load_gate_at_release``, at most 5 mV). Op-amp 1's supply current itself cannot be probed in the extracted netlist (``opamp1_current_at_release``, open as a tool item).
   * - R13. A linearity row on the moved input path cannot fail, and the input path's gain was 0.83% off the DAC path's at slow.
     - Moderate
     - The paths match by construction (R5). ``linearity`` prints the input path's gain against the DAC path's and its curve for the model, with no row.
     - ``linearity``: gain within 0.08% of the DAC path's at tt, slow and fast, bow -95 dBc of third harmonic at slow.
   * - R14. The assistant's step could not reach 0.9 of DAC1's at slow, and a magnitude ratio passes a swapped sign.
     - Moderate
     - The assistant's sources are 25 uA instead of 15 uA, its degeneration and mirrors were set on the drawn cell, and the ratio is signed.
     - ``assist`` (rows ``assist_step``, 0.9 to 1.1, and ``assist_residual``, at most 0.25): 1.01, 1.05 and 0.95, and 0.22, 0.20 and 0.20, at tt, slow and fast, on the drawn cell. ``tests/test_assist.py`` reads a swapped assistant as -1.

The minor findings: the assistant's step at every corner is now a row (R14); ``wake`` puts EN a quarter period after a clock edge; ``powerdown`` drops EN only after READY and checks it (row ``powerdown_from_conversion``); ``active_mw`` adds each source's power by its magnitude; the swing ratio floors each window's peak at the ideal loop's swing near the measured input, so it read 1.000 in runs that differed in the solver or the enable time, and 10.1 for a whole-circuit run preloaded near a rail (``preload``, row ``swing_preload``); the README states READY's timing against CLK; and the second wake is a bench of its own (``wake2``).

Review of the drawn first integrator and of its fixes
-----------------------------------------------------

Once the first integrator was drawn and extracted, a reviewer read the netlists, benches and records and ran short
simulations, and the fixes were reviewed once more (R15 to R26). A case whose fix is not built yet says so, and its
key stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15. ``make sine`` at tt and -6 dBFS read 45.9 and 47.2 dB on two earlier commits, from one burst of about one clock's DAC charge.
     - Serious on those commits
     - Record the case on the present circuit, and find any later burst with int1's charge balance, which tells charge that went missing from the loop's own dynamics. Hold the DAC edge spread in every converting whole-circuit bench.
     - ``make sine`` at tt and -6 dBFS on commit d385b8f reads 67.9 dB with no burst, and ``nyadel.charge`` (``tests/test_charge.py``) finds no lasting step above 0.003 of a full-scale clock in it (``doc/long_runs.rst``). The cause on the older commits was not found (``sine_tt_burst``). Every converting whole-circuit bench holds ``dac_edge_spread_ps`` to 5 ps (rows ``dac_edges_wake``, ``dac_edges_wake_mismatch``, ``dac_edges_wake2``, ``wake2_short_dac_edges``, ``dac_edges_preload``, ``dac_edges_por_dip``, ``dac_edges_powerdown`` and ``dac_edges_agreement``; ``tests/test_wake.py``, ``tests/test_powerdown.py``, ``tests/test_agreement.py`` and ``tests/test_por.py``).
   * - R16. At slow the supply floor sits on the power-on reset's falling trip, and int1's common mode is 49 to 53 mV off at 1.665 V with PORB held high.
     - Serious
     - A ``floor`` bench runs the whole circuit at slow with PORB forced high at the lowest falling trip the design allows, and the falling trip over mismatch stays at or above it. Headroom comes from op-amp 1.
     - Not built yet (``floor_bench``).
   * - R17. A power-down shorter than about 0.2 us gives the next wake only part of the bias kick.
     - Moderate
     - Recharge the kick capacitor quickly once EN falls; ``wake2`` adds 50 and 150 ns of power-down at slow with the common-mode and load-gate rows.
     - ``wake2`` at slow after 50 and 150 ns of power-down holds ready time, mean, swing, both integrators' common mode before and after the release, the load gate and the DAC edges (rows ``wake2_short_*``). The kick capacitor's pull-up is 2/0.15 um and brings KICK within 5 mV of VDD in 50 ns.
   * - R18. The drawn cell's P/N asymmetry raises the second harmonic at slow to -64 dBc.
     - Serious
     - Redraw int1 mirror-symmetric. Measure int1's charge error per DAC transition with a sine and the loop's own bits through the quantizer's drivers.
     - the ``isi`` record (rows ``int1_hd2`` and ``int1_hd3`` at tt and slow from the ``model`` bench's run of it, ``int1_hd2_fast`` and ``int1_hd3_fast`` from the ``isi`` bench, -80 dBc) and the charge fit of every ``make sine`` record. At slow the bench, at trtol=1, reads 1.03e-3 of full scale times a clock per transition against 1.29e-3 in the record, which ran at trtol=10; about 3e-4 of it is the D drivers' 7.4 ps of rise-against-fall skew (``dac_edge_skew``). The redraw is not built yet (``int1_mirror_redraw``).
   * - R19. The integrators' effective time constants move with op-amp 1's bandwidth as well as with the passives (1.16 and 1.49 of design at tt and slow).
     - Moderate
     - The model takes the time constants measured at each corner, and the SNDR row at slow judges them.
     - ``model`` takes int1's and int2's time constants and int1's lag from ``isi`` at its corner (``sndr_slow``).
   * - R20. Op-amp 1's current row stands as a tool item because the cell gives op-amp 1 no supply of its own.
     - Minor
     - Op-amp 1 gets its own supply pin inside int1, joined at the top level.
     - Not built yet (``opamp1_supply_pin``); ``opamp1_load_gate_at_release`` stands in.
   * - R21. The first fix for the supply floor targeted int2, while int1 is what fails.
     - Serious
     - The floor bench of R16, at the design's own lowest falling trip.
     - With R16 (``floor_bench``).
   * - R22. A zero-input transition bench cannot see the defect behind -64 dBc.
     - Serious
     - ``isi`` runs with a sine and the ideal loop's pattern through the quantizer's drivers, and must reproduce the record's charge fit at slow.
     - ``isi``: at trtol=10 the per-transition term and the third harmonic at slow matched the record (1.22e-3 against 1.29e-3, -70.1 against -70.2 dBc), the second harmonic of its residual was 3.5 dB low, and at tt its per-transition term was 7 times smaller than the record's. That tt gap is the solver's placing of D's edges at trtol=10 (the note "D edges placed by the solver's truncation tolerance"); ``isi`` now runs at trtol=1, and the comparison waits for records at trtol=1 (``isi_against_record``).
   * - R23. A band of 0.8 to 1.3 on the time constants cannot be met, because the passives alone span 0.761 to 1.271.
     - Serious
     - No band is set; the model's SNDR at slow judges the measured time constants.
     - As R19.
   * - R24. The short power-down cases held only figures that passed without the kick.
     - Moderate
     - The common-mode and load-gate rows on them, and the failing case first.
     - With R17. On the bias block before the repair the 50 ns case read 5.29 mV on the load-gate row against 5 mV (design note "Bias kick lost after a short power-down").
   * - R25. The sequencer's digital view in the conversion runs was not taken.
     - Moderate
     - None. Co-simulation solved the starting state with the reset switches open, put ideal bridges between the power-on reset and the integrators, and would save about 16% of CI's simulation time, while the one sequencer failure seen so far showed only on transistors.
     - No test; the sequencer stays in kit cells on transistors in every whole-circuit run.
   * - R26. int1 adds a third harmonic at every corner, on its schematic too.
     - Serious
     - Locate it with bench-only variants of ``isi``, then reduce it in the circuit (a larger C1 with the weights rescaled, a wider linear range at op-amp 1's input, or a faster op-amp 1).
     - the ``isi`` record (rows ``int1_hd3`` and ``int1_hd3_fast``, -80 dBc at every corner) reads -72.9, -70.1 and -76.2 dBc at tt, slow and fast; the circuit change is not built yet.
   * - An enable at 1.71 V dropped PORB for up to 0.95 us, so READY came 2.97 us after EN at ss, 85 C.
     - Serious
     - The mirror waits at VCM in power-down and settles from below.
     - ``por_enable`` at every crossing, its mismatch row, and ``wake`` at 1.71 V, 85 C.

The minor findings: the ready time after a supply dip (2.06 to 2.08 us at slow) is for the datasheet, which is not written yet (``datasheet``), and the assistant's residual of 0.245 against 0.25 at tt with high passives is recorded in ``doc/long_runs.rst`` as the row's margin.
