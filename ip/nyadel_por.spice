* Nyadel power-on reset: supply-level detector against VCM, and a power-up delay

.subckt nyadel_por VDD VSS VCM EN PORB

* supply divider
* The trip is VCM times the string's ratio, so the string repeats one unit (72 kOhm,
* 0.35 x 72 um) to hold that ratio over the resistor corners. The rising trip is 1.689 V at
* slow. While the output is high RH adds 0.2 of a unit, which takes the falling trip about
* 10 mV lower. About 0.7 uA at 1.8 V: the units are short so that DIV, behind the comparator's
* gate, follows the supply within a few hundred ns.
xrt1 VDD T1 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrt2 T1 T2 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrt3 T2 T3 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrt4 T3 T4 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrt5 T4 T5 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrt6 T5 T6 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrt7 T6 T7 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrt8 T7 T8 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrt9 T8 T9 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrt10 T9 T10 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrt11 T10 T11 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrt12 T11 T12 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrt13 T12 T13 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrt14 T13 T14 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrt15 T14 DIV VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrb1 DIV B1 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrb2 B1 B2 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrb3 B2 B3 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrb4 B3 B4 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrb5 B4 B5 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrb6 B5 B6 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrb7 B6 B7 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrb8 B7 B8 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrb9 B8 B9 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrb10 B9 B10 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrb11 B10 B11 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrb12 B11 B12 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrb13 B12 B13 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrb14 B13 B14 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrb15 B14 B15 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrb16 B15 B16 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrb17 B16 TRIM VSS sky130_fd_pr__res_high_po w=0.35 l=72
* trim, about 4 mV down, to centre the slow corner's trip between 1.68 V and 1.71 V less a step
xrtrim TRIM HYS VSS sky130_fd_pr__res_high_po w=0.35 l=6.6
xrh HYS BOTTOM VSS sky130_fd_pr__res_high_po w=0.35 l=14.1
* shorts RH while the supply is below the trip
xmhys HYS BELOW BOTTOM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The switch sits at the bottom, so the string floats up to VDD while EN is low and DIV starts
* above VCM. Otherwise DIV would have to charge up through 0.55 MOhm on every enable, and at
* slow, 24 mV above the trip, that held PORB low for several hundred ns. The price: an enable
* at a supply below the trip shows PORB high until DIV has fallen below VCM and the mirror has
* settled, 0.3 us at 1.60 V, well inside the 43 clocks before RST falls.
* a few kOhm against 2.3 MOhm
xmdivon BOTTOM EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator, DIV against VCM
* Once enabled, a comparator with no tail current or no mirror headroom lets OUTC fall, so it
* reads a low supply.
* 32 um2 pair: its threshold mismatch sets most of the trip's 2.7 mV sigma at slow, and its
* gate on DIV is what the string must charge
xmin1 MIR DIV TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmin2 OUTC VCM TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* low threshold leaves the pair its drain headroom at 1.4 V, ss, -40 C; long, so their gm is
* a fraction of the pair's and their mismatch counts little
xmld1 D1 MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmld2 OUTC MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The mirror must settle from below, where the diode has current to spare and OUTC reads a
* good supply. From above it slews on the pair's current alone, and at 1.71 V OUTC falls
* meanwhile and trips BELOW. So MIR waits at VCM while EN is low, and the diode closes through
* a switch in its drain, because closed at VCM it would draw the diode's full current.
xmdiode D1 ENB MIR VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpreset MIR ENB VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tail, about 1 uA from the 0.35 V left under VCM, so the mirror's 0.35 pF of gate settles in
* about 0.1 us
xmtail TAIL EN TSW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrtail TSW VSS VSS sky130_fd_pr__res_high_po w=0.35 l=375
* holds OUTC high while disabled, so the comparator starts out reading a good supply
xmpre OUTC EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level inverter
* OUTC only falls to the tail node, 0.3 to 0.45 V, so the pull-down is a long stack that
* stays near off there. The pull-up has the low threshold so that BELOW rises ahead of the
* output's pull-up as a collapsed supply returns, which keeps PORB from a glitch there.
xmlvp BELOW OUTC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmlvn1 BELOW OUTC LVS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlvn2 LVS OUTC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-up delay
* This part needs no reference and no enable, and covers a supply ramp before VCM is up.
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

* output, PORB = not (BELOW or TRIPB)
* weak pull-up, only the sequencer's reset gate to drive
xmop1 PO1 BELOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmop2 PORB TRIPB PO1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon1 PORB BELOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon2 PORB TRIPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends nyadel_por
