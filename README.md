# Nyadel

Nyadel is a second-order, one-bit continuous-time delta-sigma modulator hard macro on SKY130.
Clocked at 40 MHz it digitises a 200 kHz channel at an oversampling ratio of 100, for the received-power monitor of a burst-mode optical-link transceiver.
Its bitstream feeds an on-chip decimator.
Between bursts it powers down, and it is converting again within 2 us of EN rising.

The loop filter is an active-RC CIFF chain with NRZ resistive feedback DACs, passive feedforward summing at the quantizer and a direct DAC path (DAC2) that restores the loop for half a clock of excess delay.
The first integrator carries an assistant OTA with Gm = 1/R1, fed by a replica of the feedback DAC, which supplies the DAC current steps so that the op-amp only handles the residue.
R1's series gate sits on the virtual-ground side of R1, where it always sees VCM, and each DAC1 branch carries an identical gate, so the input and DAC paths into the virtual ground match.
Full scale is ±0.5 V differential around 0.9 V, set by VREFP and VREFN.

```
            R1 20k        C1                 R2 100k      C2
  INP/INN --/\/\--+--||--+          +-------/\/\--+--||--+
                  |      |          |             |      |
        DAC1 ---/\/\-- [op-amp 1]---+---+    [op-amp 2]--+--+
       (RDAC1 20k)  [assistant OTA] |   |                   |
        replica DAC ----^           |  40k               31.8k
                                    |   |                   |
                                    |   +-----> SUM <-------+
                                    |            ^
                          DAC2 86k -+------------+
                                                 |
                  StrongARM -> SR latch -> falling-edge flop -> D, DB -> DAC1, replica, DAC2
                                                               \-> DOUT
  bias (beta multiplier), power-on reset, wake-up sequencer (kit cells), clock gate
```

## Loop design

We start from a second-order NTF with both zeros at DC and an out-of-band gain of 1.5,
(1 - z^-1)^2 / (1 - 1.2247 z^-1 + 0.4413 z^-2), and map it to continuous time for NRZ pulses that start half a period after the sampling edge.
That delay is fixed, because a kit flip-flop on the falling clock edge retimes the comparator's decision before it reaches the DACs.
Matching the sampled pulse responses of the two integrators and of the direct path to 1 - 1/NTF gives the weights below (`nyadel/loop.py` derives them).

| Path | Normalised weight | Circuit |
|---|---|---|
| First integrator | 1 / (s Ts) | R1 = RDAC1 = 20 kOhm, C1 = 1.25 pF, so R1 C1 = Ts = 25 ns |
| Second integrator | 1 / (4.5 s Ts) | R2 = 100 kOhm, C2 = 1.125 pF |
| Int1 into the sum | k1 = 0.7753 | 40.0 kOhm a side |
| Int2 into the sum | k2 = 0.2166 | 31.8 kOhm a side |
| DAC2 into the sum | k0 = 0.3606 | 86.0 kOhm a side, including its switch |

In the ideal loop the integrator outputs stay within about ±0.6 V differential for sine inputs up to -3 dBFS, which leaves 0.3 V to each rail at 1.71 V.
Both integrators invert, so int1 enters the summing node crossed.
The quantizer only sees the sign of the summing node, so only the ratios of the three conductances matter.

## The assistant

A DAC1 edge steps the current into the first integrator's virtual ground by about 23 uA a side.
Without help, op-amp 1 has to supply that step at its output within a nanosecond, and its virtual ground moves until it does.
The assistant OTA sees the same edge through a replica DAC and puts the step straight into the integrator's outputs, so the op-amp handles only what is left.
The `assist` bench steps DAC1 on the drawn first integrator and then brings the same current step in through R1, which the assistant does not see.
At slow the op-amp's charge in the first 2 ns falls to 0.19 of the unassisted one, and the virtual ground's peak in that time from 46 mV to 21 mV (the `assist` run at slow of the CI run in Results).

![Virtual ground and op-amp 1 current after a DAC1 edge, with and without the assistant](doc/assist_vg.png)

The plot is made by `make figures` (`tools/plot_assist.py` on one `assist` run at slow).
Later in the half clock both cases drift together, because the op-amp also feeds the next stage's load as the output ramps.

## Wake-up

