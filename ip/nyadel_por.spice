* Nyadel power-on reset: gated RC delay into a Schmitt trigger

.subckt nyadel_por VDD VSS PORB

* supply gate and RC
* The standard PMOS with its gate at VSS only conducts once VDD is near its 1 V threshold,
* so the RC does not start to charge on the bottom of a supply ramp.
xmgate GATED VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 600 kOhm and 1 pF, 0.65 to 1.1 us to the trip point after a supply step
xrdelay GATED RAMP VSS sky130_fd_pr__res_high_po w=0.35 l=600
xcdelay RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Schmitt trigger, trips near 0.6 VDD going up
xmsp1 SP RAMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp2 TRIPB RAMP SP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmspf SP TRIPB VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn1 SN RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn2 TRIPB RAMP SN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsnf SN TRIPB VDD VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output driver
xmop PORB TRIPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmon PORB TRIPB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends nyadel_por
