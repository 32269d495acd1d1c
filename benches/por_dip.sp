* Nyadel whole circuit through a supply dip while converting at +0.25 of full scale, then 256 cycles after READY
.include ip/nyadel.spice

* The supply dips to the level dip for 1 us, with 100 ns edges. It starts to fall two clocks
* after the first READY, when the macro has converted for 18 clocks since RST fell. EN follows
* the supply, as from logic on the same rail. The run ends 257 clocks after the return's READY
* at slow after a dip to 0 V, where the detector releases PORB 0.6 us after the supply is back.
vvdd vdd 0 pwl(0 {vdd} 1.55u {vdd} 1.65u {dip} 2.65u {dip} 2.75u {vdd})
ven en_src 0 pwl(0 0 31.25n 0 31.45n {vdd} 1.55u {vdd} 1.65u {dip} 2.65u {dip} 2.75u {vdd})
ren en_src en 50

* references and input stay up through the dip
vvrefp vrefp_src 0 {vrefp}
vvrefn vrefn_src 0 {vrefn}
vvcm vcm_src 0 {vcm}
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50
rcm vcm_src vcm 50
vinp inp_src 0 {vcm + 0.25 * (vrefp - vrefn) / 2}
vinn inn_src 0 {vcm - 0.25 * (vrefp - vrefn) / 2}
rinp inp_src inp 50
rinn inn_src inn 50

* 40 MHz clock, full swing through the dip
vclk clk_src 0 pulse(0 {vdd} 0 200p 200p 12.3n 25n)
rclk clk_src clk 50

xdut vdd 0 inp inn vrefp vrefn vcm clk en dout ready nyadel

* decimator flop on DOUT
xdec clk dout 0 0 vdd vdd decq sky130_fd_sc_hd__dfxtp_1
cdout dout 0 20f
cready ready 0 20f

* settings as in the second-wake testbench, with its 2 ns step limit
.option klu method=gear trtol=10 bypass=1

.control
set num_threads=1
save v(clk) v(en) v(xdut.porb) v(ready) v(dout) v(xdut.d) v(xdut.rst)
+ v(xdut.int1p) v(xdut.int1n) v(xdut.int2p) v(xdut.int2n)
+ v(vdd) v(vrefp) v(vrefn) v(vcm) v(inp_src) v(inn_src) v(vrefp_src) v(vrefn_src)
+ i(vvdd) i(vvrefp) i(vvrefn) i(vvcm) v(xdut.xint1.xopamp_nb)
tran 100p 11.3u 0 2n

let pvdd = -v(vdd)*i(vvdd)
let pvrefp = -v(vrefp)*i(vvrefp)
let pvrefn = -v(vrefn)*i(vvrefn)
let pvcm = -v(vcm)*i(vvcm)
let clk = v(clk)
let en = v(en)
let porb = v(xdut.porb)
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
wrdata por_dip.txt clk en porb rst ready dout d int1p int1n int2p int2n pvdd pvrefp pvrefn pvcm input fullscale vcm vdd nb
.endc
.end
