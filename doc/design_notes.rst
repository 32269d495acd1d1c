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

Power-on reset without a supply level
   The first reset was an RC delay behind a Schmitt trigger whose threshold is a fraction of VDD, so it released at
   0.87 V on a slow ramp at fast and did not re-arm after a dip, because its capacitor stayed charged. A poly
   string of VDD against VCM now feeds a small comparator with about 15 mV of hysteresis while EN is high, and holds
   the sequencer in reset below its trip whatever the capacitor holds. The RC detector stays for power-up with EN
   low, before VCM is there.

Narrow trip window at slow
   The whole circuit stops converting below 1.68 V at slow, because int2's output runs to VDD once RST falls
   (1.65 V at tt, at most 1.50 V at fast). The detector's rising trip sits at 1.688 V there, about 8 mV above that
   and 9 mV under 1.71 V less one hysteresis step. The trip was set to the middle of the window. Widening the
   window needs more headroom in int2.

Power-on reset trip under mismatch
   Twenty fixed-seed mismatch samples of the ``por`` bench at slow put the first detector's rising trip between
   1.668 and 1.703 V (sigma 7.8 mV), against 1.68 V below and 1.71 V less a 15 mV step above, and one sample failed
   a ramp case. Its 8 um2 pair and loads were each in weak inversion, so the loads' mismatch counted as much as the
   pair's. Pairs and loads of 8 by 4 um gave a sigma of 4.1 mV. Pairs and loads of 16 by 6 um, with twice the tail
   current, gave 2.5 mV, but the pair's gate behind the string's 1 MOhm made DIV lag the supply: the apparent step
   on the bench's slow ramp grew from 15 to 18 mV, and PORB came 0.75 us after the supply's return from a dip at tt
   (0.2 us before), so the last READY of ``por_dips`` fell past the end of its run. An 8 by 4 um pair with 1 by
   20 um loads in strong inversion, on the same string, gave 2.3 mV, but an enable at 1.66 V at slow showed PORB
   high for 1.06 us, close to the 43 clocks before RST falls. The detector now has that pair and those loads on a
   string of 72 kOhm units (about 0.7 uA, a third less resistance behind DIV), 13 mV of step and a trim that
   lowers the trip about 5 mV more: sigma 2.4 mV over 20 samples at slow, with the rising trip from
   1.682 to 1.693 V and the trip plus a step at most 1.706 V (rows ``por_trip_mismatch`` and
   ``por_trip_step_mismatch``). That detector returned PORB 0.33 us after a dip at tt and 0.5 us at slow, an enable
   below the trip showed PORB for 0.24 us at tt (1.60 V) and 0.35 us at slow (1.66 V), against 0.33 and 0.75 us
   before, and it drew 1.0 uA at tt and 1.3 uA at fast while EN was high. Its mirror is changed in the next note.

PORB dropped after an enable at 1.71 V
   An enable at a settled 1.71 V supply dropped PORB for 0.35 to 0.95 us at tt, ss and ff and at every temperature
   but -40 C at ss (the ``por_enable`` bench on the detector of commit a05b7b5), and the whole circuit at ss, 85 C
   and 1.71 V became ready 2.97 us after EN (``wake`` at those settings). The mirror diode carries no current while
   EN is low, so MIR starts near VDD (1.59 V at ss and 85 C) and slews down on the pair's current for about a
   microsecond. At 1.71 V the string settles only 14 to 18 mV above VCM, and the pair puts some 40% of its tail
   into OUTC while the load above it is still off. OUTC falls to the tail node, the level inverter reads a low
   supply, and the hysteresis switch holds that reading until the mirror has settled. At 1.8 V the pair wins, and
   at the slow corner's -40 C OUTC only dips to 1.16 V, so no row at the specification's corners saw it.

   Loads at L = 4 um in place of 20 um would settle several times faster, but with a fifth of the area their threshold
   mismatch would about double their share of the trip's sigma, so they were not run. Holding the mirror's gate at
   VSS in power-down, behind a switch in the diode's gate, started the mirror from below and kept PORB high, but the
   gate's rise from 0 V lifted OUTC 0.35 V above VDD through the loads' channel capacitance. Pulling MIR itself low
   opened a path from OUTC through both halves of the pair, 17 to 19 uA in power-down. The mirror now waits at VCM
   while EN is low, and the diode closes through a switch in its drain, so after an enable it settles from below and
   OUTC stays within 70 mV of VDD. From below, though, an enable at 1.66 V at slow was only seen 1.06 us after EN,
   because the pair drags MIR down while DIV falls from VDD and the mirror's 0.35 pF then recovers at 0.12 uA. The
   tail went from 0.25 to 1 uA and the loads to 2 by 10 um (the same area and overdrive, four times the gm), which
   sees that enable in 0.53 us at -40 C and 0.61 us at 85 C and one at 1.60 V in 0.3 us (``por_ramps``). The faster
   comparator reads the bench's crawl with less lag, so the step fell from 13 to 10 mV and the trip by 2 mV, and the
   lowest of 20 samples at slow read 1.6797 V against 1.68 V. The trim was shortened from 12.2 to 6.6 um: the rising
   trip is 1.689 V at tt and slow and 1.688 V at fast, from 1.683 to 1.695 V over 20 samples at slow (sigma 2.7 mV),
   with the trip plus a step at most 1.706 V. Every ``por_enable`` run at 1.71, 1.8 and 1.89 V and -40, 27 and 85 C
   holds PORB high, as do the 20 samples at slow, cold and hot, whose comparator output stays at 1.54 V or above.
   The whole circuit became ready 1.470 us after EN at 1.71 V and 85 C at tt, slow and fast, PORB returns 0.10 to
   0.32 us after a dip, and the power-down current at fast stayed at 0.91 uA. The detector draws 1.6 uA at tt and
   2.1 uA at fast while EN is high. These figures come from ``signoff sim`` runs of commit 183d103's circuit, and
   those of the trials and of the enables at 1.66 and 1.68 V from the ``por_enable`` deck run by hand with those
   circuits and supplies. An enable within a few millivolts of the falling trip is decided slowly: at 1.68 V at slow
   PORB fell 1.6 us after EN (2.5 us at 85 C), after READY, on a supply at which the whole circuit still converts.

