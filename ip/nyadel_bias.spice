* Nyadel bias generator: constant-gm beta multiplier on high-resistance poly

.subckt nyadel_bias VDD VSS EN IB1 IB2
* mult repeats m on kit devices, so that their mismatch scales with the whole area

* enable inverter
xmeninvp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmeninvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* core, 5 uA a branch
* long devices keep the mirror error from unequal drain voltages small
xmp1 NB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID about 10 at 5 uA
xmn1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* K = 4, so gm1 is close to 1/RS
xmn2 PB NB RS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs RS VSS VSS sky130_fd_pr__res_high_po w=1 l=57

* start-up
* MS1 is weak so that MS2 wins once NB is up. While SU is high MS3 pulls PB into NB.
xms1 SU ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2 SU NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3 PB SU NB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4 SU ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down clamps
xmpdp PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpdn NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* outputs, 10 uA each
xmo1 IB1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo2 IB2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output pull-ups
* The second integrator has no EN, so we pull the consumers' diode gates to VDD here while EN
* is low. Otherwise they would drift up slowly and their mirrors would leak for microseconds.
xmpu1 IB1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpu2 IB2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* start-up kick for int1's bias line
* IB1 carries about 2.3 pF of PMOS source gates in int1 and falls from VDD at 10 uA, which took
* 0.5 us at slow and left op-amp 1 settling into the release. When EN rises, KICK falls and the
* 3.5 pF capacitor pulls IB1 down by about 1 V at once, near the threshold of int1's sources.
* The kick is only as large as KICK's recharge during the power-down before it, so the pull-up
* brings KICK within 5 mV of VDD in 50 ns at every corner. Its rise lifts IB1 up to 0.1 V above
* VDD for a few ns, which only turns int1's sources further off.
xmkp KICK EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkn KICK EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck KICK IB1 sky130_fd_pr__cap_mim_m3_1 w=42 l=42

.ends nyadel_bias
