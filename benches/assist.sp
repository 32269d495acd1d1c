* Nyadel assistant OTA: a DAC1 step against the same current step through R1

* supply, references and bias
vvdd vdd 0 {vdd}
vvrefp vrefp_src 0 {vrefp}
rrefp vrefp_src vrefp 50
vvrefn vrefn_src 0 {vrefn}
rrefn vrefn_src vrefn 50
vvcm vcm_src 0 {vcm}
rcm vcm_src vcm 50
ven en_src 0 {vdd}
ren en_src en 50
vrst rst_src 0 0
rrst rst_src rst 50
xbias vdd 0 en ib ib2 nyadel_bias
* int2's bias diode on the other output
xib2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwib ib 0 20f

* Events
* D = 1 with a full-scale input balances C1. At 300 ns D falls for half a clock, which steps
* each DAC1 current by 0.5 V over RDAC1. At 400 ns the input steps by 0.5 V a side for half a
* clock instead, the same current step through R1, which the assistant does not see.
vd d_src 0 pwl(0 {vdd} 300n {vdd} 300.2n 0 312.5n 0 312.7n {vdd})
rd d_src d 50
vdb db_src 0 pwl(0 0 300n 0 300.2n {vdd} 312.5n {vdd} 312.7n 0)
rdb db_src db 50
vinp inp_src 0 pwl(0 {vrefp} 400n {vrefp} 400.2n {vrefp + 0.5} 412.5n {vrefp + 0.5} 412.7n {vrefp})
rinp inp_src inp 50
vinn inn_src 0 pwl(0 {vrefn} 400n {vrefn} 400.2n {vrefn - 0.5} 412.5n {vrefn - 0.5} 412.7n {vrefn})
rinn inn_src inn 50

xdut vdd 0 inp inn vrefp vrefn vcm d db en rst ib xp xn oap oan outp outn nyadel_int1

* op-amp output current probes between OA and OUT
voap oap outp 0
voan oan outn 0

* DC path across C1, bench only
rdcp xp outp 10Meg
rdcn xn outn 10Meg

* next stage, with its current probed
vvg2 vg2 0 {vcm}
vsum vsum 0 {vcm}
vloadp outp loadp 0
vloadn outn loadn 0
xrl2p loadp vg2 0 sky130_fd_pr__res_high_po w=0.35 l=99.5
xrl2n loadn vg2 0 sky130_fd_pr__res_high_po w=0.35 l=99.5
xrlsp loadp vsum 0 sky130_fd_pr__res_high_po w=0.35 l=39.2
xrlsn loadn vsum 0 sky130_fd_pr__res_high_po w=0.35 l=39.2
cwp outp 0 50f
cwn outn 0 50f

.option method=gear

.control
set num_threads=1
save v(d) v(inp) v(inn) v(xp) v(xn) i(vinp) i(vinn) i(voap) i(voan) i(vloadp) i(vloadn)
+ @m.xbias.xmo1.msky130_fd_pr__nfet_01v8[id]
tran 10p 450n 0 20p

* op-amp current into its own output, and the same less the load, differential
let opamp = (i(voap) - i(voan)) / 2
let net = opamp - (i(vloadp) - i(vloadn)) / 2
let vg = v(xp) - v(xn)
let d = v(d)
let input = v(inp) - v(inn)
let input_current = (i(vinn) - i(vinp)) / 2
let bias = @m.xbias.xmo1.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames
wrdata assist.txt opamp net vg d input input_current bias
.endc
.end