Reset released late after EN at slow
   The first detector's divider charged from 0 V through 0.9 MOhm with 13 mV of overdrive, which delayed PORB by
   several hundred nanoseconds after EN. The enable switch moved to the bottom of the string, and the comparator's
   output is held high while disabled, so a disabled detector starts by reading a good supply.

READY back after a dip, and a PORB glitch as the supply returned
   The comparator's output falls only to its tail node, about 0.4 V, and standard-threshold PMOS logic is dead near
   0.7 V. A low-threshold pull-up in the level inverter and a weak pull-up in the output NOR fixed both.

Behavioural enable source in the logic benches
   A behavioural source for EN slowed the POR logic benches about 50 times. They use plain PWL sources.

Output common mode of op-amp 2 through the reset release
   Op-amp 2's output common mode sat 29 mV high at tt and 60 mV at slow, and int2's common mode read up to 90 mV in
   the ten clocks after RST fell. The common-mode pair's sense side drained to VSS and its VCM side into the first
   stage, so at L = 0.5 it balanced only with the sense gate 29 mV above VCM. The loads' reference PMOS also had
   1.0 V across it while the tails had 0.2 V at slow and 0.74 V at fast, so the loads' share of the tail moved with
   corner. The step at the release was the same offset: in reset the switches held the outputs near VCM against
   the loop, which wound up. The sense drain now has a diode at the second stage's current density, the pair runs
   at the input pair's density, and the loads' reference feeds its diode through a replica of the input pair with
   its gate at VCM, so every tail works at the same drain voltage. The common-mode tail went from 15 to 20 uA. The
   offset is now under 1 mV at every corner, and the worst error around the release 13.5 mV. Smaller reset
   switches of about equal NMOS and PMOS channel area removed a 28 mV spike at fast. A pair at L = 1 with a
   diode on its sense drain, as in op-amp 1, gave -22 to +43 mV over the corners, and a larger common-mode tail
   with the load ratio re-centred did no better.

Swing ratio moved with the enable time and the solver
   The peaks of a settled loop depend on where its pattern falls in the two windows, so the raw ratio of int2 read
   1.01, 0.81 and 0.78 in runs that differed only in the solver or the enable time. Each window's peak is now floored
   at the largest swing that the ideal loop reaches near the measured input, with the circuit's own time constants
   and loop delay. Settled runs read 1.000, and a run whose integrators sit at a rail at READY reads 10.1.

Whole-circuit runs over 5 CPU minutes
   The default solver took 284 to 301 s for ``wake`` at tt. ``bypass=1`` takes a third off, and its waveforms
   overlay the default's until the bits part by chaos. The drawn first integrator costs about 10 to 30% more time,
   because its netlist holds each unit as its own device with 820 coupling capacitors. ``wake`` now takes about
   250 s at tt and slow under load, and ``wake2``, the longest deck, 315 s with a 1 ns step limit and 269 s with
   2 ns, which it now uses.

Late D edge with trtol and bypass
   In one ``wake2`` run a falling D edge came 14.4 ns after the clock, with the summing node at -12 mV, so the
   latch's new decision passed the retiming flop, as in the trapezoidal case below. The same deck without
   ``trtol=10``, or without ``bypass=1``, gave no late edge. The whole-circuit decks keep both for their run time,
   so ``dac_edge_spread_ps`` can still read such an edge; no row has failed from it so far.

Extracted first integrator slowed the whole-circuit run
   With two fingers a unit the extracted cell had 216 transistors, and a whole-circuit run took a fifth longer than
   with one finger a unit. Each unit is now one wide finger where it fits (160 transistors, 74 of them in the kit
   cells).

Virtual grounds coupled through the routing
   With tracks in alphabetical order, XP and XN ran side by side with 83 fF between them, which counts twice for a
   differential signal. The tracks now follow a fixed order with a supply between the two halves and an empty
   track between the halves of a pair, which leaves 8.5 fF. The loop's unity-gain frequency at tt is 45 MHz
   extracted against 57 MHz on the schematic.

C1 grows with its wiring
   About 78 fF of drawn wiring joins each virtual ground to its own output, in parallel with C1, which raised it
   by 6.5%. The C1 units are now 11.93 um instead of 12.33 um, so the units and the wiring together give 1.25 pF.

Assistant late on the drawn cell
   On the drawn first integrator the assistant's residual charge after a DAC1 edge rose from 0.09 to 0.23 of the
   unassisted one at slow and 0.26 at tt, over the limit of 0.25. Removing the parasitic capacitance of the
   assistant's own nodes from the extracted netlist brought it to 0.17, that of the replica DAC nodes to 0.22. A
   larger divider capacitor (10.5 um against 8.93 um) gave 0.22 at slow. Mirrors at L = 0.35 instead of 0.5 gave
   0.20 to 0.22 at every corner, and the degeneration was trimmed to 22 kOhm to centre the step at 1.01 of DAC1's.

R1 and RDAC1 units of two lengths in one array
   The kit's generator draws one length per array, so the RDAC1 strips are swapped into the R1 array after
   generation and keep its pitch, guard ring and end dummies.

Op-amp 1's supply current in the extracted netlist
   The extracted netlist renumbers op-amp 1's devices and holds no resistance, so no probe reads its supply current
   there. The wake decks probe the load gate instead, by its extracted name ``xopamp_nb``, and a row holds it
   within 5 mV of its converting value before the release.

Op-amp 1's common mode still settling at the release on the drawn cell
   On the extracted first integrator, int1's output common mode was 80 to 97 mV off in the last 10 clocks before
   RST fell at slow, against 22 mV on the schematic. Its start-up waveform has the schematic's shape 80 ns later.
   The bottleneck is the bias line IB1: the gates of int1's PMOS sources, about 2.3 pF, fall from VDD at the bias
   block's 6.6 uA, which took 0.5 us at slow before the sources conducted. Three attempts on op-amp 1 itself did not
   help: a load-gate feed of eight units with a diode of four gave 108 mV, ten with five 111 mV, and doubling the
   common-mode sense bypass 95 mV. A 3.5 pF capacitor from an inverted copy of EN now kicks IB1 down by about 1 V
   when EN rises, which gives 28 mV at slow, 14 mV at tt and 6 mV at fast.

