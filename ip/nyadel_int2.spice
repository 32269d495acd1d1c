* Second integrator: active-RC with reset

.subckt nyadel_int2 VDD VSS INP INN VCM RST IB OAP OAN OUTP OUTN
* mult repeats m on kit devices, so that their mismatch scales with the whole area

* bias input
* IB sinks 10 uA from the bias block into this diode. There is no EN here, so the bias block
* itself pulls IB to VDD in power-down.
XMB0 IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reset control
XIRSTB RST VSS VSS VDD VDD RSTB sky130_fd_sc_hd__inv_1

* R2, 100 kOhm
XR2P INP XP VSS sky130_fd_pr__res_high_po w=0.69 l=210.9
XR2N INN XN VSS sky130_fd_pr__res_high_po w=0.69 l=210.9

* amplifier
XOPAMP VDD VSS XP XN OAP OAN OUTP OUTN VCM IB opamp2

* integrating capacitors, 1.125 pF
XC2P XP OUTP sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XC2N XN OUTN sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57

* reset switches
* The PMOS has about the NMOS's channel area, so the charges they release at the edge nearly
* cancel. With the PMOS at 8 um the release spiked the output common mode by 28 mV at fast.
XSRSTPN XP RST OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSRSTPP XP RSTB OUTP VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRSTNN XN RST OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSRSTNP XN RSTB OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* virtual grounds to VCM in reset
* With X shorted to OUT alone, a high output common mode cuts off the PMOS input pair, the
* first-stage loads pull FN and FP low and the outputs stay at VDD. We hold X at VCM to avoid it.
* same sizes as the reset switches, for the same reason
XSCMPN XP RST VCM VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSCMPP XP RSTB VCM VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSCMNN XN RST VCM VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSCMNP XN RSTB VCM VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads (estimate)
CWXP XP VSS 15f
CWXN XN VSS 15f
CWOUTP OUTP VSS 25f
CWOUTN OUTN VSS 25f
CWOAP OAP VSS 10f
CWOAN OAN VSS 10f
CWIB IB VSS 10f

.ends nyadel_int2
