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
     - ``porramp`` ramps VDD over 1 us with EN high and prints the clocks from the end of the ramp to READY, which the project's row ``por_ramp`` holds at 42 or more (71 to 90 at the three corners). The flops are not preset by ``.ic``, because no preset survives a supply that starts at zero. A dip to 0.7 V, where the flops do keep their count, is not caught (``por_brownout``). The Icarus case with EN high from time zero waits for the logic bench.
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
     - Not built yet: the model is open as ``nyadel:spec:sndr_slow`` and ``model_nonlinear``.
   * - A second integrator held in reset (RST wired with the wrong polarity) leaves a first-order loop whose DC means are right, and a flat or clipped output gives a ratio of 1.0.
     - Serious
     - ``wake`` gives no ``swing_ratio`` when an output leaves 0.3 V to 1.4 V, and it prints ``swing_to_ideal``, each integrator's late-window peak over the ideal loop's peak for the same input. The project's row ``integrator_activity`` holds that above 0.4. The agreement bench must still compare each integrator's swing with the model's and give no figure beyond 20%.
     - ``tests/test_wake.py``, and the planted fault ``int2_reset_on_enable`` (int2's reset tied to EN), which gives 0.024 at typical while every locked row still passes. The agreement part waits for the model (``agreement_swing``).