Bias kick lost after a short power-down
   The kick capacitor's 0.42/0.5 um pull-up brought KICK only to 1.38 V of 1.71 V in 50 ns of power-down at slow,
   and to 1.67 V in 300 ns. IB1 then fell from 0.90 V instead of 0.68 V at the next wake, op-amp 1's load gate came
   back about 0.2 us later, and its error in the 10 clocks before RST fell read 5.29 mV against the 5 mV row
   (``wake2`` at slow with 50 ns of power-down, before commit 2636ea9). After 150 and 300 ns the same row read
   2.64 and 1.64 mV, and both integrators' common-mode rows held in all three runs. A 2/0.15 um pull-up brings KICK
   within 5 mV of VDD in 50 ns at tt, slow and fast (the bias block with its loads alone), and the 50 and 150 ns
   cases read 1.50 and 1.52 mV, with the waveforms of the 300 ns case. KICK's faster rise lifts IB1 up to 33 mV
   above VDD at slow and 103 mV at fast for a few ns, and IB1 is within 8 mV of VDD at the end of a 50 ns
   power-down. Each short case is a whole ``wake2`` run of 10.2 us, because the mean and swing rows need the
   256 clocks after READY, and the 50 ns case took 944 CPU s at slow with six other runs on the machine.

DAC edge spread from the solver's step grid
   At trtol=10 the ``powerdown`` deck at slow placed the rising D edges 1168 to 1185 ps after the falling clock, as
   the time steps fell, and read 5.69 ps rms over its 21 clocks of conversion against the 5 ps budget. The SR latch
   had settled over 10 ns before the retiming edge and the flop's output moved by less than 1 ps, so the scatter is
   the driver chain's edge placed on the solver's grid, and a cubic fit of the crossing agrees with the linear one
   within 0.5 ps. A copy of the deck at the default trtol read 0.74 ps. The decks keep trtol=10 for their run
   time, so the DAC edge rows at slow have little margin: over 41 clocks ``powerdown`` reads 4.77 ps there, ``wake``
   3.71 ps and ``por_dip`` 3.43 ps, against 0.2 to 1.9 ps at tt and fast (``signoff sim`` of each bench, after
   commit 2636ea9). A late edge of the kind met before (14 ns) still reads thousands of ps.

Power-down bench too short for an edge spread
   With about 21 clocks from READY to EN falling, the ``powerdown`` run at fast had only 5 D edges of one
   direction. EN now falls 20 clocks later, the power-down current's window moved with it, and the bench's post
   gives no spread, which fails its row, below 6 edges of either direction. The post prints nothing rather than
   exiting with an error in that case, because a failed post voids the deck's other rows as well.

Operating point of a whole-circuit deck with a PWL supply
   A long-run copy of the second-wake deck, with the supply as a PWL source that dips after 1.9 us, failed its
   operating point at slow: the matrix was singular at int1's clamp node CMN and switch control INON, gmin and
   source stepping failed, and ngspice fell back to a transient operating point. Its sequencer then never released
   RST, not even before the dip. The same deck with a DC supply converges directly. The deck was not kept, and the
   cause in the circuit (a floating node while EN is low) is not found yet. The ``por_dip`` deck, which also has a
   PWL supply and EN low at the start, converged directly at tt, slow and fast.

Whole-circuit dip run through 256 clocks after READY
   ``por_dip`` now runs on for 257 clocks after READY returns, and holds the mean, the swing ratio and the
   integrators' range to the wake limits. Two first tries failed to give a figure. The first ended 0.25 us early at
   tt, because the detector releases PORB 0.2 us after the supply is back (0.5 us at slow), not at once. The second
   read the return as a second wake and failed at slow, because READY shows for 6 ns as the supply returns, while
   the flops still hold their count, and the wake measurement wants one READY rise. READY there is judged by the
   reset's own rule, which allows it within 4 clocks of the return, so the wake measurement now starts at EN's last
   fall and counts READY only while the sequencer is released. The supply now starts to fall two clocks after the
   first READY. The run is 11.2 us: 254 to 276 CPU s at tt, 237 s at fast and 310 to 366 s at slow with six to eight
   runs on the machine, so at slow it is over the 5-minute budget of a whole-circuit run. After the return,
   READY comes 1.76 us after EN at tt and 2.06 us at slow, because of the detector's delay after the supply returns.
   The ready-time row applies to a wake from EN, so this is recorded and not held to a limit.
   In a later session the same deck at slow took 860 CPU s with six runs on the machine, and the whole-circuit
   runs of the CI run 870 to 1160 s of wall time each; the budget is open as ``ci_time``.

Second harmonic from the drawn DAC1 controls
   On the drawn first integrator the second harmonic at slow and -6 dBFS rose from -80.7 dBc (schematic) to
   -63.8 dBc in ``make sine``. The bitstream's error had an even shape, +0.03 %FS of mean at the tone's peaks and
   -0.05 %FS at its zero crossings, so it followed the bit density. The extracted netlist was cut apart in
   2048-clock copies of the sine deck at slow and -6 dBFS, in ``build/`` only: extracted 62.6 dB and HD2 -63.5 dBc,
   schematic 69.9 dB and -71.7 dBc, every extracted capacitor made equal between the two halves 69.6 dB and
   -71.3 dBc. Making only the DAC1 control nets (D, DB and the four gate drives) equal gave 66.6 dB and -67.1 dBc;
   only op-amp 1's core nets, 61.1 dB and -61.7 dBc; the rest, 62.7 dB and -63.6 dBc; and removing the largest
   single asymmetric coupling (the assistant's gate to op-amp 1's common-mode node), 63.9 dB and -64.1 dBc. So the
   DAC1 controls carried the largest part. Their tracks ran DON, DONB, DBON, DBONB side by side, so each path saw
   different neighbours, up to 18 fF apart, which skewed DAC1's make and break edges against each other; an int1-alone
   run with ideal D and DB gave only 1.9e-4 FS per transition of that kind, which a bit density turns into the even
   error above. The tracks now mirror each other (each control has its complement on one side and a static net on
   the other), which leaves the control nets within about 1.6 fF of each other in the extraction. In the same
   2048-clock copy at tt and -6 dBFS the second harmonic went from -69.8 dBc to -75.5 dBc (67.4 to 67.9 dB), and
   the CI run's worst mean error at +0.25 FS fell from 0.29 to 0.07 %FS. But ``make sine`` at slow and -6 dBFS
   on the new tracks (commit 64359f4) still reads -64.0 dBc and 62.7 dB, so this fix did not remove the harmonic
   at slow, and the rest of it lies in the interplay that only the all-symmetric netlist removed. It stays open
   as ``sine_hd2_extracted``; the tracks stay mirrored.

