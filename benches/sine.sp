* Nyadel coherent sine after READY, for SNDR and harmonics (long run, outside CI)
.include ip/nyadel.spice

.param amplitude_dbfs = -6
.param cycles = 4096
.param tone_bin = 5
.param settle = 64
.param stop = {1.5u + (settle + cycles + 8) * 25n}

* supply and references
vvdd vdd 0 {vdd}
vvrefp vrefp_src 0 {vrefp}
vvrefn vrefn_src 0 {vrefn}
vvcm vcm_src 0 {vcm}
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50
rcm vcm_src vcm 50

* differential sine, amplitude_dbfs against a full-scale peak of VREFP - VREFN, half a side
vinp inp_src 0 sin({vcm} {(vrefp - vrefn) / 2 * pwr(10, amplitude_dbfs / 20)} {tone_bin * 40e6 / cycles})
vinn inn_src 0 sin({vcm} {-(vrefp - vrefn) / 2 * pwr(10, amplitude_dbfs / 20)} {tone_bin * 40e6 / cycles})
rinp inp_src inp 50
rinn inn_src inn 50

* clock, and EN between clock edges
vclk clk_src 0 pulse(0 {vdd} 0 200p 200p 12.3n 25n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 106.25n 0 106.45n {vdd})
ren en_src en 50

xdut vdd 0 inp inn vrefp vrefn vcm clk en dout ready nyadel
xdec clk dout 0 0 vdd vdd decq sky130_fd_sc_hd__dfxtp_1
cdout dout 0 20f
cready ready 0 20f

* record length for the post-processing
vcycles cycles 0 {cycles}

* trtol=1: at trtol=10 the solver places D's rise and fall up to 9 ps apart, 3.6e-4 of a full-scale
* clock per DAC1 transition (design note "D edges placed by the solver's truncation tolerance")
.option klu method=gear trtol=1
.tran 100p {stop} 0 1n

.control
set num_threads=1
save v(clk) v(ready) v(dout) v(vdd) v(cycles) v(xdut.d)
+ v(xdut.int1p) v(xdut.int1n) v(xdut.int2p) v(xdut.int2n)
+ v(inp_src) v(inn_src) v(vrefp_src) v(vrefn_src)
run
let clk = v(clk)
let ready = v(ready)
let dout = v(dout)
let vdd = v(vdd)
let cycles = v(cycles)
let d = v(xdut.d)
let int1 = v(xdut.int1p) - v(xdut.int1n)
let int2 = v(xdut.int2p) - v(xdut.int2n)
let input = v(inp_src) - v(inn_src)
let fullscale = v(vrefp_src) - v(vrefn_src)
set wr_singlescale
set wr_vecnames
wrdata sine.txt clk ready dout vdd cycles d int1 int2 input fullscale
.endc
.end
