Long runs
=========

These runs are too long for CI, so they are made by hand with ``make sine`` and ``make crossings`` and recorded
here with the commit they ran on. Failures stay in the record.

Coherent sine on the whole circuit
----------------------------------

``make sine`` runs the whole circuit on transistors from EN with a coherent differential sine, skips 64 clocks
after READY, and takes the bitstream over the next 4096 clocks (``nyadel.spectrum``: Hann window, tone at bin 3,
29.3 kHz, so that the second and third harmonics fall in the 200 kHz band). Devices are silent in a transient, so
these figures carry quantization noise and distortion but no thermal noise.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Input
     - SNDR
     - HD2
     - HD3
   * - commit d26bb11, first integrator on its schematic
     - slow
     - -6 dBFS
     - 69.9 dB
     - -80.7 dBc
     - -79.7 dBc
   * - commit d26bb11, first integrator on its schematic
     - slow
     - -12 dBFS
     - 62.1 dB
     - -76.8 dBc
     - -69.7 dBc
   * - commit d26bb11, first integrator on its schematic
     - tt
     - -6 dBFS
     - 70.3 dB
     - -77.0 dBc
     - -74.0 dBc
   * - commit d26bb11, first integrator on its schematic
     - tt
     - -12 dBFS
     - 66.0 dB
     - -80.8 dBc
     - -78.6 dBc
   * - commit f4c7aff, first integrator extracted
     - slow
     - -6 dBFS
     - 62.7 dB
     - -63.8 dBc
     - -75.3 dBc
   * - commit f4c7aff, first integrator extracted
     - slow
     - -12 dBFS
     - 60.4 dB
     - -66.1 dBc
     - -79.3 dBc
   * - commit 9c065fd, first integrator extracted
     - tt
     - -6 dBFS
     - 45.9 dB
     - -52.7 dBc
     - -52.9 dBc
   * - commit 9c065fd, first integrator extracted
     - tt
     - -12 dBFS
     - 64.6 dB
     - -72.8 dBc
     - -78.1 dBc
   * - commit 9c065fd, first integrator extracted
     - slow
     - -6 dBFS
     - 62.4 dB
     - -63.7 dBc
     - -74.5 dBc
   * - commit 9c065fd, first integrator extracted
     - slow
     - -12 dBFS
     - 61.5 dB
     - -64.8 dBc
     - -73.0 dBc
   * - commit 64359f4, first integrator extracted, DAC1 control tracks mirrored
     - tt
     - -6 dBFS
     - 47.2 dB
     - -54.4 dBc
     - -54.9 dBc
   * - commit 64359f4, first integrator extracted, DAC1 control tracks mirrored
     - slow
     - -6 dBFS
     - 62.7 dB
     - -64.0 dBc
     - -71.4 dBc
   * - commit d385b8f, first integrator extracted
     - tt
     - -6 dBFS
     - 67.9 dB
     - -74.6 dBc
     - -72.8 dBc
   * - commit d385b8f, first integrator extracted
     - tt
     - -12 dBFS
     - 69.0 dB
     - -82.0 dBc
     - -74.3 dBc
   * - commit d385b8f, first integrator extracted
     - slow
     - -6 dBFS
     - 62.7 dB
     - -64.5 dBc
     - -70.5 dBc
   * - commit d385b8f, first integrator extracted
     - slow
     - -12 dBFS
     - 60.1 dB
     - -67.1 dBc
     - -75.7 dBc

