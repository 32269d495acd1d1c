* Op-amp of the second integrator: two-stage Miller, PMOS input, continuous-time CMFB

* Same circuit as the first integrator's op-amp at about 45% of its current. A rise on XP pulls
* OUTP down. SENSEP/SENSEN are the integrator outputs, held at VCM. PB is the bias diode's gate (10 uA).
.subckt opamp2 VDD VSS XP XN OUTP OUTN SENSEP SENSEN VCM PB
* mult repeats m on kit devices, so that their mismatch scales with the whole area

* tail and input pair
* 40 uA
XMT TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* LVT with the well on the source, gm/ID about 14 at 20 uA
XM1 FN XP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 FP XN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* first-stage loads
* 4.55 times the 5 uA diode, so they take half the tail and a quarter of the CMFB tail at VCM
XM3 FN NB VSS VSS sky130_fd_pr__nfet_01v8 W=9.1 L=4 m=3 mult=3 ad=2.64 as=2.64 pd=18.78 ps=18.78
XM4 FP NB VSS VSS sky130_fd_pr__nfet_01v8 W=9.1 L=4 m=3 mult=3 ad=2.64 as=2.64 pd=18.78 ps=18.78
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNF NB PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* common-mode sense
* 250 kOhm per side against the 31.8 kOhm summing load, bypassed by 50 fF
XRSP SENSEP CM VSS sky130_fd_pr__res_high_po w=0.35 l=250
XRSN SENSEN CM VSS sky130_fd_pr__res_high_po w=0.35 l=250
XCSP SENSEP CM sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSN SENSEN CM sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* common-mode error amplifier
* 15 uA tail, the VCM side injecting straight into both first-stage outputs
XMCT CTAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 m=3 mult=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC1 VSS CM CTAIL CTAIL sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC2N FN VCM CTAIL CTAIL sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC2P FP VCM CTAIL CTAIL sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second stage
* 60 uA each
XM6N OUTN FN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM6P OUTP FP VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7N OUTN PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 m=12 mult=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7P OUTP PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 m=12 mult=12 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Miller compensation
* 0.66 pF puts the loop crossover near 58 MHz. The 2.1 kOhm is above 1/gm6, which moves the zero into the left half-plane.
XRZN FN ZN VSS sky130_fd_pr__res_high_po w=1.41 l=8
XCCN ZN OUTN sky130_fd_pr__cap_mim_m3_1 w=18 l=18
XRZP FP ZP VSS sky130_fd_pr__res_high_po w=1.41 l=8
XCCP ZP OUTP sky130_fd_pr__cap_mim_m3_1 w=18 l=18

.ends opamp2