While EN is low the bias is off, the clock is gated, every DAC and input switch is open, and the integrators are held in reset.
When EN rises the bias starts at once, the sequencer synchronises EN with two flops, holds RST for 40 clocks and raises READY 16 clocks after RST falls.
The bias block also kicks int1's bias line down by about 1 V as EN rises, through a 3.5 pF capacitor that recharges within 50 ns of EN falling, so a wake after a short power-down starts as fast as one after a long power-down (the `wake2` runs at slow after 50, 150 and 300 ns).
READY therefore rises on the 59th rising clock edge after EN, 1.47 us after it at 40 MHz, at tt, slow and fast and at 1.71 V and 85 C (the `wake` runs).
A power-on reset holds the sequencer in reset while the supply is low, because its flops would otherwise keep or invent a count.
While EN is high a level detector compares a poly divider of VDD with VCM and trips at about 1.689 V rising, with about 10 mV of hysteresis, above the lowest supply at which the whole circuit still converts (1.68 V at slow); it draws about 1.6 uA at tt and 2.1 uA at fast. Over 20 fixed-seed mismatch samples its rising trip has a sigma of 2.7 mV at slow.
The comparator's mirror waits at VCM while EN is low, so after an enable it settles from the side that reads a good supply, and an enable anywhere from 1.71 to 1.89 V never pulls PORB low (the `por_enable` bench at tt, slow and fast, at -40, 27 and 85 C).
A reference-free RC detector covers power-up while EN is low.
With EN high the detector needs VCM at 0.9 V, so hold EN low until VCM is up.
On a 100 us supply ramp with EN tied high and VCM rising with it as half the supply, the RC delay alone released PORB at 0.90 V at tt, 1.07 V at slow and 0.74 V at fast, and READY would follow 59 clocks later on a supply that cannot convert; with VCM present PORB is released at the trip.
A dip below the falling trip resets the sequencer, and READY falls within 4 clocks.
An enable at a supply below the trip releases the sequencer for about 0.3 us at 1.60 V, until the comparator has decided, far short of the 43 clocks before RST falls; the `por_ramps` bench enables the macro at 1.60 V and holds READY low throughout.
After the supply returns, the detector releases the sequencer 0.15 to 0.20 us later at tt, 0.29 to 0.32 us at slow and 0.10 to 0.14 us at fast (the `por_dips` runs), and READY follows 59 clocks after that; the `por_dip` bench holds the whole circuit to the wake limits of mean, swing and range over the 256 clocks after that READY, which comes 1.68, 1.84 and 1.63 us after the supply returns at tt, slow and fast.
The figures of this section come from `signoff sim` runs of the benches it names on commit 183d103, and those of the VCM ramp from the `por` bench of commit 8f2d852.
The sequencer's clock stops once READY is high.

## The sequencer on its own

The sequencer is checked apart from the circuit as well.
The `logic` bench drives its gate-level netlist (`build/nyadel_seq.v` on the kit's Verilog cell models, read as functional with a unit delay in each flop) and its RTL in Icarus, each beside a reference model of the sequence written from its description.
In the reference, RST and READY reset as soon as EN or PORB is low, with or without a clock, and once both are high RST falls on the 43rd rising clock edge and READY rises on the 59th, counting the edge that captures the release as the first.
A release within 0.5 ns of a clock edge may be captured on that edge or the next one, and from the capture on every event must fall on its exact edge, so a count that is one clock off is never excused.
The stimulus comes from a fixed seed: random EN and PORB sequences with pulses from one clock to 900 clocks, runts of 2 to 20 ns, edges 1 ns, 0.2 ns and 10 ps before and after a clock edge and on it, a run that stays enabled for over 10,000 clocks while the clock stops and restarts, and wakes with the macro's own clock gate, which stops the clock at READY.
The bench fails when it falls short of its stimulus (for example fewer than 30 releases near a clock edge), and `tests/test_logic.py` runs it on copies of the RTL with one slip each, every one of which it must catch.
The reset test starts every flop unknown, with EN high from time zero and PORB released later, and again with EN rising after PORB, and counts each unknown on RST or READY after PORB's release.

The `flow` bench takes the RTL through the stock OpenROAD flow on sky130hd (`flow/config.mk`, a 70 um square die), repairing at the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate and 0.1 ns of hold margin.
A short OpenSTA script of ours (`flow/final_checks.tcl`) then reads the routed design with the flow's extracted parasitics at both corners and prints each corner's worst setup and hold slack, and checks antennas again.
The bench adds the router's DRC markers, the antenna violations and the final report's slew, capacitance, fanout, setup and hold violation counts into `violations`.
EN and PORB are false paths, because they only reach the flops' resets and at their release every flop but the synchroniser's first stage already holds its reset value at D. RST and READY drive analog switches and carry a load but no output delay.
Both corners use the flow's one extraction, with no separate minimum and maximum RC.

## Loop model

The peak SNDR is judged on a model of the loop, because a transistor sine record long enough for it takes over an hour on one core.
`nyadel/model.py` steps the loop one clock at a time in two pieces, before and after the DAC edge, with each piece solved exactly as `nyadel/loop.py` solves the ideal loop.
Every figure it uses is measured at the same corner on the corner's own netlist, by block runs that the `model` bench makes before its sweep:

| Model term | Block run |
|---|---|
| int1's and int2's time constants, int1's lag (the share of each DAC step's effect that arrives a clock late), the DAC edge after the sampling edge | `isi` |
| DAC1's charge error at each transition, int1's odd error (cube of the input), input-referred offset, the input's gain against DAC1 | `isi` |
| Each op-amp's input error against its output (finite gain) and its clipping levels | `opamp` |
| int1's largest output slope, from op-amp 1's largest first-stage current over its small-signal gm and the loop's unity-gain frequency | `opamp`, `loop1` |
| Input path's static bow | `linearity` |
| int1's, int2's and DAC2's weights at the summing node, DAC2 with its switches | `sum` |
| Comparator offset, and the input below which a decision misses the retiming edge | `comparator`, the delay table of `make tables` |
| Input-referred noise, as a seeded random sequence | `noise` (an estimate from `.noise`) |
| DAC edge jitter, 5 ps rms | fixed |

