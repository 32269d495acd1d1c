Design notes
============

Each note is a design failure met while building Nyadel, with its cause and its fix, or the plain fact that it is still open.

Power-on reset released early at the fast corner
   With a 300 kOhm delay resistor PORB rose 22 ns before the end of a 1 us supply ramp, because the lower PMOS
   threshold starts the RC earlier and the low resistor and capacitor corners shorten it.
   The resistor was doubled to 600 kOhm.

Output common mode of op-amp 2 sat 71 mV high
   The first-stage loads, copied from op-amp 1 at 4.75 times their diode, sank more than the input pair and the
   common-mode amplifier supplied. The ratio is 4.55 in op-amp 2.

Second DC state of an integrator in reset
   With only a switch across C1, each integrator had a second operating point in reset with X and OUT near VDD.
   The PMOS input pair is then cut off, the first-stage loads pull the first-stage outputs low and the second stage
   turns off. The common-mode loop has too little authority to leave it, because its injection is smaller than the
   fixed loads. At ss op-amp 1 started into that state, with its outputs at 1.65 V 1 us after EN, and a wake of int2
   from power-down overshot to 1.53 V before it recovered. While RST is high, X is now also held at VCM
   (through 5 kOhm in int1), and in int1 the input, DAC and replica switches open. A first try with 100 kOhm in
   series with the reset switch alone left the DAC connected, and its 12.5 uA through 100 kOhm drove the outputs to
   a rail. Letting the common-mode loop steer the first-stage loads instead cured the latch but cut the
   common-mode phase margin to 11 degrees, so it was reverted.

Output common mode of op-amp 1 sat 60 mV off
   The two sides of the common-mode pair had their drains at very different voltages. The pair was lengthened to
   L = 1 and a diode holds the sense side's drain near the first-stage outputs.

Flicker noise of the first-stage loads
   With the NMOS loads of op-amp 1 at L = 4 the first integrator gave 32.9 uV rms. At L = 8 it gives 26.4 uV.

Common-mode phase margin of op-amp 1
   A 50 fF bypass across each sense resistor, against the common-mode pair's gate capacitance, left 45 degrees at
   slow. A 0.4 pF bypass gives 71 degrees.

Bias mirrors of int2 leaked after power-down
   Int2 has no EN port, so its bias diode held its mirrors on through the bias line for microseconds after EN fell.
   The bias generator now pulls IB1 and IB2 to VDD while EN is low.

Bias generator without a start-up path
   Without the start-up device the beta multiplier stays in its zero-current state after EN rises.
   The start-up transistor injects current into the loop until the mirrors conduct.

Power-on reset does not re-arm on a shallow supply dip
   On a dip of VDD from 1.8 V to 0.7 V for 1 us with EN high, the sequencer's flip-flops kept their count and READY
   stayed high, because the delay capacitor stays charged and the Schmitt trigger follows the supply.
   A full supply ramp from zero is handled (``porramp``). Brown-out detection is not built.

Mismatch of devices with many fingers
   The first mismatch run of the whole circuit gave mean errors up to 5.3% of full scale at +0.25 FS, with two of
   eight samples over 2%. The kit's mismatch term divides by the root of ``l*w*mult``, and ``m`` alone leaves
   ``mult`` at 1, so every op-amp pair of ``m=24`` fingers drew the offset of one finger (4.5 mV for a
   10 um by 0.6 um LVT PMOS). Each kit device with ``m`` now carries the same ``mult``, so its mismatch scales with
   its whole area.

Whole-circuit run time
   The first whole-circuit run at typical took 4.6 CPU minutes with a 1 ns step limit, against a budget of 5.
   Removing the sequencer from a short run cut its time by 60%, because every kit cell is evaluated at every time
   point. Gating the sequencer's clock once READY is high did not help, for the same reason. The KLU solver, set in
   the whole-circuit decks only because it breaks ``.noise``, took 27% off. Gear integration (see the late D edge below)
   brought a run back to 4.8 CPU minutes on an idle core, and ``trtol=10`` to 4.4 minutes with the same figures.
   Runs that share the machine with others take longer, so this budget has little margin.

StrongARM tail too strong
   With a 2 um by 0.15 um tail the comparator's common source fell to about 0.03 V, so the input pair saw 0.87 V
   of gate-source voltage against a budget of 0.70 V. A current-limiting 0.42 um by 0.8 um tail holds the source
   near 0.2 V at ss, and a 10 uV input is still decided in 2.95 ns.

Unequal rising and falling D edges
   The retiming flop's rise and fall delays differ, which put D's rising and falling edges 33 ps apart at tt and
   60 ps at ss. The driver branch gates were retuned to 1.5 ps at tt and 11 ps at ss.

