* Op-amp of the first integrator: two-stage Miller, PMOS input, continuous-time CMFB

* A rise on XP pulls OUTP down. The CM of SENSEP/SENSEN is held at VCM.
.subckt opamp1 VDD VSS XP XN OUTP OUTN SENSEP SENSEN VCM PB
* mult repeats m on kit devices, so that their mismatch scales with the whole area

* tail and input pair
* 80 uA; L = 1 so that the tail current follows the bias diode within about 2%
XMT TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 m=16 mult=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
* LVT, well on the source, 240/0.6: gm/ID about 15 at 40 uA, and at ss -40 C |VGS| is 0.64 V,
* which leaves the tail 0.17 V at 1.71 V. 144 um2 a device for flicker noise.
XM1 FN XP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=10 L=0.6 m=24 mult=24 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 FP XN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=10 L=0.6 m=24 mult=24 ad=2.9 as=2.9 pd=20.58 ps=20.58

* first-stage loads
* 50 uA each, five units of the diode. L = 8 keeps their flicker noise, which dominated the
* op-amp at L = 4, below that of the input pair.
XM3 FN NB VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=8 m=5 mult=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4 FP NB VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=8 m=5 mult=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=8 m=3 mult=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNF NB PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 m=6 mult=6 ad=2.32 as=2.32 pd=16.58 ps=16.58

* common-mode sense
* 250 kOhm a side against the 28 kOhm of next-stage load. The 0.4 pF bypass is larger than
* the gate capacitance of XMC1, which otherwise costs about 25 degrees of CM phase margin.
XRSP SENSEP CM VSS sky130_fd_pr__res_high_po w=0.35 l=250
XRSN SENSEN CM VSS sky130_fd_pr__res_high_po w=0.35 l=250
XCSP SENSEP CM sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCSN SENSEN CM sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* common-mode amplifier
* 40 uA tail. The VCM side is split and injects straight into FN and FP, so the CM loop has
* no mirror pole. The loads absorb 10 uA of it, which leaves +-10 uA for tail and load errors.
XMCT CTAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC1 CD CM CTAIL CTAIL sky130_fd_pr__pfet_01v8_lvt W=8 L=1 m=16 mult=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC2N FN VCM CTAIL CTAIL sky130_fd_pr__pfet_01v8_lvt W=8 L=1 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC2P FP VCM CTAIL CTAIL sky130_fd_pr__pfet_01v8_lvt W=8 L=1 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* holds the drain of XMC1 near FN and FP, so that both sides of the pair see the same VDS
XMCD CD CD VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second stage
* 150 uA each; W = 64 for a gm that keeps the output pole well above the loop crossover
XM6N OUTN FN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM6P OUTP FP VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gm/ID about 12, so 0.31 V to the rail at 1.71 V still leaves them saturated
XM7N OUTN PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 m=30 mult=30 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7P OUTP PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 m=30 mult=30 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Miller compensation
* 1 pF gives about 85 MHz of loaded GBW. 740 Ohm, above 1/gm6, puts the zero in the left half-plane.
XRZN FN ZN VSS sky130_fd_pr__res_high_po w=1.41 l=2
XCCN ZN OUTN sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XRZP FP ZP VSS sky130_fd_pr__res_high_po w=1.41 l=2
XCCP ZP OUTP sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends opamp1