Error burst in the typical sine run
   ``make sine`` at tt and -6 dBFS on commit 9c065fd read 45.9 dB, against 64.6 dB at -12 dBFS, because of one
   burst of about +1 %FS of mean error over some 100 clocks at 39 to 42.5 us, while the input rose from 0.40 to 0.49
   of full scale. The integrators stayed inside their range (int1 0.66 to 1.17 V in DC runs at +0.45 and +0.5 FS at
   tt, which were clean), the waveforms showed no clipping and no comparator decision near zero, and the ideal loop
   at the measured time constants gives 75 dB on that input. The 2048-clock records did not show it, but the
   4096-clock run on commit 64359f4 reads 47.2 dB again. Its cause is not found; it stays open as
   ``sine_tt_burst``.

CI time on a slower machine
   The clean-clone CI run of commit 5166d5e took 4153 s: 3233 s in the macro's spec check, 563 s in its fault check
   and the rest in the tables, the unit tests and the drawn cell's configuration. In the run of commit 657483e the
   spec check took 2744 s, and its runs, timed from file dates, add up to 20,150 s: 11 ``wake`` runs 7,400 s,
   ``por_dip`` 2,650 s, ``wake2`` 2,430 s, ``por_ramps`` 2,070 s, 30 ``comparator`` samples 1,650 s, ``por_dips``
   1,410 s and ``powerdown`` 950 s. A ``wake`` run at tt now takes 360 s alone and 640 s with eight at once,
   against about 250 s under load before (see the note on whole-circuit runs over 5 CPU minutes). In a 3 us piece
   of it (11,500 time points, 55,000 iterations) device evaluation takes 70% of the time. The sequencer's 410
   kit-cell transistors cost about as much as the rest of the circuit, and ``bypass=1`` saves little on them once
   they are idle: the same piece with RST and READY from ideal sources took 47% less time to load. Tries on the
   3 us piece:

   - ``chgtol=1e-13`` took a third of the iterations off, but PORB was released 10 clocks late and then fell once,
     because the detector's nanoampere nodes lost their accuracy. Not taken.
   - A clock made of the hyperbolic tangent of a sine, with no breakpoints, halved the time points, but the solver
     stepped over each 200 ps edge in one step. Not taken.
   - ``reltol=2e-3`` took 13% off and a 2 ns step limit 4% of the iterations. Not taken, since the mean error is
     read to a few hundredths of a percent of full scale.
   - Huge pages for ngspice's heap (``GLIBC_TUNABLES=glibc.malloc.hugetlb=1``) took 5% off with eight runs at once.
     Not taken, as a setting of the machine rather than of the project.
   - ``trtol=10`` and ``bypass=1`` in ``por_ramps``, ``por_dips`` and ``powerdown``, as ``wake`` and the other
     whole-circuit decks have them, took 23% off each with the same verdicts. Taken. In the comparator's deck KLU,
     gear, ``trtol=10`` and ``bypass=1`` moved three samples' offsets by 0.25 to 1.25 mV, so that deck keeps its
     settings.
   - ``make test`` now builds the tables and runs the unit tests and both configurations side by side.

   The rows themselves fix most of the load: the locked mean error over 8 mismatch samples and the corners need 11
   full ``wake`` runs of 8 us, and the wake, dip and preload rows 7 more of 8 to 11 us. On this machine that is
   over 30 minutes of CI with all eight cores busy. With the changes taken, the clean-clone CI run of commit 28e438d
   took 3250 s, with 2684 s in the spec check and 555 s in the fault check. It stayed open as ``ci_time`` until the
   run of commit 14e10c6 in the note on CI time with the sequencer's checks.

Every sample of the reset test counted as unknown
   The first reset test read 119 to 125 unknowns on every view, the RTL included, while RST and READY printed as 0
   and 1. Icarus 13 returns 1 for ``$isunknown`` of a concatenation such as ``{rst, ready}``, whatever its bits. The
   test now takes the XOR reduction of the two outputs and compares it with X, which gives 0 on the sequencer and
   119 with the power-on reset left out of the flops' reset.

Fault build stopped on an unused synchroniser stage
   The first logic fault drove the counter from the synchroniser's first stage. Yosys then removed the second
   stage and wrote ``assign sync[1] = 1'bx`` for its name, which the SPICE netlister refuses, so the fault's build
   failed and caught nothing. The slip is now written as a designer would make it, a one-bit synchroniser, which
   synthesises cleanly and gives 1856 mismatches on each view.

Clock period handed to ABC in the wrong unit
   Unless told otherwise, the stock flow copies the first ``-period`` of the SDC into ABC's delay target as it
   stands. Our SDC is in nanoseconds and ABC reads picoseconds, so it would have mapped the sequencer for a 25 ps
   clock. ``flow/config.mk`` sets ``ABC_CLOCK_PERIOD_IN_PS`` to 25000.