The input's gain against DAC1 is the charge fit's, which takes DAC1's charge as the quantizer's drivers deliver it; `linearity`'s static ratio read 0.4 to 1.0% above it and above the transistors' means.
The `sum` block run solves six copies of the summing cell at DC, and the model scales its DAC2 and int2 coefficients by their measured weights over int1's, against the ratios that the loop's design asks.
The assistant has no term of its own: its effect on int1's time constant, lag and charge errors is in what `isi` measures, because `isi` runs the drawn int1 with its assistant on the loop's own bits.
The model sweeps a coherent sine from -40 dBFS into overload over 16384 clocks with a Hann window, averaging four records of different phase at each amplitude, and prints the peak SNDR and the harmonics at -6 dBFS.

The `isi` bench runs int1, int2 and the summing network without the loop.
The quantizer cell produces D and DB through its own retiming flop and drivers from a drive that holds each bit of the ideal loop's pattern for a -6 dBFS sine over 1024 clocks, computed at the corner's integrator time constants.
Bench-only resistors across C1 and C2 keep the open-loop integrators from wandering.
It runs, as `make sine` does, at a truncation tolerance of trtol=1, because at the trtol=10 of the other whole-circuit decks the solver places D's rise and fall up to 9 ps apart, 3.6e-4 of a full-scale clock at each transition.
`nyadel/charge.py` fits int1's step over each clock to the input, the DAC levels around it and int1's own output, and what the fit leaves is int1's charge error, referred to the input.
Its second and third harmonics against the tone are the rows `int1_hd2` and `int1_hd3`, and two more terms of the fit, a constant charge at each DAC transition and the cube of the input, are what the model takes. At tt and slow the `model` bench runs this record for its parameters and prints its harmonics for those rows, and the `isi` bench itself runs at fast.
The same fit runs on every `make sine` record.

The `agreement` bench runs the converter core on transistors at -0.4, 0 and +0.25 FS, and the model at the same inputs from its own block runs at that corner (with a 256-clock `isi` record, since the harmonics do not count there). Its transistor runs (`benches/agreement.sp`) wire the blocks as the top level does, with RST and READY from sources at the edges where the sequencer drives them, because the sequencer's transistors take about 40% of a whole-circuit run and bear on none of the figures compared; the wake benches hold the sequencer.
It prints the worst difference of the sinc2 means over the 256 clocks after READY, and gives none where an integrator's peak over those clocks lies more than 20% outside the range of the model's peaks for inputs within 0.002 FS of the same input.

## Blocks

