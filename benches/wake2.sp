* Nyadel second wake-up after a power-down (300 ns unless off is set), at +0.25 of full scale, then 256 cycles after READY
.include ip/nyadel.spice

* supply and references
vvdd vdd 0 {vdd}
vvrefp vrefp_src 0 {vrefp}
vvrefn vrefn_src 0 {vrefn}
vvcm vcm_src 0 {vcm}
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50
rcm vcm_src vcm 50

* input at +0.25 FS: 0.125 V differential
vinp inp_src 0 {vcm + 0.25 * (vrefp - vrefn) / 2}
vinn inn_src 0 {vcm - 0.25 * (vrefp - vrefn) / 2}
rinp inp_src inp 50
rinn inn_src inn 50

* 40 MHz clock and enable
* Every EN edge sits a quarter period after a rising CLK edge, so none races a clock edge, as
* long as off is a whole number of periods. The first wake converts for 17 cycles after READY, and
* EN is then low for off: 300 ns at every corner, and 50 ns and 150 ns at slow, which leave the
* bias block's kick capacitor less time to recharge than a longer power-down (R17).
.param off = 300n
vclk clk_src 0 pulse(0 {vdd} 0 200p 200p 12.3n 25n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 31.25n 0 31.45n {vdd} 1.93125u {vdd} 1.93145u 0 {1.93125u + off} 0 {1.93145u + off} {vdd})
ren en_src en 50

xdut vdd 0 inp inn vrefp vrefn vcm clk en dout ready nyadel

* decimator flop on DOUT
xdec clk dout 0 0 vdd vdd decq sky130_fd_sc_hd__dfxtp_1
cdout dout 0 20f
cready ready 0 20f

* KLU is faster here and this deck runs no .noise. Gear integration, because the trapezoidal
* rule rang on the latch nodes and once carried a comparator decision through the retiming flop.
* trtol=10 takes 10% off the run with the same figures. bypass=1 takes another third off, which
* keeps the run within 5 CPU minutes; its reset and conversion waveforms overlay the default's
* until the bits part by chaos, and every figure agrees within its scatter.
.option klu method=gear trtol=10 bypass=1

.control
set num_threads=1
save v(clk) v(en) v(ready) v(dout) v(xdut.d) v(xdut.rst)
+ v(xdut.int1p) v(xdut.int1n) v(xdut.int2p) v(xdut.int2n)
+ v(vdd) v(vrefp) v(vrefn) v(vcm) v(inp_src) v(inn_src) v(vrefp_src) v(vrefn_src)
+ i(vvdd) i(vvrefp) i(vvrefn) i(vvcm) v(xdut.xint1.xopamp_nb)
* A 2 ns step limit keeps this longer run within 5 CPU minutes on the drawn first integrator.
* Its waveforms overlay those of a 1 ns limit until the bits part by chaos.
tran 100p 10.2u 0 2n


let pvdd = -v(vdd)*i(vvdd)
let pvrefp = -v(vrefp)*i(vvrefp)
let pvrefn = -v(vrefn)*i(vvrefn)
let pvcm = -v(vcm)*i(vvcm)
let clk = v(clk)
let en = v(en)
let rst = v(xdut.rst)
let ready = v(ready)
let dout = v(dout)
let d = v(xdut.d)
let int1p = v(xdut.int1p)
let int1n = v(xdut.int1n)
let int2p = v(xdut.int2p)
let int2n = v(xdut.int2n)
let input = v(inp_src) - v(inn_src)
let fullscale = v(vrefp_src) - v(vrefn_src)
let vcm = v(vcm)
let vdd = v(vdd)
let nb = v(xdut.xint1.xopamp_nb)

set wr_singlescale
set wr_vecnames
wrdata wake2.txt clk en rst ready dout d int1p int1n int2p int2n pvdd pvrefp pvrefn pvcm input fullscale vcm vdd nb
.endc
.end
