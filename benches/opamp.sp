Nyadel op-amps in their integrator cells: gain against output, and op-amp 1's first stage against input

* supply, references and bias
VDD vdd 0 {vdd}
VREFPS vrefps 0 {vrefp}
RREFP vrefps vrefp 50
VREFNS vrefns 0 {vrefn}
RREFN vrefns vrefn 50
VCMS vcms 0 {vcm}
RVCM vcms vcm 50
VENS ens 0 {vdd}
REN ens en 50
XBIAS vdd 0 en ib1 ib2 nyadel_bias
CWIB1 ib1 0 20f
CWIB2 ib2 0 20f

* controls: D = 1, reset open
* A full-scale input balances DAC1, so the sources at X carry little current.
VINPS inps 0 {vrefp}
RINP inps inp 50
VINNS inns 0 {vrefn}
RINN inns inn 50
VDS ds 0 {vdd}
RD ds d 50
VDBS dbs 0 0
RDB dbs db 50
VRSTS rsts 0 0
RRST rsts rst 50

* servo targets for the differential outputs
VT1 0 target1 dc 0 ac 1
VT2 0 target2 dc 0 ac 1
VHOLD hold 0 pwl(0 1 2n 1 2.1n 0)
VCMX vcmx 0 {vcm}

* first integrator, OA joined to OUT
* Each servo drives its op-amp's differential input with the output less the target, so the
* output follows the target, and AC output over AC input at each point is the incremental gain.
* The input common mode stays at VCM, as R1 and RDAC1 hold it in the loop. The switch and
* CHOLD1 keep op-amp 1's balanced input once the transient lets the servo go.
EFB1 feedback1 target1 out1p out1n 1
SHOLD1 feedback1 held1 hold 0 hold_switch
CHOLD1 held1 0 10p
VSTEP drive1 held1 pulse(0 0 5n 20p 20p 10n 100n)
EXP xp vcmx drive1 0 0.5
EXN xn vcmx drive1 0 -0.5
XINT1 vdd 0 inp inn vrefp vrefn vcm d db en rst ib1 xp xn out1p out1n out1p out1n nyadel_int1

* int1's next stage: int2 input resistor and summing resistor, each to a 0.9 V node
VVG2 vg2 0 {vcm}
VSUM vsum 0 {vcm}
XRL2P out1p vg2 0 sky130_fd_pr__res_high_po w=0.35 l=99.5
XRL2N out1n vg2 0 sky130_fd_pr__res_high_po w=0.35 l=99.5
XRLSP out1p vsum 0 sky130_fd_pr__res_high_po w=0.35 l=39.2
XRLSN out1n vsum 0 sky130_fd_pr__res_high_po w=0.35 l=39.2
CW1P out1p 0 50f
CW1N out1n 0 50f

* second integrator, driven through R2, which carries no DC current
* Its input is read inside the cell, at XP and XN.
EFB2 feedback2 target2 out2p out2n 1
EIP2 in2p vcmx feedback2 0 0.5
EIN2 in2n vcmx feedback2 0 -0.5
XINT2 vdd 0 in2p in2n vcm rst ib2 out2p out2n out2p out2n nyadel_int2

* int2's next stage: summing resistor to a 0.9 V node and wire
XRS2P out2p vsum 0 sky130_fd_pr__res_high_po w=1 l=96.73
XRS2N out2n vsum 0 sky130_fd_pr__res_high_po w=1 l=96.73
CW2P out2p 0 50f
CW2N out2n 0 50f

* reference for op-amp 1's Miller capacitor at the corner
* The drawn wiring across the capacitor is not in it, so the extracted cell's current reads low.
VCREF cref 0 dc 0 ac 1
XCREF cref 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e13

.csparam supply = {vdd}

.control
set num_threads=1

