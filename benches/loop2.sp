Nyadel second integrator loop gain, Tian probes between OA and OUT

* supply, common mode and bias
VDD vdd 0 {vdd}
VCMS vcms 0 {vcm}
RVCM vcms vcm 50
* The bias block and int1's bias diode take their own supply, so that VDD feeds int2 alone.
VDDB vddb 0 {vdd}
VENS ens 0 {vdd}
REN ens en 50
XBIAS vddb 0 en ib1 ib nyadel_bias
XIB1 ib1 ib1 vddb vddb sky130_fd_pr__pfet_01v8 W=8 L=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
CWIB ib 0 20f

* inputs at the first integrator's output common mode, reset open
VINPS inps 0 {vcm}
RINP inps inp 50
VINNS inns 0 {vcm}
RINN inns inn 50
VRSTS rsts 0 0
RRST rsts rst 50

XDUT vdd 0 inp inn vcm rst ib oap oan outp outn nyadel_int2

* next stage: summing resistor to a 0.9 V node and wire, per side
VSUM vsum 0 {vcm}
XRLSP outp vsum 0 sky130_fd_pr__res_high_po w=1 l=96.73
XRLSN outn vsum 0 sky130_fd_pr__res_high_po w=1 l=96.73
CWP outp 0 50f
CWN outn 0 50f

* Tian probes
VTP outp oap dc 0 ac 0
VTN outn oan dc 0 ac 0
ITP 0 outp dc 0 ac 0
ITN 0 outn dc 0 ac 0

.control
set num_threads=1
save v(oap) v(oan) v(outp) v(outn) v(xdut.xp) v(xdut.xn) v(vdd) i(vtp) i(vtn) i(vdd)
op
let bias_ua = @m.xbias.xmo2.msky130_fd_pr__nfet_01v8[id] * 1e6
print bias_ua
print v(outp) v(outn) v(xdut.xp) v(xdut.xn)
let opamp_uw = -i(vdd) * v(vdd) * 1e6
print opamp_uw

* differential: probes in opposite senses
alter vtp acmag = 1
alter vtn acmag = -1
ac dec 20 1k 10G
alter vtp acmag = 0
alter vtn acmag = 0
alter itp acmag = 1
alter itn acmag = -1
ac dec 20 1k 10G

* common mode: probes in the same sense
alter itp acmag = 0
alter itn acmag = 0
alter vtp acmag = 1
alter vtn acmag = 1
ac dec 20 1k 10G
alter vtp acmag = 0
alter vtn acmag = 0
alter itp acmag = 1
alter itn acmag = 1
ac dec 20 1k 10G

* T = (Tv Ti - 1) / (Tv + Ti + 2), with the current from OA into the probe
let tvdm = -(ac1.v(oap) - ac1.v(oan)) / (ac1.v(outp) - ac1.v(outn))
let iadm = -(ac2.i(vtp) - ac2.i(vtn)) / 2
let tidm = -iadm / (iadm + 1)
let tdm = (tvdm * tidm - 1) / (tvdm + tidm + 2)
let tvcm = -(ac3.v(oap) + ac3.v(oan)) / (ac3.v(outp) + ac3.v(outn))
let iacm = -(ac4.i(vtp) + ac4.i(vtn)) / 2
let ticm = -iacm / (iacm + 1)
let tcm = (tvcm * ticm - 1) / (tvcm + ticm + 2)
wrdata loop_dm.txt tdm
wrdata loop_cm.txt tcm
.endc
.end