| Cell | File | Contents |
|---|---|---|
| `nyadel` | `ip/nyadel.spice` | Top level: wiring, kit clock gate, wire loads |
| `nyadel_bias` | `ip/nyadel_bias.spice` | Beta multiplier on poly, start-up, power-down, two 10 uA outputs |
| `nyadel_int1` | `ip/nyadel_int1.spice`, `ip/opamp1.spice`, `ip/assist_ota.spice`, drawn by `layout/nyadel_int1.py` | First integrator with op-amp 1, assistant OTA, R1, DAC1, C1 |
| `nyadel_int2` | `ip/nyadel_int2.spice`, `ip/opamp2.spice` | Second integrator |
| `nyadel_sum` | `ip/nyadel_sum.spice` | Feedforward resistors and DAC2 |
| `nyadel_quant` | `ip/nyadel_quant.spice` | StrongARM comparator, SR latch, retiming flop, drivers |
| `nyadel_por` | `ip/nyadel_por.spice` | Power-on reset for the sequencer: supply-level detector against VCM and an RC detector |
| `nyadel_seq` | `rtl/nyadel_seq.sv` | Wake-up sequencer, synthesised into kit cells at build time, with its Icarus benches in `benches/nyadel_seq_tb.sv` and `benches/nyadel_seq_reset_tb.sv` and its flow set-up in `flow/` |

## Ports

| Port | Direction | Level |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| INP, INN | analog in | 0.9 V common mode, ±0.25 V per side at full scale |
| VREFP, VREFN, VCM | reference in | 1.15 V, 0.65 V and 0.9 V; VCM also sets the power-on reset's trip, so it must be up before EN rises |
| CLK | in | 40 MHz, full swing |
| EN | in | high to convert, low to power down, asynchronous |
| DOUT | out | bitstream, 1 for a positive input, changes after CLK falls |
| READY | out | high once the bitstream is valid; rises 0.67 to 1.18 ns after the 59th rising CLK edge after EN with 20 fF on it (0.82 ns at tt, 1.18 ns at slow and 0.67 ns at fast, and 0.78 to 1.10 ns at 1.71 V and 85 C, in the `wake` runs of commit 183d103), and falls when EN falls or within 4 clocks of the supply falling below the reset's trip |

## Results

The figures below come from one whole run of `.ci/run` in a clean clone of commit 14e10c6 on 2026-12-24 (1423 s with nothing else on the machine, and 136 CPU minutes in `make test`), whose `signoff run signoff/nyadel.toml` ended `SIGNOFF OPEN` (every failing item is on the pending list).
The first integrator is simulated from its drawn layout with extracted capacitance (marked extracted), and every other block from its schematic.
Worst means the worst of the tt, slow and fast corners of the specification unless the row names one.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Bitstream mean error at +0.25 FS | at most 2 %FS | 0.07 %FS | fast | extracted int1 |
| Mean error over 8 mismatch samples | at most 2 %FS | 0.76 %FS | tt | extracted int1 |
| Time from enable to ready | at most 2 us | 1.470 us | slow | extracted int1 |
| Integrator swing at ready over swing later | at most 1.05 | 1.000 | every corner | extracted int1 |
| Active power | at most 3 mW | 1.43 mW | tt | extracted int1 |
| Power-down current | at most 2 uA | 0.90 uA | fast, 85 C | extracted int1 |
| Input-referred noise, 1 Hz to 200 kHz, 85 C (estimate from .noise) | at most 35 uV | 27.9 uV | slow | extracted |
| First-integrator phase margin | at least 55 deg | 83.9 deg | fast | extracted |
| First-integrator common-mode phase margin | at least 45 deg | 75.3 deg | fast | extracted |
| Second-integrator phase margin | at least 55 deg | 90.1 deg | fast | schematic |
| Second-integrator common-mode phase margin | at least 45 deg | 78.9 deg | fast | schematic |
| Bias start-up | at most 1 us | 0.32 us | slow | schematic |
| Comparator offset sigma, 30 samples (stretch) | at most 5 mV | 3.76 mV | tt | schematic |
| Assistant step over DAC1's (project row) | 0.9 to 1.1 | 0.953 to 1.049 | fast, slow | extracted |
| Op-amp 1 charge after a DAC1 edge, assisted over unassisted (project row) | at most 0.25 | 0.215 | tt | extracted |
| Worst common-mode error, 10 clocks before and after RST falls, int1 / int2 (project rows) | at most 50 mV | 33.2 / 11.9 mV | slow, fast | extracted int1 |
| Op-amp 1 load gate before the release (project row) | at most 5 mV | 2.1 mV | slow | extracted |
| Second wake after 300 ns off: ready time, mean error, swing (project rows) | 2 us, 2 %FS, 1.05 | 1.470 us, 0.06 %FS, 1.000 | slow, tt, every corner | extracted int1 |
| Swing ratio with both integrators preloaded at a rail (project row) | at least 1.05 | 10.1 | tt | extracted int1 |
| Wrong READY on ramps and dips, and after a dip on the whole circuit (project rows) | 0 | 0 | every corner | schematic, extracted int1 |
| Late integrator swing over the ideal loop's (project row) | at least 0.4 | 0.58 | slow | extracted int1 |
| Sequencer against its reference model, 92,380 cycles and 436 releases on each view | 0 mismatches | 0 | no corner | gate-level netlist and RTL, Icarus |
| Unknown RST or READY after PORB's release, EN high from time zero or rising after PORB | 0 | 0 | no corner | gate-level netlist and RTL, Icarus |
| Sequencer's worst setup slack after the stock flow, 5% derate | at least 0 ns | 21.14 ns | slow Liberty | routed, extracted |
| Sequencer's worst hold slack after the stock flow, 5% derate | at least 0 ns | 0.153 ns | fast Liberty | routed, extracted |
| Routing DRC, antenna, slew, capacitance, fanout, setup and hold violations | 0 | 0 | both Liberty corners | routed, extracted |

