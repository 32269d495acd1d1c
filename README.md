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
At slow the op-amp's charge in the first 2 ns falls to 0.20 of the unassisted one, and the virtual ground's peak in that time from 46 mV to 22 mV.

![Virtual ground and op-amp 1 current after a DAC1 edge, with and without the assistant](doc/assist_vg.png)

The plot is made by `make figures` (`tools/plot_assist.py` on one `assist` run at slow).
Later in the half clock both cases drift together, because the op-amp also feeds the next stage's load as the output ramps.

## Wake-up

While EN is low the bias is off, the clock is gated, every DAC and input switch is open, and the integrators are held in reset.
When EN rises the bias starts at once, the sequencer synchronises EN with two flops, holds RST for 40 clocks and raises READY 16 clocks after RST falls.
READY therefore comes 59 clock edges (1.476 us at 40 MHz) after EN.
A power-on reset holds the sequencer in reset while the supply is low, because its flops would otherwise keep or invent a count.
While EN is high a level detector compares a poly divider of VDD with VCM and trips at about 1.685 V rising, with 15 mV of hysteresis, above the lowest supply at which the whole circuit still converts (1.68 V at slow); it draws about 0.75 uA.
A reference-free RC detector covers power-up while EN is low.
A dip below the falling trip resets the sequencer, and READY falls within 4 clocks.
The sequencer's clock stops once READY is high.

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
| `nyadel_seq` | `rtl/nyadel_seq.sv` | Wake-up sequencer, synthesised into kit cells at build time |

## Ports

| Port | Direction | Level |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| INP, INN | analog in | 0.9 V common mode, ±0.25 V per side at full scale |
| VREFP, VREFN, VCM | reference in | 1.15 V, 0.65 V and 0.9 V; VCM also sets the power-on reset's trip |
| CLK | in | 40 MHz, full swing |
| EN | in | high to convert, low to power down, asynchronous |
| DOUT | out | bitstream, 1 for a positive input, changes after CLK falls |
| READY | out | high once the bitstream is valid; rises 0.7 to 1.2 ns after the 59th rising CLK edge after EN, and falls when EN falls or within 4 clocks of the supply falling below the reset's trip |

## Results

The figures below come from one whole run of `signoff run signoff/nyadel.toml` by `.ci/run` in a clean clone on 2026-12-22, which ended `SIGNOFF OPEN` (every failing item is on the pending list).
Each is from the schematic (transistors with estimated wire loads), since nothing is drawn yet.
Worst means the worst of the tt, slow and fast corners of the specification unless the row names one.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Bitstream mean error at +0.25 FS | at most 2 %FS | 0.33 %FS | slow |
| Mean error over 8 mismatch samples | at most 2 %FS | 0.88 %FS | tt |
| Time from enable to ready | at most 2 us | 1.476 us | slow |
| DAC1 edge spread against CLK, rms (budget, no row) | 5 ps | 4.5 ps | slow |
| Integrator swing at ready over swing later | at most 1.05 | 0.97 | slow |
| Active power | at most 3 mW | 1.30 mW | tt |
| Power-down current | at most 2 uA | 0.85 uA | fast, 85 C |
| Input-referred noise, 1 Hz to 200 kHz, 85 C (estimate from .noise) | at most 35 uV | 27.2 uV | slow |
| First-integrator phase margin | at least 55 deg | 85.8 deg | fast |
| First-integrator common-mode phase margin | at least 45 deg | 70.9 deg | slow |
| Second-integrator phase margin | at least 55 deg | 84.8 deg | fast |
| Second-integrator common-mode phase margin | at least 45 deg | 78.7 deg | slow |
| Bias start-up | at most 1 us | 0.18 us | slow |
| Comparator offset sigma, 30 samples (stretch) | at most 5 mV | 3.76 mV | tt |
| Clocks from the end of a 1 us supply ramp to READY (project row) | at least 42 | 71 | fast |
| Late integrator swing over the ideal loop's (project row) | at least 0.4 | 0.62 | slow |

The peak SNDR rows, the model's agreement with the transistors, the sequencer's logic bench and its OpenROAD flow are not built yet, and they stand in `signoff/pending` with every other open item.
The swing row passes with little margin to spare: at typical it read between 0.89 and 1.17 in runs that differed only in the bench's enable time, the solver or the integration method, because the limit cycle of a DC input changes its envelope over hundreds of cycles.
The mean error is only measured at +0.25 FS, and the noise figure is an estimate from `.noise`, because ngspice devices are silent in a transient.

## Using it

The project needs `signoff`, the sign-off command of this workplace, besides ngspice, Yosys, Magic, the SKY130 PDK under `$PDK_ROOT` and the Python packages numpy, pytest and gdstk.
The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.
Items not met yet are listed in `signoff/pending`, and while any stands there no release is cut.

| Command | What it does |
|---|---|
| `make` | Synthesises the sequencer into `build/`, writes the gm/ID and comparator delay tables and draws the first integrator (`build/layout/nyadel_int1.gds`) |
| `make sim` | Runs the whole circuit at typical (the `wake` bench) and prints its figures |
| `make test` | Runs the project's tests and `signoff run` on each configuration in `signoff/` (`nyadel.toml` for the macro, `nyadel_int1.toml` for the drawn first integrator) |
| `make figures` | Redraws the layout picture and the assistant plot in `doc/` |
| `make sine` | Long run outside CI: a coherent sine at -6 and -12 dBFS over 4096 clocks on the whole circuit at tt and slow (about 1.5 CPU hours a case) |
| `make crossings` | Runs each block's shortest bench at the crossed corners of `long/nyadel_crossings.toml` |

`signoff/nyadel.limits.toml` is an exact copy of the locked corners and rows, and the project's own benches, cells, rows and faults are in `signoff/nyadel.toml`.
The design is explained in `doc/`, with the review of the plan in `doc/design_review.rst`, the failures met along the way in `doc/design_notes.rst` and the long runs in `doc/long_runs.rst`.

![Drawn first integrator](doc/nyadel_int1_layout.png)
