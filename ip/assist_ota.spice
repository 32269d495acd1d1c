* Assistant OTA: Gm = 1/R1 from the replica DAC into the integrator outputs

* INP/INN are the replica DAC nodes (VREFN or VREFP). With INP low the OTA sources
* 12.5 uA into OUTP and sinks 12.5 uA from OUTN, the current that DAC1 draws through C1.
.subckt assist_ota VDD VSS INP INN OUTP OUTN PB
* mult repeats m on kit devices, so that their mismatch scales with the whole area

* input divider
* Scales the replica levels by 0.75 to 0.49 V and 0.86 V, where a PMOS pair keeps its tail
* saturated at ss 1.71 V. The capacitors compensate the divider, so that 150 kOhm does not slow the step.
* The top capacitor is a little over the compensated size, which leads the step against the drawn
* parasitics of the pair and mirrors.
XRAP INP GP VSS sky130_fd_pr__res_high_po w=0.35 l=49.3
XRBP GP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=149.8
XCAP INP GP sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XCBP GP VSS sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
XRAN INN GN VSS sky130_fd_pr__res_high_po w=0.35 l=49.3
XRBN GN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=149.8
XCAN INN GN sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XCBN GN VSS sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32

* degenerated pair
* 25 uA a side, so the pair is not fully steered by a DAC1 step even at slow, where 15 uA left
* the step at 0.8 of DAC1's. The 22 kOhm degeneration was set on the assist bench, on the drawn
* cell, for a step of 1.01, 1.05 and 0.95 of DAC1's at tt, slow and fast.
XMSP SP PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSN SN PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMAP DP GP SP SP sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMAN DN GN SN SN sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRD SP SN VSS sky130_fd_pr__res_high_po w=0.35 l=24

* output mirrors
* LVT diodes stay below the pair's sources at ff; each output sink meets a fixed 25 uA source.
* L = 0.35 halves the diode node's capacitance against L = 0.5, and the drawn cell's residual
* charge after a DAC1 edge falls from 0.23 to 0.20 of the unassisted one at slow.
XMDP DP DP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=7 L=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMDN DN DN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=7 L=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMON OUTN DP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=7 L=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMOP OUTP DN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=7 L=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMPN OUTN PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPP OUTP PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends assist_ota
