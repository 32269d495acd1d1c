* Nyadel power-down current after a converting interval, clock still running
.include ip/nyadel.spice

* supply and references
vvdd vdd 0 {vdd}
vvrefp vrefp_src 0 {vrefp}
vvrefn vrefn_src 0 {vrefn}
vvcm vcm_src 0 {vcm}
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50
rcm vcm_src vcm 50

* input at +0.25 FS
vinp inp_src 0 {vcm + 0.25 * (vrefp - vrefn) / 2}
vinn inn_src 0 {vcm - 0.25 * (vrefp - vrefn) / 2}
rinp inp_src inp 50
rinn inn_src inn 50

* clock keeps running after EN falls at 1 us
vclk clk_src 0 pulse(0 {vdd} 0 200p 200p 12.3n 25n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 50n 0 50.2n {vdd} 1u {vdd} 1.0002u 0)
ren en_src en 50

xdut vdd 0 inp inn vrefp vrefn vcm clk en dout ready nyadel
xdec clk dout 0 0 vdd vdd decq sky130_fd_sc_hd__dfxtp_1
cdout dout 0 20f
cready ready 0 20f

* the top level's clock gate on its own supply, gate held low
vgate vdd_gate 0 {vdd}
xgate clk 0 0 0 vdd_gate vdd_gate gclk_alone sky130_fd_sc_hd__dlclkp_1
cgclk gclk_alone 0 15f

* KLU is faster here and this deck runs no .noise. Gear integration, because the trapezoidal
* rule rang on the latch nodes and once carried a comparator decision through the retiming flop.
* trtol=10 takes 10% off the run with the same figures.
.option klu method=gear trtol=10

.control
set num_threads=1
save v(en) i(vvdd) i(vvrefp) i(vvrefn) i(vvcm) i(vgate)
tran 100p 2u 0 1n
meas tran idd avg i(vvdd) from=1.5u to=2u
meas tran irefp avg i(vvrefp) from=1.5u to=2u
meas tran irefn avg i(vvrefn) from=1.5u to=2u
meas tran icm avg i(vvcm) from=1.5u to=2u
meas tran igate avg i(vgate) from=1.5u to=2u
let pd_ua = (abs(idd) + abs(irefp) + abs(irefn) + abs(icm)) * 1e6
let clock_gate_ua = abs(igate) * 1e6
print pd_ua clock_gate_ua
.endc
.end
