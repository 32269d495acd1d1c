* Nyadel converter core at a DC input (share of full scale), with RST and READY at the sequencer's edges, 256 cycles after READY
* The model-agreement bench's transistor runs. The blocks are wired as in the top level, but the
* power-on reset and the sequencer are left out: RST and READY come from sources that switch where
* the sequencer switches them in the wake bench (RST falls 1069.55 ns and READY rises 1469.55 ns
* after EN, on the 43rd and 59th rising clock edge, at every corner to within 0.6 ns). The
* sequencer's 650 transistors take about 40% of a whole-circuit run's time while the converter
* converts, and the rows that the agreement holds read only the converter's bits and integrators.
* The wake benches hold the sequencer and the power-on reset.

* supply and references
vvdd vdd 0 {vdd}
vvrefp vrefp_src 0 {vrefp}
vvrefn vrefn_src 0 {vrefn}
vvcm vcm_src 0 {vcm}
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50
rcm vcm_src vcm 50

* DC input
.param share = 0.25
vinp inp_src 0 {vcm + share * (vrefp - vrefn) / 2}
vinn inn_src 0 {vcm - share * (vrefp - vrefn) / 2}
rinp inp_src inp 50
rinn inn_src inn 50

* 40 MHz clock and enable, as in the wake bench
.param enable_at = 106.25n
.csparam enable_at = {enable_at}
vclk clk_src 0 pulse(0 {vdd} 0 200p 200p 12.3n 25n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {enable_at} 0 {enable_at + 0.2n} {vdd})
ren en_src en 50

* RST and READY in place of the sequencer's registered outputs, with 0.2 ns edges
vrst rst 0 pwl(0 {vdd} {enable_at + 1069.45n} {vdd} {enable_at + 1069.65n} 0)
vready ready 0 pwl(0 0 {enable_at + 1469.45n} 0 {enable_at + 1469.65n} {vdd})

* converter core, wired as in the top level
xgate clk en 0 0 vdd vdd gclk sky130_fd_sc_hd__dlclkp_1
xbias vdd 0 en ib1 ib2 nyadel_bias
xint1 vdd 0 inp inn vrefp vrefn vcm d db en rst ib1 x1p x1n int1p int1n int1p int1n nyadel_int1
xint2 vdd 0 int1p int1n vcm rst ib2 int2p int2n int2p int2n nyadel_int2
xsum vdd 0 int1n int1p int2p int2n vrefp vrefn d db en sump sumn nyadel_sum
xquant vdd 0 sump sumn gclk en d db dout nyadel_quant

* wire loads as at the top level
cw_d d 0 25f
cw_db db 0 25f
cw_gclk gclk 0 15f
cw_int1p int1p 0 20f
cw_int1n int1n 0 20f
cw_int2p int2p 0 15f
cw_int2n int2n 0 15f
cw_ib1 ib1 0 20f
cw_ib2 ib2 0 20f

* decimator flop on DOUT
xdec clk dout 0 0 vdd vdd decq sky130_fd_sc_hd__dfxtp_1
cdout dout 0 20f

* solver settings as in the wake bench
.option klu method=gear trtol=10 bypass=1

.control
set num_threads=1
save v(clk) v(en) v(ready) v(dout) v(d) v(rst)
+ v(int1p) v(int1n) v(int2p) v(int2n)
+ v(vdd) v(vrefp) v(vrefn) v(vcm) v(inp_src) v(inn_src) v(vrefp_src) v(vrefn_src)
+ i(vvdd) i(vvrefp) i(vvrefn) i(vvcm) v(xint1.xopamp_nb)
let stop = enable_at + 7.96u
tran 100p $&stop 0 1n

let pvdd = -v(vdd)*i(vvdd)
let pvrefp = -v(vrefp)*i(vvrefp)
let pvrefn = -v(vrefn)*i(vvrefn)
let pvcm = -v(vcm)*i(vvcm)
let clk = v(clk)
let en = v(en)
let rst = v(rst)
let ready = v(ready)
let dout = v(dout)
let d = v(d)
let int1p = v(int1p)
let int1n = v(int1n)
let int2p = v(int2p)
let int2n = v(int2n)
let input = v(inp_src) - v(inn_src)
let fullscale = v(vrefp_src) - v(vrefn_src)
let vcm = v(vcm)
let vdd = v(vdd)
let nb = v(xint1.xopamp_nb)

set wr_singlescale
set wr_vecnames
wrdata wake.txt clk en rst ready dout d int1p int1n int2p int2n pvdd pvrefp pvrefn pvcm input fullscale vcm vdd nb
.endc
.end