Empty router and antenna reports on a clean run
   A clean route leaves ``5_route_drc.rpt`` and the router's antenna log empty, so a run that never wrote them
   would read as zero violations too. The flow bench counts the DRC markers against the router's last total of
   violations, runs ``check_antennas`` again on the final database and fails where either line is missing.

Stock flow under a parallel make
   The first clean-clone CI run of the flow bench stopped at once with "No rule to make target 2_1_floorplan.sdc",
   while the same bench had passed on its own. ``make test`` runs with ``-j 4``, and its job server reached the
   flow's own make through MAKEFLAGS, which ran the flow's steps in parallel. The bench now drops MAKEFLAGS and the
   other make variables from the flow's environment, so the flow runs serially, and ``make -j 4 flow`` passes.

CI time with the sequencer's checks
   ``.ci/run`` now prints the CPU time of every process that ``make test`` ran, from the shell's own count, beside
   its wall time. The clean-clone CI run of commit 14e10c6 took 1423 s with nothing else on the machine and 136.4
   CPU minutes in ``make test``, with 1012 s in the macro's spec check and 404 s in its fault check. Its runs, timed
   from file dates, add up to 7,380 s, the longest being ``por_dip`` at slow (348 s) and ``wake`` at slow (316 s)
   with eight runs at once. A ``wake`` run at slow alone took 221 CPU s. The logic bench took 3 s and the flow 79 s
   in that run, and 3.4 and 73 CPU s alone, so together they stay well under 5 CPU minutes. The whole-circuit decks
   and circuits were not changed since commit 28e438d, whose clean-clone run took 3250 s on an earlier session's
   machine, so the CI time depends strongly on the machine that runs it. A machine with two cores would take
   several times as long.

Charge fit on the first transistor record
   The first charge fit on a ``make sine`` record stopped with "int1 does not integrate against DAC1": int1 inverts,
   so its differential output falls as the input rises, and the fit had taken a positive DAC weight for granted. It
   now divides every term by the signed scale, which refers each one to the input whichever way int1 turns, and it
   fails where the input and DAC1 act in the same direction. The input path's few ns of delay then left a
   quadrature fundamental in the residual, which read as 0.02 to 0.04 of a full-scale clock of lasting step without
   any charge lost. The fit takes the input's slope as one more column, and int1's mean over each clock in place of
   its value at the clock's start for the leak, which brings the largest step to 0.003 to 0.006.

Errors that give -80 dBc in the loop
   The ideal loop of ``nyadel/loop.py``, stepped with one error at a time in ``nyadel/model.py`` (no jitter, 16384
   clocks, tone at bin 12, -6 dBFS, seed 0), reaches -80 dBc of second harmonic with a per-transition error of
   2.98e-4 of full scale times one clock period, and -80 dBc of third harmonic with a cubic term of 1.29e-3 (the
   error per clock is that times the cube of the input share). The bare estimate c A^2 / 4 would give 1.59e-3; the
   loop's own third harmonic, about -93 dBc, adds in phase to a positive cubic. ``model.error_for_harmonic`` finds
   both, and ``tests/test_model.py`` holds the per-transition figures to those of the design review (-80, -69.5 and
   -63 dBc at 3e-4, 1e-3 and 2e-3). The ``isi`` rows ``int1_hd2`` and ``int1_hd3`` hold int1's own residual
   harmonics at -80 dBc.

The isi bench against the loop
   The ``isi`` bench drives int1, int2 and the summing network with the ideal loop's bits through the quantizer's own
   retiming flop and drivers, with a 1 MOhm leak across each C1 and 300 kOhm across each C2 so that the open-loop
   integrators do not wander off over 1024 clocks. At slow it reads 1.22e-3 of full scale times a clock per
   transition, against 1.29e-3 in the charge fit of the ``make sine`` record at slow and -6 dBFS, and a cubic term of
   5.5e-3 against 4.7e-3. Its residual's third harmonic (-70.1 dBc) lies within 0.2 dB of the record's, but its
   second harmonic reads -68.4 dBc against -64.9 dBc, 3.5 dB apart, so it misses the 3 dB that was asked of it.
   The coefficient agrees, so most of the gap lies in the bits, not in int1. A charge of 1e-3 at each transition
   gives -69.2 dBc of second harmonic with the bench's bits (the ideal loop at the slow time constants, 1024 clocks
   at bin 3) and -68.3 dBc with the record's own bits, and the record's residual carries 1.2 dB more than its
   per-transition term explains. At fast the ideal loop's bits give only -79 dBc for 1e-3, while the model, which
   lets the error act on the loop, reads -70.6 dBc at fast for -1.15e-3, so the bench's residual understates what a
   per-transition error does in the loop there.
   At tt the bench read 1.0e-4 per transition, where the record reads 6.7e-4. The cause is the solver's, next note.