On the extracted first integrator the second harmonic at slow rose by 17 dB, to -63.8 dBc at -6 dBFS, and it sets
the SNDR. Commit f4c7aff still had op-amp 2's 60 mV common-mode offset at slow; on commit 9c065fd, with op-amp 2
repaired, the second harmonic reads the same, -63.7 dBc. Shorter copies of the deck with parts of the extracted
capacitance made symmetric put the largest share on the DAC1 control tracks (see the design note "Second harmonic
from the drawn DAC1 controls"), which now mirror each other. On commit 64359f4, with the mirrored tracks, the
second harmonic at slow and -6 dBFS still reads -64.0 dBc, so the tracks were not its cause, or not the whole
of it. This is open as ``sine_hd2_extracted``.

The run at tt and -6 dBFS on commit 9c065fd reads 45.9 dB because of one burst of about +1 %FS of mean error over
some 100 clocks, while the same record at -12 dBFS reads 64.6 dB. On commit 64359f4 the same case reads 47.2 dB, so
the loss at tt and -6 dBFS repeats. Its cause is not found (``sine_tt_burst``).

The -12 dBFS cases of ``make sine`` on commit 64359f4 were stopped before they ended, to leave the machine to the
CI run, and have no figures.

The four records of commit d385b8f were made side by side, one process each, with the power-on reset as it is now.
The record at tt and -6 dBFS reads 67.9 dB with no burst, where commits 9c065fd and 64359f4 read 45.9 and 47.2 dB.
The power-on reset changed in between, and the cause of the burst on those commits was not found.

With the first integrator on its schematic (commit d26bb11), the third harmonic at slow misses the project's goal of -80 dBc at -12 dBFS by 10 dB, and meets it at -6 dBFS
only within 0.3 dB. It is not a static nonlinearity of the input path. With the input gate on the virtual-ground
side, the ``linearity`` bench reads the path's bow as -95 dBc of third harmonic at slow, and the harmonic is
larger at -12 dBFS than at -6 dBFS, where a static curve would give the reverse.

The ideal loop of ``nyadel/loop.py``, fed the same tone over the same record, reproduces the loss once it is given
the integrators' time constants that ``wake`` measures. With the design values it reads 69 to 71 dB and -82 to
-88 dBc at -12 dBFS over three starting phases, and 74 to 77 dB and -87 to -89 dBc at -6 dBFS. With int1 and int2
at 1.16 and 1.06 of their design values (as measured at tt) it reads 63 to 66 dB and -78 to -83 dBc at -12 dBFS,
and at 1.49 and 1.35 (as measured at slow) 63 to 66 dB and -78 to -83 dBc, with -78 dBc at -6 dBFS. The
first integrator integrates 16% slowly even at tt, because op-amp 1's virtual ground follows the output ramp: at
a 45 to 57 MHz unity-gain frequency the ramp of a DAC step leaves some 50 mV of differential error at X against
0.5 V of drive (see the ``assist`` plot in the README). At slow the passives add another 27%.

So the remaining distortion and the SNDR loss at -12 dBFS come from loop coefficients that move with the RC
corner and with op-amp 1's bandwidth, not from a nonlinear element. Note too that a 4096-clock record holds the
ideal loop's own pattern harmonics within 2 to 8 dB of the goal at -12 dBFS. The attempts so far:

1. The input gate moved to the virtual-ground side of R1, with matching gates in the DAC1 branches: the third
   harmonic at -6 dBFS and slow went from -59 dBc (before this work) to -79.7 dBc in the run above.
2. The assistant's tail raised from 15 uA to 25 uA a side, in the same run, so that op-amp 1 handles less
   of each DAC step at slow. The run cannot separate its effect from the first attempt's.
3. The ideal loop at the measured time constants, above, which points at the coefficients.

Removing the mechanism needs the first integrator's RC product held near its design value at every corner (a
trimmed or tracking C1) or an op-amp 1 fast enough that its virtual ground stays within a few millivolts, and
the loop model will have to carry both. It stays open in ``signoff/pending`` as ``sine_hd3_slow``.
int1's charge balance, below, later put the third harmonic of the extracted cell in an odd charge error of int1
itself, which op-amp 1's handling of each DAC step sets (R26), so the coefficients are only part of it.

int1's charge balance
---------------------

``make sine`` also saves both integrators' differential outputs, the DAC bit and the input, and ``nyadel.charge``
fits int1's step over each clock (rising edge to rising edge) to the input's mean over that clock, the DAC1 level
set within the clock and the two before it, and int1's own output. The fit's DAC weights add up to int1's step
for one full scale over one clock, which sets the unit of every term. What the linear fit leaves is int1's charge
error, referred to the input, and its components at two and three times the tone are the harmonics that int1's
charge delivery adds to the bitstream. Two more terms then take up that error: a constant charge at every DAC1
transition (``isi_per_transition``, in full scale times one clock period, positive when it acts as a positive
input) and a term in the cube of the input (``int1_cubic``). A lasting step in the running sum of what is left
would be charge that R1 or DAC1 did not deliver, the signature of the burst on the older commits.

.. list-table::
   :header-rows: 1

   * - Record (commit d385b8f)
     - Per transition
     - Cubic
     - Residual HD2
     - Residual HD3
     - Left after both
     - Lag
     - int1 time constant
     - Largest step
   * - tt, -6 dBFS
     - 6.7e-4
     - 3.2e-3
     - -75.3 dBc
     - -73.7 dBc
     - -89.8 / -96.6 dBc
     - 0.178
     - 1.183
     - 0.012
   * - tt, -12 dBFS
     - 6.1e-4
     - 7.5e-3
     - -87.1 dBc
     - -78.0 dBc
     - -90.6 / -95.4 dBc
     - 0.178
     - 1.183
     - 0.007
   * - slow, -6 dBFS
     - 1.28e-3
     - 4.7e-3
     - -64.9 dBc
     - -70.2 dBc
     - -82.3 / -93.1 dBc
     - 0.241
     - 1.519
     - 0.016
   * - slow, -12 dBFS
     - 1.30e-3
     - 5.2e-4
     - -67.4 dBc
     - -82.5 dBc
     - -82.6 / -86.4 dBc
     - 0.242
     - 1.517
     - 0.011

