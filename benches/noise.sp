Nyadel first integrator input-referred noise, DACs held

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
CWIB ib 0 20f

* differential input
* A full-scale input against D = 1 leaves no DC current in C1
VIN vin 0 dc 0.5 ac 1
EINP inps vcm vin 0 0.5
EINN inns vcm vin 0 -0.5
RINP inps inp 50
RINN inns inn 50

* controls
VDS ds 0 {vdd}
RD ds d 50
VDBS dbs 0 0
RDB dbs db 50
VRSTS rsts 0 0
RRST rsts rst 50

XDUT vdd 0 inp inn vrefp vrefn vcm d db en rst ib xp xn outp outn outp outn nyadel_int1

* DC path across C1, bench only
RDCP xp outp 1G
RDCN xn outn 1G

* next stage
VVG2 vg2 0 {vcm}
VSUM vsum 0 {vcm}
XRL2P outp vg2 0 sky130_fd_pr__res_high_po w=0.35 l=99.5
XRL2N outn vg2 0 sky130_fd_pr__res_high_po w=0.35 l=99.5
XRLSP outp vsum 0 sky130_fd_pr__res_high_po w=0.35 l=39.2
XRLSN outn vsum 0 sky130_fd_pr__res_high_po w=0.35 l=39.2
CWP outp 0 50f
CWN outn 0 50f

.control
set num_threads=1
op
let bias_ua = @m.xbias.xmo1.msky130_fd_pr__nfet_01v8[id] * 1e6
print bias_ua v(outp) v(outn)
noise v(outp,outn) vin dec 20 1 200k
setplot noise2
let input_noise_uv = inoise_total * 1e6
print input_noise_uv
.endc
.end
