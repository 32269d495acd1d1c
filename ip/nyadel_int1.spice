* First integrator: active-RC with DAC1, assistant OTA and reset

.subckt nyadel_int1 VDD VSS INP INN VREFP VREFN VCM D DB EN RST IB XP XN OAP OAN OUTP OUTN
* mult repeats m on kit devices, so that their mismatch scales with the whole area

* bias input
* IB sinks 10 uA from the bias block into this diode; EN low pulls its gate to VDD
XMB0 IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPD IB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch controls
* The DAC, replica and input switches conduct only with EN high and RST low. D = 0 and DB = 1
* in power-down, so EN must gate them.
XIRSTB RST VSS VSS VDD VDD RSTB sky130_fd_sc_hd__inv_2
XNINON EN RSTB VSS VSS VDD VDD INONB sky130_fd_sc_hd__nand2_2
XIINON INONB VSS VSS VDD VDD INON sky130_fd_sc_hd__inv_2
XNDON D EN RSTB VSS VSS VDD VDD DONB sky130_fd_sc_hd__nand3_4
XIDON DONB VSS VSS VDD VDD DON sky130_fd_sc_hd__inv_2
XNDBON DB EN RSTB VSS VSS VDD VDD DBONB sky130_fd_sc_hd__nand3_4
XIDBON DBONB VSS VSS VDD VDD DBON sky130_fd_sc_hd__inv_2
XNCLON EN RST VSS VSS VDD VDD CLONB sky130_fd_sc_hd__nand2_1
XICLON CLONB VSS VSS VDD VDD CLON sky130_fd_sc_hd__inv_1

* R1 and its series gate
* The gate sits on the virtual-ground side, where it always sees VCM, so its resistance is a
* constant in the input gain and does not distort (at the signal level it gave -60 dBc of third
* harmonic at slow). Each DAC1 branch carries the same gate, so the gates cancel between the two
* paths, and R1 is longer than RDAC1 by the DAC1 switch's mean resistance at tt (105 Ohm).
* Half the DAC1 switch is enough here (180 Ohm at tt, 580 Ohm at slow), and a larger gate
* loads the virtual ground: the full-size pair cost 22% of the loop's unity-gain frequency.
* R1 and RDAC1 are each two units in series, interleaved in one array; two 42.135 um units
* equal one 85.5 um strip, because the kit counts the head resistance once a unit.
XR1PA INP R1PM VSS sky130_fd_pr__res_high_po w=1.41 l=42.365
XR1PB R1PM AP VSS sky130_fd_pr__res_high_po w=1.41 l=42.365
XR1NA INN R1NM VSS sky130_fd_pr__res_high_po w=1.41 l=42.365
XR1NB R1NM AN VSS sky130_fd_pr__res_high_po w=1.41 l=42.365
XSINPN AP INON XP VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSINPP AP INONB XP VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XSINNN AN INON XN VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSINNP AN INONB XN VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

* DAC1
* D = 1 feeds XP from VREFN and XN from VREFP
XSDPNN VREFN DON DACP VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XSDPNP VREFN DONB DACP VDD sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 ad=13.9 as=13.9 pd=96.58 ps=96.58
XSDPPN VREFP DBON DACP VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XSDPPP VREFP DBONB DACP VDD sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 ad=13.9 as=13.9 pd=96.58 ps=96.58
XSDNPN VREFP DON DACN VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XSDNPP VREFP DONB DACN VDD sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 ad=13.9 as=13.9 pd=96.58 ps=96.58
XSDNNN VREFN DBON DACN VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XSDNNP VREFN DBONB DACN VDD sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 ad=13.9 as=13.9 pd=96.58 ps=96.58
XRDACPA DACP RDPM VSS sky130_fd_pr__res_high_po w=1.41 l=42.135
XRDACPB RDPM BP VSS sky130_fd_pr__res_high_po w=1.41 l=42.135
XRDACNA DACN RDNM VSS sky130_fd_pr__res_high_po w=1.41 l=42.135
XRDACNB RDNM BN VSS sky130_fd_pr__res_high_po w=1.41 l=42.135
* DAC1 gates, always on while converting
* The same gate as the input's, at the same VCM, so the two paths into X match.
XSBPN BP INON XP VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSBPP BP INONB XP VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XSBNN BN INON XN VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSBNP BN INONB XN VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

* replica DAC
* A third of the DAC1 switch, enough for the 200 kOhm divider of the OTA and its 0.2 pF bypass
XSRPNN VREFN DON REPP VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSRPNP VREFN DONB REPP VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSRPPN VREFP DBON REPP VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSRPPP VREFP DBONB REPP VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSRNPN VREFP DON REPN VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSRNPP VREFP DONB REPN VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSRNNN VREFN DBON REPN VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSRNNP VREFN DBONB REPN VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* amplifiers
XOPAMP VDD VSS XP XN OAP OAN OUTP OUTN VCM IB opamp1
XASSIST VDD VSS REPP REPN OUTP OUTN IB assist_ota

* integrating capacitors, 1.25 pF
* Four units a side, placed in common centroid. Each is 293 fF, and the drawn wiring adds 81 fF
* from X to OUT in parallel, which brings C1 to 1.25 pF.
XC1P1 XP OUTP sky130_fd_pr__cap_mim_m3_1 w=11.93 l=11.93
XC1P2 XP OUTP sky130_fd_pr__cap_mim_m3_1 w=11.93 l=11.93
XC1P3 XP OUTP sky130_fd_pr__cap_mim_m3_1 w=11.93 l=11.93
XC1P4 XP OUTP sky130_fd_pr__cap_mim_m3_1 w=11.93 l=11.93
XC1N1 XN OUTN sky130_fd_pr__cap_mim_m3_1 w=11.93 l=11.93
XC1N2 XN OUTN sky130_fd_pr__cap_mim_m3_1 w=11.93 l=11.93
XC1N3 XN OUTN sky130_fd_pr__cap_mim_m3_1 w=11.93 l=11.93
XC1N4 XN OUTN sky130_fd_pr__cap_mim_m3_1 w=11.93 l=11.93

* reset
* RST joins X to OUT through 100 kOhm and holds X at VCM through 5 kOhm, with the input and DAC
* switches open, so X moves by only 5/105 of any OUT excursion. With a plain switch across C1
* the op-amp has a second stable state in reset, with OUT and X near VDD and the input pair cut
* off, and it started there at ss. C1 discharges with a time constant of about 130 ns.
XRRSTP XP RMP VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XSRSTPN RMP RST OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSRSTPP RMP RSTB OUTP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRRSTN XN RMN VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XSRSTNN RMN RST OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSRSTNP RMN RSTB OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRCLP XP CMP VSS sky130_fd_pr__res_high_po w=0.35 l=4.06
XSCLPN CMP CLON VCM VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSCLPP CMP CLONB VCM VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRCLN XN CMN VSS sky130_fd_pr__res_high_po w=0.35 l=4.06
XSCLNN CMN CLON VCM VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSCLNP CMN CLONB VCM VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends nyadel_int1
