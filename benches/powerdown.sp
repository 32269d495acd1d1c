* Nyadel power-down current after the macro has converted past READY, clock still running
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

* clock keeps running after EN falls, about 40 cycles after READY
* Both EN edges sit a quarter period after a rising CLK edge, so neither races a clock edge.
vclk clk_src 0 pulse(0 {vdd} 0 200p 200p 12.3n 25n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 56.25n 0 56.45n {vdd} 2.55625u {vdd} 2.55645u 0)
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
* trtol=10 takes 10% off the run with the same figures, and bypass=1 another fifth; the
* power-down current moves by 2%.
.option klu method=gear trtol=10 bypass=1

.control
set num_threads=1
save v(clk) v(en) v(ready) v(xdut.rst) v(xdut.d) v(vdd) i(vvdd) i(vvrefp) i(vvrefn) i(vvcm) i(vgate)
tran 100p 4.1u 0 1n

* The measures of RST and READY fail, and void the run, if the macro never converts.
meas tran reset_off when v(xdut.rst)=0.9 fall=1
meas tran ready_on when v(ready)=0.9 rise=1
meas tran enable_off when v(en)=0.9 fall=1
let reset_to_ready_ns = (ready_on - reset_off) * 1e9
let ready_to_off_ns = (enable_off - ready_on) * 1e9
meas tran idd avg i(vvdd) from=3.6u to=4.1u
meas tran irefp avg i(vvrefp) from=3.6u to=4.1u
meas tran irefn avg i(vvrefn) from=3.6u to=4.1u
meas tran icm avg i(vvcm) from=3.6u to=4.1u
meas tran igate avg i(vgate) from=3.6u to=4.1u
let pd_ua = (abs(idd) + abs(irefp) + abs(irefn) + abs(icm)) * 1e6
let clock_gate_ua = abs(igate) * 1e6
print reset_to_ready_ns ready_to_off_ns pd_ua clock_gate_ua
set wr_singlescale
set wr_vecnames
let clk = v(clk)
let en = v(en)
let ready = v(ready)
let rst = v(xdut.rst)
let d = v(xdut.d)
let vdd = v(vdd)
let idd = i(vvdd)
let irefp = i(vvrefp)
let irefn = i(vvrefn)
let icm = i(vvcm)
wrdata powerdown.txt clk en ready rst d vdd idd irefp irefn icm
.endc
.end
