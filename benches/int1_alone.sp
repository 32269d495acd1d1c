Nyadel first integrator alone, loop gain with the bias block's current at the corner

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

* The drawn cell is signed off alone, so an ideal source gives the bias block's current at the
* corner (ibias, as loop1 prints it with the bias block in place).
IBIAS ib 0 {ibias}
CWIB ib 0 20f

* inputs and controls
* D = 1 with a full-scale input, so the DAC1 current is balanced at DC
VINPS inps 0 {vrefp}
RINP inps inp 50
VINNS inns 0 {vrefn}
RINN inns inn 50
VDS ds 0 {vdd}
RD ds d 50
VDBS dbs 0 0
RDB dbs db 50
VRSTS rsts 0 0
RRST rsts rst 50

XDUT vdd 0 inp inn vrefp vrefn vcm d db en rst ib xp xn oap oan outp outn nyadel_int1

* DC path across C1, bench only; 10 MOhm keeps the outputs near VCM against nA of imbalance
RDCP xp outp 10Meg
RDCN xn outn 10Meg

* next stage: int2 input resistor and summing resistor, each to a 0.9 V node
VVG2 vg2 0 {vcm}
VSUM vsum 0 {vcm}
XRL2P outp vg2 0 sky130_fd_pr__res_high_po w=0.35 l=99.5
XRL2N outn vg2 0 sky130_fd_pr__res_high_po w=0.35 l=99.5
XRLSP outp vsum 0 sky130_fd_pr__res_high_po w=0.35 l=39.2
XRLSN outn vsum 0 sky130_fd_pr__res_high_po w=0.35 l=39.2
CWP outp 0 50f
CWN outn 0 50f

* Tian probes
VTP outp oap dc 0 ac 0
VTN outn oan dc 0 ac 0
ITP 0 outp dc 0 ac 0
ITN 0 outn dc 0 ac 0

.control
set num_threads=1
op
print v(outp) v(outn) v(xp) v(xn)
save v(oap) v(oan) v(outp) v(outn) i(vtp) i(vtn)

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