* gain against output, with D high and then low
* Each point solves its own operating point, because a dc sweep of this circuit fails to
* converge at most points and falls back to a transient operating point that has not settled.
* The assistant's static output current flips with D, and the post averages the two states.
* Results gather in the constants plot, where a vector must exist before another plot can
* assign to it.
let miller = 0
let k = 0
let index = 0
let targets = (vector(81) - 40) * 0.05
let points = length(targets)
let output1 = vector(2 * points) * 0
let input1 = vector(2 * points) * 0
let gain1 = vector(2 * points) * 0
let output2 = vector(points) * 0
let input2 = vector(points) * 0
let gain2 = vector(points) * 0
let state = 0
while state < 2
  if state = 1
    alter vds dc = 0
    alter vdbs dc = $&supply
  end
  let const.k = 0
  while k < points
    let value = targets[k]
    alter vt1 dc = $&value
    alter vt2 dc = $&value
    op
    let const.index = const.state * const.points + const.k
    let const.output1[const.index] = v(out1p) - v(out1n)
    let const.input1[const.index] = v(xp) - v(xn)
    let const.output2[const.k] = v(out2p) - v(out2n)
    let const.input2[const.k] = v(xint2.xp) - v(xint2.xn)
    ac lin 1 1 1
    let const.gain1[const.index] = real((v(out1p) - v(out1n)) / (v(xp) - v(xn)))
    let const.gain2[const.k] = real((v(out2p) - v(out2n)) / (v(xint2.xp) - v(xint2.xn)))
    destroy all
    let const.k = const.k + 1
  end
  let const.state = const.state + 1
end
alter vds dc = $&supply
alter vdbs dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt1 acmag = 0
alter vt2 acmag = 0

op
let bias_ua = @m.xbias.xmo1.msky130_fd_pr__nfet_01v8[id] * 1e6
print bias_ua
destroy all

* Miller capacitor
ac lin 1 1Meg 1Meg
let const.miller = imag(-i(vcref)) / (2 * pi * 1e6)
destroy all

* first stage against input
* The servo holds op-amp 1 balanced until 2 ns and then lets go, and the input steps at 5 ns.
* We take the output slope 6 to 9 ns after the step, once the tail node has settled. In the
* first 2 ns after a large step the tail's discharge adds to the current, several times over
* at 400 mV.
let levels = vector(18)
compose levels values 1m 2m 5m 10m 20m 30m 40m 50m 60m 70m 80m 90m 100m 120m 150m 200m 300m 400m
let count = length(levels)
let stage_input = vector(2 * count) * 0
let stage_slope = vector(2 * count) * 0
save v(out1p) v(out1n)
let k = 0
while k < 2 * count
  if k < count
    let step = -levels[count - 1 - k]
  else
    let step = levels[k - count]
  end
  alter @vstep[pulse] = [ 0 $&step 5n 20p 20p 10n 100n ]
  tran 10p 14n 11n 20p
  let output = v(out1p) - v(out1n)
  let last = length(time) - 1
  let const.stage_input[const.k] = step
  let const.stage_slope[const.k] = (output[last] - output[0]) / (time[last] - time[0])
  destroy all
  let const.k = const.k + 1
end

* tables
set wr_singlescale
set wr_vecnames
setplot new
let target = const.targets
let opamp1_output_high = const.output1[0, points - 1]
let opamp1_input_high = const.input1[0, points - 1]
let opamp1_gain_high = const.gain1[0, points - 1]
let opamp1_output_low = const.output1[points, 2 * points - 1]
let opamp1_input_low = const.input1[points, 2 * points - 1]
let opamp1_gain_low = const.gain1[points, 2 * points - 1]
let opamp2_output = const.output2
let opamp2_input = const.input2
let opamp2_gain = const.gain2
setscale target
wrdata opamp_gain.txt opamp1_output_high opamp1_input_high opamp1_gain_high opamp1_output_low opamp1_input_low opamp1_gain_low opamp2_output opamp2_input opamp2_gain

setplot new
let input = const.stage_input
let slope = const.stage_slope
let current = -slope * const.miller
let capacitance = input * 0 + const.miller
setscale input
wrdata opamp1_stage.txt slope current capacitance
.endc
.end