In every record the residual's harmonics sit within 1 dB of the bitstream's at -6 dBFS, so int1's charge delivery
sets the distortion, and the two terms remove it. The per-transition term is the second harmonic's source, about
twice as large at slow as at tt, and the third harmonic follows the cubic term. At -12 dBFS the cube of the input
is small and its coefficient is poorly fitted. The largest lasting step of the running sum is 0.016 of a
full-scale clock, against 0.94 for the burst met before, so no charge went missing in these records.

The model against the transistor sine
-------------------------------------

The ``model`` bench prints, beside its sweep, the same four cases as the records: 4096 clocks with the tone at bin 3,
averaged over four records of different phase, from block runs at the corner on the same circuit (``signoff sim
signoff/nyadel.toml model`` at slow and tt on the tree that followed commit d385b8f).

.. list-table::
   :header-rows: 1

   * - Case
     - SNDR, transistors / model
     - HD2, transistors / model
     - HD3, transistors / model
   * - slow, -6 dBFS
     - 62.7 / 63.6 dB
     - -64.5 / -65.3 dBc
     - -70.5 / -72.8 dBc
   * - slow, -12 dBFS
     - 60.1 / 61.7 dB
     - -67.1 / -65.8 dBc
     - -75.7 / -76.4 dBc
   * - tt, -6 dBFS
     - 67.9 / 70.4 dB
     - -74.6 / -79.2 dBc
     - -72.8 / -72.8 dBc
   * - tt, -12 dBFS
     - 69.0 / 65.7 dB
     - -82.0 / -78.5 dBc
     - -74.3 / -78.8 dBc

At slow every figure agrees within 1.6 dB. At tt the model's second harmonic at -6 dBFS is 4.6 dB low, because the
``isi`` bench at tt reads a per-transition term of 1.0e-4 where the record's charge fit reads 6.7e-4 (see the
design note "The isi bench against the loop"); with the record's own term the model reads 68.6 dB and -71.3 dBc.
At -12 dBFS one record's figures scatter with the tone's phase: over 16 phases the model reads 62.2 to 68.5 dB,
-82.1 to -73.3 dBc of second and -87.9 to -73.4 dBc of third harmonic, which holds the record's harmonics and sits
0.5 dB below its SNDR.

