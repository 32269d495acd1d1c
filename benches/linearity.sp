* Nyadel first-integrator input path: DC transfer into a held virtual ground, against the DAC path

* supply, references and bias
VDD vdd 0 {vdd}
VREFPS vrefps 0 {vrefp}
RREFP vrefps vrefp 50
VREFNS vrefns 0 {vrefn}
RREFN vrefns vrefn 50
VCMS vcms 0 {vcm}
RVCM vcms vcm 50
VENS ens 0 {vdd}
REN ens en 50
XBIAS vdd 0 en ib ib2 nyadel_bias
* int2's bias diode on the other output
XIB2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* differential input around VCM, swept by VDIFF, with the same 50 Ohm as the references
VCMX vcmx 0 {vcm}
VDIFF diff 0 0
EINP inps vcmx diff 0 0.5
EINN inns vcmx diff 0 -0.5
RINP inps inp 50
RINN inns inn 50

* controls, D = 1 first
VDS ds 0 {vdd}
RD ds d 50
VDBS dbs 0 0
RDB dbs db 50
VRSTS rsts 0 0
RRST rsts rst 50

XDUT vdd 0 inp inn vrefp vrefn vcm d db en rst ib xp xn oap oan outp outn nyadel_int1

* X and OUT held at VCM, so each probe reads every current into its virtual ground and C1 holds
* no charge. The op-amp's own output is left on a load and may go to a rail.
VXP xp vcmx 0
VXN xn vcmx 0
VOUTP outp vcmx 0
VOUTN outn vcmx 0
ROAP oap vcmx 28k
ROAN oan vcmx 28k

.csparam supply = {vdd}
.csparam fullscale = {vrefp - vrefn}

.control
set num_threads=1
save i(vxp) i(vxn) v(diff)
dc vdiff -0.5 0.5 0.01
alter vds dc = 0
alter vdbs dc = $&supply
dc vdiff -0.5 0.5 0.01

* differential current into X, positive into XP
let input = dc1.v(diff)
let high = (dc1.i(vxp) - dc1.i(vxn)) / 2
let low = (dc2.i(vxp) - dc2.i(vxn)) / 2
let scale = 0 * input + fullscale
set wr_singlescale
set wr_vecnames
wrdata linearity.txt input high low scale
.endc
.end
