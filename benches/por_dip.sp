* Nyadel whole circuit through a supply dip while converting at +0.25 of full scale
.include ip/nyadel.spice

* supply dips to the level dip for 1 us, with 100 ns edges, once the macro converts
vvdd vdd 0 pwl(0 {vdd} 1.9u {vdd} 2.0u {dip} 3.0u {dip} 3.1u {vdd})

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

* 40 MHz clock, full swing through the dip, and EN following the supply once it rises
vclk clk_src 0 pulse(0 {vdd} 0 200p 200p 12.3n 25n)
ven en_src 0 pwl(0 0 110n 0 110.2n {vdd} 1.9u {vdd} 2.0u {dip} 3.0u {dip} 3.1u {vdd})
rclk clk_src clk 50
ren en_src en 50

xdut vdd 0 inp inn vrefp vrefn vcm clk en dout ready nyadel

* decimator flop on DOUT
xdec clk dout 0 0 vdd vdd decq sky130_fd_sc_hd__dfxtp_1
cdout dout 0 20f
cready ready 0 20f

* settings as in the wake testbench
.option klu method=gear trtol=10

.control
set num_threads=1
save v(clk) v(vdd) v(en) v(xdut.porb) v(ready) v(xdut.int1p) v(xdut.int1n) v(xdut.int2p) v(xdut.int2n)
tran 100p 6.2u 0 1n
let clk = v(clk)
let vdd = v(vdd)
let en = v(en)
let porb = v(xdut.porb)
let ready = v(ready)
let int1p = v(xdut.int1p)
let int1n = v(xdut.int1n)
let int2p = v(xdut.int2p)
let int2n = v(xdut.int2n)
set wr_singlescale
set wr_vecnames
wrdata por_dip.txt clk vdd en porb ready int1p int1n int2p int2n
.endc
.end