Driver leakage in power-down
   Standard-threshold 0.15 um PMOS in the D drivers leaked 0.31 uA at ff and 85 C, because D = 0 holds them off
   against a low output. Kit ``clkinv`` cells, whose PMOS are high-threshold, and 0.25 um PMOS in the aligner bring
   it to 2.8 nA.

D aligner too strong
   A doubled cross-coupled aligner between D and DB nearly latched at ss and delayed a D edge by 3 ns.
   It stays at 0.42 um and 0.84 um.

Both comparator outputs dip together
   For small inputs both StrongARM outputs fall below the buffer threshold at once, because the PMOS threshold is
   about 0.9 V. The SR latch still resolves correctly, but it can glitch in a cycle that keeps its state. The glitch
   settles long before the retiming edge, so D does not see it. This is not changed.

Sequencer count skipped under mismatch
   In one of eight mismatch samples of the whole circuit, RST fell 9 clocks early and READY 16 clocks early, so the
   counter gained counts on some increments. The sequencer's eleven flops were clocked by a ``dlclkp_1`` with no
   clock buffering, and a slow, skewed clock edge is the likely cause, although the flops' inner nodes were not saved
   to show it. The sequencer's clock gate is now a ``dlclkp_4``, and eight new mismatch samples gave READY at 59
   clocks in every one. The trapezoidal ringing found later (next note) may have caused this failure as well, and
   the old clock gate was not run again under Gear integration to tell the two apart.

D edge late after a comparator decision
   In one of eight mismatch samples, three falling D edges arrived up to 14 ns after the falling clock edge instead of
   0.84 ns, and ``dac_edge_spread_ps`` read 3074 against a budget of 5. D moved about 2 ns after a rising edge,
   together with the SR latch output, and both then rang from sample to sample around ground. That ringing is the
   trapezoidal rule's, not the circuit's, and it carried the latch's new decision through the retiming flop. The
   same quantizer alone gave no late edge in 32 mismatch samples. The whole-circuit decks now use Gear integration,
   and the same four samples, the failing one among them, gave at most 1.6 ps. In the clean-clone run of ``.ci/run`` that
   followed, all eight samples gave at most 3.1 ps.

Input switch at the signal level
   R1's series gate sat on the input side of R1, where it sees the signal. At slow it is 64 Ohm at 0.65 V and
   291 Ohm at 0.9 V against a 22 kOhm R1, which gave a third harmonic of -59 dBc at -6 dBFS on the whole circuit.
   The gate now sits on the virtual-ground side, where it always sees VCM, and each DAC1 branch carries the same
   gate, always on while converting, so the two paths into X match. R1 is longer than RDAC1 by the DAC1 switch's
   mean resistance at tt. The ``linearity`` bench reads the input path's gain against the DAC path within 0.08% at
   every corner, and its bow as -95 dBc of third harmonic at slow.

Full-size gate on the virtual ground
   The first gates on the virtual-ground side were copies of the DAC1 switch (24 um and 48 um), and their drain
   junctions and gate overlap on X cut the first integrator's unity-gain frequency from 64 MHz to 50 MHz at tt.
   Gates of half that size cost 12% instead (57 MHz at tt, 43 MHz at slow) and are 580 Ohm at slow, still a
   constant term because both paths carry one.

Assistant step short of DAC1's at slow
   The assistant's 15 uA tail a side came from the 6.58 uA bias at slow as 9.9 uA, so its pair was fully steered
   by a DAC1 step and gave 0.8 of the step. Its tail and output sources are now 25 uA each at tt (five units), which
   costs 0.07 mW, and the degeneration was set to 23 kOhm for a step of 1.02, 1.05 and 0.97 of DAC1's at tt, slow and
   fast on the ``assist`` bench. With 19.1 kOhm the larger tail overshot, at 1.21 of the step.

Sine amplitude of the long-run deck
   The first coherent-sine deck scaled its amplitude by a quarter of the reference difference a side, so a
   "-6 dBFS" run was at -12 dBFS. A full-scale sine is half the reference difference a side, and the deck now uses
   that.

Budgets of the plan not met yet
   These misses break no row of the specification so far, and each was measured on the block's own benches:
   op-amp 1 has 58.5 dB of DC gain at tt and 56.5 dB at ff against 60 dB, because the 28.6 kOhm next-stage load
   limits its second stage; its input pair needs 0.64 V of source-gate voltage at ss, 1.71 V and -40 C against 0.60 V;
   R1's series switch is 290 Ohm at 0.9 V at ss and -40 C, 1.5% of R1 against 1%; the assistant OTA draws 0.11 mW
   against 0.07 mW and its current step is 8% below the DAC step; op-amp 2 has 45 to 54 dB of DC gain.