The power-on reset's detector changed with commit 183d103, and its rows, with the wake rows at the low and hot end of the supply and temperature ranges, come from `signoff sim` runs of that commit at tt, slow and fast.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Power-on reset rising trip against the minimum working supply (project rows) | 1.65, 1.68, 1.50 V | 1.689, 1.689, 1.688 V | tt, slow, fast | schematic |
| Power-on reset trip plus one hysteresis step (project row) | at most 1.71 V | 1.700 V | slow | schematic |
| Power-on reset rising trip over 20 mismatch samples (project row) | at least 1.68 V | 1.683 V | slow | schematic |
| Power-on reset trip plus one step over 20 mismatch samples (project row) | at most 1.71 V | 1.706 V | slow | schematic |
| PORB low after an enable at 1.71, 1.8 and 1.89 V and -40, 27 and 85 C, and over 20 samples at slow, 1.71 V, -40 and 85 C (project rows) | 0 us | 0 us | every corner | schematic |
| Time from enable to ready at 1.71 V and 85 C (project row) | at most 2 us | 1.470 us | slow | extracted int1 |
| Mean error and swing ratio at 1.71 V and 85 C (project rows) | 2 %FS, 1.05 | 0.06 %FS, 1.000 | fast, every corner | extracted int1 |

The rows of the loop model, its agreement and the `isi` bench came later. Their figures come from the clean-clone run of `.ci/run` on commit 282c207 (2574 s and 252.9 CPU minutes in `make test`, `SIGNOFF OPEN` with every failing item on the pending list, the faults 3 of 3), whose circuit is that of this commit. Two unit tests of that run failed on a default bound too early to a missing table, which the next commit mends.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Peak SNDR in 200 kHz over an amplitude sweep | at least 68 dB | 63.9 dB at -6 dBFS (not met) | slow | model, from extracted int1 |
| Peak SNDR at typical (stretch) | at least 74 dB | 70.3 dB at -6 dBFS (not met) | tt | model, from extracted int1 |
| Model against transistors, worst sinc2 mean difference at -0.4, 0 and +0.25 FS | at most 0.5 %FS | 0.31 %FS | slow | model and extracted int1 |
| Integrator peaks outside the model's range (no agreement figure beyond 20%) | at most 20% | 17.7% | fast | model and extracted int1 |
| Second harmonic of int1's charge error at -6 dBFS (project row) | at most -80 dBc | -68.4 dBc (not met) | slow | extracted |
| Third harmonic of int1's charge error at -6 dBFS (project row) | at most -80 dBc | -70.1 dBc (not met) | slow | extracted |

The short power-downs and the DAC edge rows came with commit 761697a. Their figures come from its clean-clone run of `.ci/run` (9839 s, two `make sine` records beside it), which ended `SIGNOFF FAIL` on time-outs of `isi`, `model`, `agreement` and two `wake` mismatch samples, so the agreement's edge row and the mismatch edge row have no figure from it.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Second wake after 50 and 150 ns off: ready time, mean error, swing (project rows) | 2 us, 2 %FS, 1.05 | 1.470 us, 0.07 %FS, 1.000 | slow | extracted int1 |
| Second wake after 50 and 150 ns off: common-mode error int1 / int2, load gate (project rows) | 50 mV, 5 mV | 33.0 / 9.2 mV, 1.52 mV | slow | extracted int1 |
| D edge spread after the falling clock, rms, in wake, wake2, preload, por_dip and powerdown (project rows) | at most 5 ps | 4.77 ps (powerdown) | slow | extracted int1 |

