* Nyadel isi bench: int1 loaded as in the loop, DAC1 driven through the quantizer with the ideal loop's bits
* nyadel.isi puts the pattern's parameters, the drive's PWL and int2's copy ahead of this deck.

* DC paths across C1 and C2, bench only
* int1 and int2 run open loop against a fixed pattern, so any offset or gain error would drift
* them into a rail within a few hundred clocks. 1 MOhm across C1 leaks 2% of int1's state a clock
* and holds int1 to 50 times a DC error through R1 (25 mV differential for 0.1% FS), while
* int1's trajectory stays within about 10 mV rms of its leak-free one. int2 integrates whatever
* mean int1 settles to, so 300 kOhm across C2 caps that gain at 3.
.param leak1 = 1Meg
.param leak2 = 300k

* supply and references
* VDD comes straight from its source, as in the whole-circuit benches whose records this bench
* must reproduce.
vvdd vdd 0 {vdd}
vvrefp vrefp_src 0 {vrefp}
vvrefn vrefn_src 0 {vrefn}
vvcm vcm_src 0 {vcm}
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50
rcm vcm_src vcm 50

* enable and reset
* EN rises a quarter period into the run, so that the bias starts in the transient as it does on
* a wake. With EN high at the operating point, op-amp 2 at slow settled into its state with both
* outputs near VDD, and the leak across C2 held it there after the release. RST falls 1 ns after
* a rising edge about 1 us later, as the sequencer releases it.
.param enable = 6.25n
ven en_src 0 pwl(0 0 {enable} 0 {enable + 0.2n} {vdd})
ren en_src en 50
vrst rst_src 0 pwl(0 {vdd} {release} {vdd} {release + 0.2n} 0)
rrst rst_src rst 50

* coherent differential sine
vinp inp_src 0 sin({vcm} {share * (vrefp - vrefn) / 2} {frequency} 0 0 {phase})
vinn inn_src 0 sin({vcm} {-share * (vrefp - vrefn) / 2} {frequency} 0 0 {phase})
rinp inp_src inp 50
rinn inn_src inn 50

* 40 MHz clock
vclk clk_src 0 pulse(0 {vdd} 0 200p 200p 12.3n 25n)
rclk clk_src clk 50

* quantizer drive, half of the differential a side around VCM
vcmq cmq 0 {vcm}
eqp qp_src cmq drive 0 0.5
eqn qn_src cmq drive 0 -0.5
rqp qp_src qp 50
rqn qn_src qn 50

* loop filter, wired as at the top level
xgate clk en 0 0 vdd vdd gclk sky130_fd_sc_hd__dlclkp_1
xbias vdd 0 en ib1 ib2 nyadel_bias
xint1 vdd 0 inp inn vrefp vrefn vcm d db en rst ib1 x1p x1n int1p int1n int1p int1n nyadel_int1
xint2 vdd 0 int1p int1n vcm rst ib2 int2p int2n int2p int2n nyadel_int2_leak
xsum vdd 0 int1n int1p int2p int2n vrefp vrefn d db en sump sumn nyadel_sum
xquant vdd 0 qp qn gclk en d db dout nyadel_quant
rleak1p x1p int1p {leak1}
rleak1n x1n int1n {leak1}

* No comparator samples SUMP and SUMN: its kickback would reach int1 only through the summing
* resistors at int1's output, which op-amp 1 drives, and not at int1's virtual ground. At slow
* over 256 clocks, a second quantizer there moved isi_per_transition by 0.2%, int1_cubic by 0.7%
* and each harmonic by 0.5 dB or less, and took 39% more CPU (design note "isi record without a
* second quantizer").

* wire loads as at the top level
cw_d d 0 25f
cw_db db 0 25f
cw_gclk gclk 0 15f
cw_rst rst 0 15f
cw_int1p int1p 0 20f
cw_int1n int1n 0 20f
cw_int2p int2p 0 15f
cw_int2n int2n 0 15f
cw_ib1 ib1 0 20f
cw_ib2 ib2 0 20f
cdout dout 0 20f

* Gear and KLU as in the whole-circuit decks. trtol=10 there places each D edge to within about
* 9 ps, a rise against a fall, which is 3.6e-4 of a full-scale clock per DAC1 transition against
* the 3e-4 that gives -80 dBc; trtol=1 puts the rise and the fall within 0.3 ps of each other at tt
.option klu method=gear trtol=1

.control
set num_threads=1
save v(clk) v(rst) v(d) v(db) v(int1p) v(int1n) v(int2p) v(int2n) v(sump) v(sumn) v(qp) v(qn) v(x1p) v(x1n)
+ v(vdd) v(inp_src) v(inn_src) v(vrefp_src) v(vrefn_src) @m.xbias.xmo1.msky130_fd_pr__nfet_01v8[id]
tran 100p $&stop 0 1n

let clk = v(clk)
let rst = v(rst)
let d = v(d)
let db = v(db)
let int1p = v(int1p)
let int1n = v(int1n)
let int2p = v(int2p)
let int2n = v(int2n)
let sum = v(sump) - v(sumn)
let drive = v(qp) - v(qn)
let ground1 = v(x1p) - v(x1n)
let vdd = v(vdd)
let input = v(inp_src) - v(inn_src)
let fullscale = v(vrefp_src) - v(vrefn_src)
let bias = @m.xbias.xmo1.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames
wrdata isi.txt clk rst d db int1p int1n int2p int2n sum drive ground1 vdd input fullscale bias
.endc
.end
