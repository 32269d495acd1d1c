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
* Five times the 5 uA diode: half the tail and half of the CM tail each, so the CM pair sits
* balanced at VCM. L = 2 keeps the load gates small enough to charge well before the release.
XM3 FN NB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 m=5 mult=5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM4 FP NB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 m=5 mult=5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNF NR PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Replica of the input pair at its current density. It holds the drain of XMNF at the tail's
* voltage, so the loads follow the tails when the tails run short of headroom at slow.
XMNR NB VCM NR NR sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* common-mode sense
* 250 kOhm per side against the 31.8 kOhm summing load, bypassed by 50 fF
XRSP SENSEP CM VSS sky130_fd_pr__res_high_po w=0.35 l=250
XRSN SENSEN CM VSS sky130_fd_pr__res_high_po w=0.35 l=250
XCSP SENSEP CM sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSN SENSEN CM sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* common-mode error amplifier
* 20 uA tail, the VCM side injecting straight into both first-stage outputs
XMCT CTAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the input pair's current density, so that CTAIL sits at the tail's voltage
XMC1 CD CM CTAIL CTAIL sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC2N FN VCM CTAIL CTAIL sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC2P FP VCM CTAIL CTAIL sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* M6's current density at 10 uA, so the sense side's drain follows FN and FP
XMCD CD CD VSS VSS sky130_fd_pr__nfet_01v8 W=2.67 L=0.5 ad=0.77 as=0.77 pd=5.92 ps=5.92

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
