* Nyadel bias generator start-up: EN step with the supply up, then a supply ramp with EN high

* consumer load: the integrators' bias diode and the gate area of their mirrors
.subckt bias_load SUP IB mirrors=1
xdiode IB IB SUP SUP sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror SUP IB SUP SUP sky130_fd_pr__pfet_01v8 w=8 l=1 m={mirrors} ad=2.32 as=2.32 pd=16.58 ps=16.58
cwire IB 0 50f
.ends bias_load

* EN step at 200 ns with the supply up
vsupa supa 0 {vdd}
venstep enstep 0 pulse(0 {vdd} 200n 200p 200p 10u 20u)
renstep enstep ena 50
xstep supa 0 ena iba1 iba2 nyadel_bias
vmeasa1 supa loada1 0
vmeasa2 supa loada2 0
xloada1 loada1 iba1 bias_load mirrors=84
xloada2 loada2 iba2 bias_load mirrors=36

* supply ramp from 100 ns to 1.1 us with EN tied high
vsupb supb 0 pwl(0 0 100n 0 1.1u {vdd})
renb supb enb 50
xramp supb 0 enb ibb1 ibb2 nyadel_bias
vmeasb1 supb loadb1 0
vmeasb2 supb loadb2 0
xloadb1 loadb1 ibb1 bias_load mirrors=84
xloadb2 loadb2 ibb2 bias_load mirrors=36
vvcm vcm 0 {vcm}
xpor supb 0 vcm enb porb nyadel_por
cporb porb 0 20f

.control
set num_threads=1
save i(vsupa) i(vmeasa1) i(vmeasa2) i(vmeasb1) i(vmeasb2) v(porb)
tran 0.5n 3u

* final values and power-down current
meas tran ia1 avg i(vmeasa1) from=2.8u to=3u
meas tran ia2 avg i(vmeasa2) from=2.8u to=3u
meas tran ib1 avg i(vmeasb1) from=2.8u to=3u
meas tran ib2 avg i(vmeasb2) from=2.8u to=3u
meas tran ipd avg i(vsupa) from=100n to=190n
meas tran ion avg i(vsupa) from=2.8u to=3u

* worse output error of each case
let erra1 = abs(i(vmeasa1) / ia1 - 1)
let erra2 = abs(i(vmeasa2) / ia2 - 1)
let errb1 = abs(i(vmeasb1) / ib1 - 1)
let errb2 = abs(i(vmeasb2) / ib2 - 1)
let erra = (erra1 gt erra2) * erra1 + (erra1 le erra2) * erra2
let errb = (errb1 gt errb2) * errb1 + (errb1 le errb2) * errb2

* last entry into the 5% band
meas tran ta when erra=0.05 cross=last
meas tran tb when errb=0.05 cross=last

* power-on reset release after the ramp
meas tran tpor when v(porb)=0.9 rise=last

let start_en_us = (ta - 200n) * 1e6
let ramp_late = tb - 1.1u
let start_ramp_us = (ramp_late gt 0) * ramp_late * 1e6 + 0
let start_us = (start_en_us gt start_ramp_us) * start_en_us + (start_en_us le start_ramp_us) * start_ramp_us
let ib1_ua = ia1 * 1e6
let ib2_ua = ia2 * 1e6
let core_ua = (ion + ia1 + ia2) * -1e6
let pd_na = ipd * -1e9
let por_ramp_us = (tpor - 1.1u) * 1e6

print start_us start_en_us start_ramp_us ib1_ua ib2_ua core_ua pd_na por_ramp_us
.endc

.end