The tt gap was the solver's: every deck above ran at trtol=10, which places D's rise against its fall 9 ps off in
the whole circuit and 8 ps the other way in ``isi`` (design note "D edges placed by the solver's truncation
tolerance"). With ``isi`` at trtol=1 and the model's input gain and summing weights from block runs, the model reads
(``signoff sim signoff/nyadel.toml model`` at slow and tt on the tree that followed commit 6c60952):

.. list-table::
   :header-rows: 1

   * - Case
     - SNDR, transistors (trtol=10) / model
     - HD2, transistors (trtol=10) / model
     - HD3, transistors (trtol=10) / model
   * - slow, -6 dBFS
     - 62.7 / 64.5 dB
     - -64.5 / -66.8 dBc
     - -70.5 / -74.7 dBc
   * - slow, -12 dBFS
     - 60.1 / 61.1 dB
     - -67.1 / -66.7 dBc
     - -75.7 / -75.7 dBc
   * - tt, -6 dBFS
     - 67.9 / 69.8 dB
     - -74.6 / -76.3 dBc
     - -72.8 / -73.0 dBc
   * - tt, -12 dBFS
     - 69.0 / 66.2 dB
     - -82.0 / -75.7 dBc
     - -74.3 / -78.8 dBc

The records carry the solver's 3.6e-4 of a full-scale clock per transition, so the two columns are no longer taken
at the same accuracy, and the comparison waits for records at trtol=1 (``make sine`` now runs there). It stays
open as ``isi_against_record``.

Blocks at the crossed corners
-----------------------------

``make crossings`` runs each block's shortest bench, and the whole circuit for the summing network and the
sequencer, at four corners that the specification's three do not cover (``long/nyadel_crossings.toml``): ss at
1.71 V and 85 C with high passives (ss_hot), ff at 1.71 V and -40 C with low passives (ff_cold), and tt at 1.8 V
and 27 C with high and with low passives. The run below was made on commit c57c323, with the first integrator
extracted from its layout. Every project and specification row that the benches print was met, except
``opamp1_current_at_release``, which no bench can measure on the extracted cell (see ``signoff/pending``).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold
     - tt, high passives
     - tt, low passives
   * - Bias current (uA)
     - 9.23
     - 9.89
     - 8.16
     - 12.73
   * - int1 phase margin (deg) / unity gain (MHz)
     - 86.1 / 36.9
     - 87.0 / 53.7
     - 88.1 / 35.7
     - 84.9 / 59.0
   * - int2 phase margin (deg) / unity gain (MHz)
     - 92.0 / 45.3
     - 90.5 / 73.3
     - 92.9 / 44.1
     - 90.1 / 79.6
   * - Assistant step over DAC1's
     - 1.078
     - 0.967
     - 1.025
     - 0.993
   * - Assistant residual charge over unassisted
     - 0.189
     - 0.178
     - 0.245
     - 0.183
   * - Comparator offset (mV)
     - -0.25
     - 0.75
     - 0.00
     - 0.00
   * - Reset rising trip (V)
     - 1.684
     - 1.686
     - 1.685
     - 1.685
   * - ``por`` and ``por_ramps`` invalid cases
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Ready time (us)
     - 1.470
     - 1.470
     - 1.470
     - 1.470
   * - Mean error at +0.25 FS (%FS)
     - 0.13
     - 0.29
     - 0.15
     - 0.13
   * - Swing ratio
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - int1 output range (V)
     - 0.73 to 1.09
     - 0.49 to 1.34
     - 0.72 to 1.10
     - 0.48 to 1.34
   * - Worst CM error around the release, int1 / int2 (mV)
     - 14.4 / 8.3
     - 19.1 / 10.1
     - 12.8 / 9.0
     - 16.7 / 10.3
   * - Active power (mW)
     - 1.27
     - 1.33
     - 1.19
     - 1.80

Two figures have little margin. The assistant's residual charge at tt with high passives reads 0.245 against the
limit of 0.25, the closest of any corner, and its cause has not been separated yet. With
low passives int1 reaches 1.34 V, 60 mV inside the 1.4 V bound of the swing measurement, because the integrators'
time constants are 11% short there. No case failed, so no row was added for the crossings.

The power-on reset changed with commit 183d103, and its ``por``, ``por_enable`` and ``por_ramps`` benches ran
again at the four crossings on commit e5daabe. The rising trip read 1.6887 to 1.6892 V at ss_hot, ff_cold and
tt with high and low passives, the trip plus one step at most 1.700 V, no ramp case was invalid, and PORB stayed high after every enable at 1.71, 1.8 and 1.89 V and -40, 27 and 85 C. The
detector drew 1.42, 1.70, 1.45 and 1.90 uA while enabled. The whole circuit was not run at the crossings on that
commit.

The whole circuit's return from deeper dips
-------------------------------------------

CI runs the whole circuit through the 1 us dip to 0.7 V (``por_dip``), and the logic, clock gates and bias alone
through the dips to 0.7, 0.3 and 0 V (``por_dips``). ``make dips`` runs the whole circuit's ``por_dip`` deck at the
two deeper dips at tt, slow and fast. The run below was made on the tree of commit 2b9a468, whose deck runs for 11.3 us,
which the 0 V dip at slow needs (its READY comes 0.35 us later than at tt). Every case was valid: READY
fell and rose as the reset's rule asks, and the 256 clocks after the return's READY met the wake limits.

.. list-table::
   :header-rows: 1

   * - Corner
     - Dip
     - Ready after EN returns
     - Mean error
     - Swing ratio
     - Integrator range
   * - tt
     - 0.3 V
     - 1.736 us
     - 0.17 %FS
     - 1.000
     - 0.65 to 1.18 V
   * - tt
     - 0 V
     - 1.726 us
     - 0.17 %FS
     - 1.000
     - 0.66 to 1.18 V
   * - slow
     - 0.3 V
     - 2.062 us
     - 0.31 %FS
     - 1.000
     - 0.75 to 1.11 V
   * - slow
     - 0 V
     - 2.076 us
     - 0.31 %FS
     - 1.000
     - 0.77 to 1.09 V
   * - fast
     - 0.3 V
     - 1.635 us
     - 0.11 %FS
     - 1.000
     - 0.47 to 1.34 V
   * - fast
     - 0 V
     - 1.626 us
     - 0.10 %FS
     - 1.000
     - 0.49 to 1.32 V

The ready time after a dip counts from EN's return, which follows the supply, and includes the detector's delay
before it releases PORB. At slow it is over 2 us; the ready-time limit applies to a wake from EN with the supply
in range, so it is recorded here and not held to that limit.