D edges placed by the solver's truncation tolerance
   At trtol=10, which every whole-circuit deck and the first ``isi`` bench used, a D edge lands within about 9 ps of
   where a tighter tolerance puts it, and the error depends on the circuit around the quantizer. In the ``make sine``
   records and the ``agreement`` bench's whole-circuit runs at tt, D rose 9.0 ps later after the falling clock than
   it fell (826.7 against 817.8 ps); in the ``isi`` bench it rose 7.6 ps earlier (809.6 against 817.1 ps). A rise
   late by t against the fall is t over the clock period of full scale times a clock at each transition, so those
   9 ps are 3.6e-4 per transition against the 2.98e-4 that gives -80 dBc, and the 17 ps between the two benches is
   the gap between the record's 6.7e-4 and the bench's 1.0e-4. At trtol=1 the whole circuit at tt and 0 FS puts D's
   rise and fall 0.3 ps apart and its sinc2 mean moves from 0.00073 to 0.0000, and ``isi`` at tt puts them 0.3 ps
   apart and reads 2.9e-4 per transition, -83.4 dBc of second harmonic and -73.0 dBc of third (against 1.0e-4,
   -84.1 and -72.9 at trtol=10). The record's 6.7e-4 less its 3.6e-4 of solver error is 3.1e-4, which matches. The
   comparator's input is not the cause: ``isi`` with its drive cut from 50 mV to 1 mV moves D's rise by 1 ps.
   (Runs after commit 6c60952: the ``agreement`` bench's wake deck at 0 FS and tt, rerun at trtol=1; ``isi`` at tt at
   both tolerances, and 160-clock copies of it.) ``isi`` and ``make sine`` now run at trtol=1, which took 2.1 times
   the time of trtol=10 on the 160-clock ``isi`` copy (236 against 111 s) and about twice on the wake deck; the
   records in ``doc/long_runs.rst`` were made at trtol=10. The other whole-circuit decks stay at trtol=10, because their rows (means within 2% of full scale, swings, start-up) are not moved by 9 ps.
   At trtol=1 ``isi`` still puts the crossing of D and DB 7.4 and 8.5 ps later on a rise than on a fall at slow
   and fast (2.1 ps at tt), about 3e-4 of a full-scale clock per transition, as large as the whole -80 dBc budget:
   the quantizer's pass gate and inverter balance the two edges at tt only. It is listed as ``dac_edge_skew``. The
   same runs read 1.03e-3 per transition at slow and 2.3e-4 at fast, -68.8 and -87.6 dBc of second harmonic, and
   -72.5 and -75.4 dBc of third (``isi`` at fast, and the ``model`` bench's own ``isi`` run at slow).

A planted slip that moves the model
   Four slips were planted in copies of the project, each moving a figure of the model, and none is caught by a row
   that passes on the present design. Swapping the widths of the quantizer's D pass gate (0.42 and 1.3 um) moves
   ``isi``'s per-transition term at fast from 2.0e-4 to -1.15e-3 of full scale times a clock, and a D output
   inverter of size 1 instead of 4 moves it to -9.2e-4. The model at fast, from those ``isi`` runs with ideal
   op-amps, then reads 69.5 and 70.4 dB of peak SNDR instead of 74.2 dB. But the rows that those figures reach,
   ``sndr_slow``, ``int1_hd2`` and ``int1_hd3``, already miss on the present int1, and ``sndr_typ`` is a stretch
   row that gates nothing. Drawing both DAC2 resistors 100 um short (``tests/faults/sum_dac2_short.patch``, DAC2
   1.6 times too strong) moved the agreement's swing mismatch at fast from 17.7 to 20.7% while the model still took
   the summing network's design ratios. Since the model takes the weights from the ``sum`` block run (next note),
   the same slip moves the model's int2 peaks at 0 FS from 0.14 to 0.20 V up to 0.25 to 0.28 V, and ``agreement``
   at fast reads 0.036 %FS with a swing mismatch of 9.4% (``signoff sim`` of the agreement bench on a patched copy
   of the working tree, after commit 6c60952): the model follows the slip, so the agreement has nothing to catch.
   The fourth slip fed the DAC drivers from the SR latch instead of the retiming flop. The DAC edge then follows the
   comparator's decision about 0.5 ns after the sampling edge, the charge fit reads int1's lag as -0.29 at tt and
   -0.33 at fast, outside the model's range, and the ``agreement`` command fails at both corners: a failed run, not
   a catch.
   A model that takes every term from block runs follows any slip that those runs see, so ``agreement`` catches
   only what the block runs miss. The rows that catch a slip which moves the model are then the model's and
   ``isi``'s own, ``sndr_slow``, ``int1_hd2`` and ``int1_hd3``, and each misses on the present int1 (R18, R26).
   The D pass-gate swap at fast, for one, gives -68 dBc of second harmonic by the -80 dBc figure above, 12 dB over
   ``int1_hd2``'s limit, once that row passes clean. The fault stays open as ``fault_model``.

The model's input gain and summing weights
   The model first took the input path's gain against DAC1 from ``linearity``'s static sweep, 1.000 at every
   corner, while the whole circuit's sinc2 means at -0.4 and +0.25 FS give 0.996, 0.994 and 0.997 at tt, slow and
   fast (CI run of commit fdf4bd1). The charge fit of ``isi`` reads 0.994, 0.991 and 0.995, because it takes DAC1's
   charge as the quantizer's drivers and DAC1's switches deliver it. With the fit's gain, ``agreement`` at tt moves
   from 0.230 to 0.085 %FS (``signoff sim`` of the agreement bench at tt, after commit 6c60952), and the same
   parameters of that CI run give 0.085 and 0.061 %FS at slow and fast in place of 0.315 and 0.097. The feedforward
   weights were the summing network's design ratios in the model's code; the ``sum`` block run now solves the
   summing cell at DC at the corner (0.3672, 0.4619 and 0.1709 of a volt per volt for int1, int2 and DAC2 at tt,
   against 0.3672, 0.4619 and 0.1708 from the drawn resistances), and the model scales its int2 and DAC2 coefficients
   by the measured ratios. The static ratio read 0.6, 1.0 and 0.4% above the fit at tt, slow and fast.
   In the clean-clone CI run of commit 1c018b2, with ``isi`` at trtol=1, ``agreement`` reads 0.048, 0.073 and
   0.061 %FS at tt, slow and fast, but its swing mismatch rose to 16.8, 15.8 and 19.7%, against 13.1, 14.7 and 17.7%
   before. At fast that is 0.3 points under the 20% beyond which no agreement figure is printed: int2's peak at
   -0.4 FS is 0.556 V on the transistors against the model's 0.348 to 0.464 V. Its cause is not found yet.
   On commit 0590502, whose agreement runs the converter core without the sequencer, ``signoff sim`` of the bench
   at fast gave 0.575 V against 0.349 to 0.466 V (23.5%), so no agreement figure, while the sinc2 means agreed
   within 0.0005 of full scale (-0.3986 against -0.3981, 0 against 0.0001, 0.2492 against 0.2490). The core's
   integrators overlay the whole circuit's at tt until the bits part, so this is another draw of the same gap;
   the row stays on the pending list until the model's int2 swing at fast is understood.

Op-amp 2 near VDD at the isi bench's operating point
   With EN high at the operating point, the first ``isi`` runs at slow found op-amp 2 in reset with both outputs
   near 1.44 V, and the bench's 300 kOhm leak across C2 then held int2's virtual ground at VDD after the release.
   The bench now raises EN a quarter period into the run, so the bias starts in the transient as on a wake, and
   every corner starts cleanly. Whether op-amp 2 can reach that state without the leak, on a supply ramp with EN
   already high, was not checked; ``por_ramps`` and ``por_dip`` run such ramps and dips on the whole circuit and
   read no wrong state so far.

Op-amp characterisation sweeps
   A plain ``dc`` sweep of an op-amp in its integrator cell fails Newton at nearly every point, with the common-mode
   loop as the trigger, and ngspice then falls back to an unsettled transient operating point. The ``opamp`` bench
   holds each op-amp's output at a target with a servo on its inputs and solves each of 81 targets with its own
   ``op``, then a 1 Hz AC run for the incremental gain, which the post checks against the slope between neighbouring
   points. Op-amp 1's first-stage current is read from the output slope after input steps of 1 to 400 mV through a
   reference Miller capacitor; against the device currents on the schematic it puts the 10% compression point 4 to
   5% low.

CI time with the loop model
   The clean-clone CI run of commit 282c207 took 2574 s, with 252.9 CPU minutes in ``make test`` against 136.4 on
   commit 14e10c6: 2162 s in the macro's spec check and 406 s in its fault check. Each ``isi`` run simulates about
   28 us of the extracted int1 with int2, the summing network and two quantizers, 540 to 700 CPU s alone, and it
   runs three times for its rows, twice inside ``model`` and three times (256 clocks) inside ``agreement``, which also
   runs three whole-circuit transients at each corner. The run is over the 30 minutes that CI aims at, and stays
   listed as ``ci_time``. In the same run two unit tests of ``nyadel.parameters`` failed, because the delay table's
   folder was bound as a default argument when the module loaded, so the tests' own folder was never read and the
   clean clone's tables did not exist yet; the folder is now looked up at each call.

CI time-outs with sine records beside it
   The clean-clone CI run of commit 761697a took 9839 s and 687.6 CPU minutes in ``make test`` and ended
   ``SIGNOFF FAIL`` on time-outs alone: ``isi`` at every corner (30 minutes), ``model`` and ``agreement`` (45
   minutes), and two of the eight ``wake`` mismatch samples at tt (30 minutes). Two ``make sine`` records at tt ran
   beside it at raised priority the whole time, and the load stood near 20 on eight cores for most of an hour.
   The same benches met their time-outs in the CI run of commit 1c018b2, with nothing beside it. Every row that ran
   met its limit or is on the pending list, and the faults were caught 3 of 3. The configuration now doubles every
   time-out (``patience = 2``). The next clean-clone run is in the note "CI time on a slower machine".

CI time on a slower machine
   A clean-clone run of commit 358b070, with nothing else on the machine, was stopped after 50 minutes, because
   its whole-circuit runs took 800 to 1030 CPU s each, against about 250 s in earlier sessions, and the machine ran
   11 to 20 simulations at once. The first 2.5 us of the ``wake`` deck at tt took 159 CPU s alone, 176 to 191 s
   each with four copies at once, 212 to 239 s with eight and 265 s at a load of 11, so eight cores give about 5.6
   times one lone run and more runs than cores give less. In that run and in the run of commit 761697a, signoff
   started its runs in the order of the rows, so ``isi``, whose rows came last, started about 6660 s into the run
   of 761697a. The ``model`` bench ran the ``isi`` bench's own record again at tt and slow, and the command
   benches ran up to six simulations each on a core that signoff counted as one.

   Solver options did not help: on the same 2.5 us piece, ``vntol=1e-5 abstol=1e-10``, ``maxord=2``, ``itl4=40``,
   ``gmin=1e-11``, a 2 ns step limit, ``trtol=20`` and ``reltol=2e-3`` changed the time by less than 8%, or not
   at all where they cut the iterations. A copy of the deck without the sequencer, for this measurement only, took
   97 CPU s: the sequencer's 650 transistors take about 40% of a whole-circuit run, still while it stands.

   So the longest runs' rows now come from an included file, which signoff reads after the specification's own
   rows and before the project's others, and each command bench runs at most two simulations at a time: its
   ``isi`` record beside its other runs one after another. ``model`` prints the harmonics of its ``isi`` record, which holds ``int1_hd2`` and ``int1_hd3``
   at tt and slow, and the ``isi`` bench runs at fast alone for ``int1_hd2_fast`` and ``int1_hd3_fast``. The
   ``agreement`` bench's transistor runs now use the converter core with RST and READY from sources at the
   sequencer's edges (``benches/agreement.sp``), 279 CPU s against 513 s for the ``wake`` deck at tt. At tt and
   +0.25 FS its integrators overlay the whole circuit's until 1.28 us, where one decision near zero parts the
   bits, and its sinc2 mean is 0.2492 against 0.2496, its integrator peaks within 5% and its D edge spread 1.19
   against 1.57 ps.

   CPU time of each deck in the clean-clone CI run of commit 0501563, with eight to eleven simulations on eight
   cores (sampled from /proc every 10 s): ``wake`` 580 to 727 s, ``wake2`` 763 to 977 s, ``por_dip`` 365 to 905 s,
   ``powerdown`` 259 to 301 s, ``por_ramps`` 429 to 480 s, ``preload`` 650 s, ``por_dips`` 56 to 72 s, a
   ``comparator`` sample 31 to 56 s, the agreement's core runs 269 to 365 s, ``opamp`` 340 to 411 s, the 256-clock
   ``isi`` record 1168 to 1285 s, and the 1024-clock one 3867 to 4103 s at tt and slow and 3544 s at fast. The
   ``isi`` records at trtol=1 are over a third of the whole, and the record at fast, which starts only once every
   run of the specification's own rows has started (2100 s in), ends the spec check. The short power-downs at
   slow run 10.2 us, not the 4 us that the plan asked where the rows allow, because their rows hold the mean and
   swing over 256 clocks after the second READY.

   That run took 6975 s and 743.4 CPU minutes in ``make test`` (5949 s in the macro's spec check and 1015 s in its
   fault check), and ended ``SIGNOFF OPEN`` with every failing item on the pending list and the faults caught 3 of
   3. It is under the 7200 s that CI allows, with little to spare on this machine, and far over the 30 minutes of
   ``ci_time``; CI on commit db70bd7, whose runs were the same, did not finish within its 7200 s.

   A truncation tolerance between 1 and 10 saved no time that was seen on the ``isi`` record (trtol=3 took 2971
   and 3276 CPU s over 1024 clocks at tt and slow with four simulations on the machine; trtol=1 was not timed
   under the same load) and moves its figures (note "isi record without a
   second quantizer"). Leaving out the bench's second quantizer took 28% off the record's CPU time. Commit 738824e
   did that and also gave signoff one core more than the machine (``-j 9``), so that the fault check, which
   shares the cores among its three faults, runs the int2 fault's three ``wake`` runs at once. Its clean-clone
   run took 7740 s and 835.0 CPU minutes in ``make test``: 6375 s in the macro's spec check, and 1354 s in the
   fault check, whose last 1320 s ran beside the next commit's CI. The whole-circuit runs took 20 to 50% more
   CPU time than in the run of 0501563 (``wake`` 720 to 965 s, ``wake2`` 758 to 1120 s, ``por_dip`` 977 to
   1207 s, ``por_ramps`` 610 to 713 s), and the load averaged 9.1 to 14.5 over each 500 s of the first 3500 s,
   against 8.1 to 12.5: the ninth run, beside the ``model`` and ``agreement`` commands that each ran their
   ``isi`` record beside their other runs, loaded the machine further past its cores. Whether the machine itself
   ran slower that day was not measured. The ``isi`` record at fast started 2557 s in and took 3161 CPU s, against 2313 s with
   six or seven simulations on the machine, and ended the spec check. The verdicts and figures were those of the
   run of 0501563 within the ``isi`` record's change (model 65.0 dB at slow and 70.4 dB at tt, agreement 0.012
   and 0.024 %FS at tt and slow, 21.3% swing mismatch at fast, D edges at most 4.77 ps).

   Commit fefe780 runs the ``model`` and ``agreement`` commands one simulation at a time, the ``isi`` record
   first, so that signoff's count of runs is the count of simulations, and keeps ``-j 9``. Its clean-clone CI run
   had not ended when this note was written, so its time is not known here. The clean-clone CI run of commit
   3917247, with the same commands and the power-on reset's new rows, took 3917 s and 440.5 CPU minutes in
   ``make test``: 3326 s in the macro's spec check and 580 s in its fault check, with nothing else on the machine.

isi record without a second quantizer
   The ``isi`` bench had a second quantizer on its own clock gate sampling SUMP and SUMN, for the comparator's
   kickback on the summing node. Its kickback reaches int1 only through the summing resistors at int1's output,
   which op-amp 1 drives, and not at int1's virtual ground. Over 256 clocks at slow (runs after commit db70bd7 on
   the netlists of CI run 0501563, three or four simulations on eight cores), the bench without it read 1.081e-3
   of full scale times a clock per transition against 1.083e-3, a cubic term of 5.08e-3 against 5.05e-3, -68.6
   against -68.8 dBc of second harmonic and -69.9 against -69.4 dBc of third, and took 979 CPU s against 1361 s:
   the second comparator, regenerating on the small summing-node signal, cost 39% more. It is left out. Over 1024
   clocks the bench without it read, at tt, slow and fast, 2.71e-4, 1.017e-3 and 2.40e-4 per transition (2.90e-4,
   1.032e-3 and 2.29e-4 with it, in CI run 0501563), cubic terms of 3.30e-3, 4.49e-3 and 2.23e-3 (3.36e-3, 4.37e-3
   and 2.21e-3), -84.4, -69.2 and -87.3 dBc of second harmonic (-84.3, -68.5, -87.7) and -73.4, -71.4 and -75.3 dBc
   of third (-73.1, -72.8, -75.5), in 2307 to 2467 CPU s each with six or seven simulations on the machine.

   These differences lie inside the spread that the solver's own settings give. At trtol=3 the bench with the
   second quantizer read 2.23e-4 per transition at tt and -89.8 dBc of second harmonic (2.90e-4 and -84.3 dBc at
   trtol=1), and at slow 1.013e-3, a cubic term of 5.15e-3 and -70.3 dBc of third harmonic (1.032e-3, 4.37e-3 and
   -72.8 dBc); at trtol=10, 1.02e-4 at tt and, at slow, 1.216e-3, 5.48e-3 and -69.7 dBc. A 2 ns step limit in
   place of 1 ns moved the 256-clock figures at slow by 20% (8.6e-4 per transition, cubic 4.04e-3). So int1's
   harmonic figures are known to a dB or two, and its per-transition term to some 20%, not better; no run at a
   tolerance below 1 has shown where they converge. Neither was seen to save time: the 1024-clock runs at trtol=3
   took 2971 and 3276 CPU s at tt and slow with four simulations on the machine (trtol=1 was not timed under the
   same load), and the 256-clock run with the 2 ns step limit took 994 CPU s against 979 s with 1 ns. The steps
   are 10 to 20 ps wide for about 1.5 ns after each clock edge, where the step limit does not bind.

Budgets of the plan not met yet
   These misses break no row of the specification so far, and each was measured on the block's own benches:
   op-amp 1 has 57.0 to 57.3 dB of DC gain at tt, slow and fast against 60 dB (the ``opamp`` bench on the drawn
   cell), because the 28.6 kOhm next-stage load limits its second stage; its input pair needs 0.64 V of source-gate voltage at ss, 1.71 V and -40 C against 0.60 V;
   the assistant OTA's four 25 uA sources draw 0.18 mW at tt against 0.07 mW, the price of a step within 5% of
   DAC1's at every corner; op-amp 2 has 48.3 to 49.7 dB of DC gain. R1's series gate, 580 Ohm at slow against 1% of R1,
   no longer counts, because it sits at VCM and both paths carry one.