The clean-clone run of `.ci/run` on commit 738824e (7740 s and 835.0 CPU minutes in `make test`, on a machine about 2.3 times slower per run than that of the tables above, with the next commit's CI beside its last 1320 s) ended `SIGNOFF OPEN`, with the faults 3 of 3. In it the model reads 65.0 dB of peak SNDR at slow and 70.4 dB at tt, the agreement 0.012 and 0.024 %FS at tt and slow with swing mismatches of 8.0 and 15.2%, and no agreement figure at fast, where int2 swings 21.3% past the model's range (on the pending list); int1's charge error carries -84.4, -69.2 and -87.3 dBc of second harmonic and -73.4, -71.4 and -75.3 dBc of third at tt, slow and fast; the D edge spread is at most 4.77 ps (powerdown at slow) and 1.69 ps in the agreement's runs. That commit's `isi` bench has no second quantizer on the summing node; the figures of the run of commit 0501563, with it, were within the spread that the solver's tolerance gives (`doc/design_notes.rst`).

The drawn first integrator's own configuration, `signoff/nyadel_int1.toml`, ended `SIGNOFF PASS` in the same run: zero DRC errors in KLayout and Magic, an LVS match, 4.35 pF of extracted wiring capacitance, and its phase margin alone at the bias block's current.
The peak SNDR at slow and int1's charge-error rows are not met. The model reads them from int1's own charge errors, about 1.2e-3 of full scale times a clock at each DAC1 transition and an odd error in the cube of the input, which the drawn cell's asymmetry and op-amp 1's handling of each DAC step set, and it agrees with the transistor sine records at slow within 1.6 dB (`doc/long_runs.rst`).
They stand in `signoff/pending` with every other open item, among them op-amp 1's supply current before the release, which no probe can read in the extracted netlist.
The mean error is only measured at +0.25 FS, and the noise figure is an estimate from `.noise`, because ngspice devices are silent in a transient.
The coherent-sine runs and the crossed corners are outside CI and are recorded in `doc/long_runs.rst`.

## Using it

The project needs `signoff`, the sign-off command of this workplace, besides ngspice, Yosys, Magic, Icarus Verilog, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT` and the Python packages numpy, pytest and gdstk.
The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.
Items not met yet are listed in `signoff/pending`, and while any stands there no release is cut.

| Command | What it does |
|---|---|
| `make` | Synthesises the sequencer into `build/`, writes the gm/ID and comparator delay tables and draws the first integrator (`build/layout/nyadel_int1.gds`) |
| `make sim` | Runs the whole circuit at typical (the `wake` bench) and prints its figures |
| `make logic` | Runs the sequencer's Icarus bench and reset test on its gate-level netlist and its RTL (`python3 -m nyadel.logic`) |
| `make flow` | Takes the sequencer through the stock OpenROAD flow and prints its slack and violations (`python3 -m nyadel.flow`, outputs in `build/flow/`) |
| `make test` | Builds the tables, and runs the project's tests and `signoff run` on each configuration in `signoff/` (`nyadel.toml` for the macro, `nyadel_int1.toml` for the drawn first integrator), side by side |
| `make figures` | Redraws the layout picture and the assistant plot in `doc/` |
| `make sine` | Long run outside CI: a coherent sine at -6 and -12 dBFS over 4096 clocks on the whole circuit at tt and slow, the four cases at once (80 to 95 CPU minutes a case at trtol=10; at the trtol=1 that the deck now uses, the two tt cases on commit 2636ea9 had not finished after 185 CPU minutes each), with the spectrum and int1's charge fit of each |
| `make crossings` | Runs each block's shortest bench at the crossed corners of `long/nyadel_crossings.toml` |

`signoff/nyadel.limits.toml` is an exact copy of the locked corners and rows, and the project's own benches, cells, rows and faults are in `signoff/nyadel.toml`, but for the rows of the longest runs, which `signoff/include/nyadel_long_runs.toml` holds, because signoff starts its runs in the order of the rows, the specification's first and then those of an included file.
The design is explained in `doc/`, with the review of the plan in `doc/design_review.rst`, the failures met along the way in `doc/design_notes.rst` and the long runs in `doc/long_runs.rst`.

![Drawn first integrator](doc/nyadel_int1_layout.png)
