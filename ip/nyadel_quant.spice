* Nyadel quantizer: StrongARM comparator, SR latch, falling-edge retiming and DAC drivers

.subckt nyadel_quant VDD VSS SUMP SUMN CLK EN D DB DOUT

* clock gating
* The NAND stops the comparator when EN is low even if CLK still runs.
xclock_gate CLK EN VSS VSS VDD VDD clock_b sky130_fd_sc_hd__nand2_2 ; drives the inverter and the flip-flop clock
xclock_buf clock_b VSS VSS VDD VDD clock_cmp sky130_fd_sc_hd__inv_2 ; tail and four precharge gates

* StrongARM comparator
xtail common clock_cmp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak on purpose, holds the common source near 0.2 V so VGS is 0.70 V at ss
xinput_p drain_p SUMP common VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; LVT conducts at VGS 0.70 V at ss, 4 um2 for offset
xinput_n drain_n SUMN common VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; LVT conducts at VGS 0.70 V at ss, 4 um2 for offset
xcross_np out_p out_n drain_p VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, fastest regeneration
xcross_nn out_n out_p drain_n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, fastest regeneration
xcross_pp out_p out_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, fastest regeneration
xcross_pn out_n out_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, fastest regeneration
xreset_op out_p clock_cmp VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; precharge well inside the low phase
xreset_on out_n clock_cmp VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; precharge well inside the low phase
xreset_dp drain_p clock_cmp VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; clears the last decision from the pair drains
xreset_dn drain_n clock_cmp VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; clears the last decision from the pair drains

* SR latch
* The buffers give each comparator output the same load whatever state the latch holds.
xbuffer_p out_p VSS VSS VDD VDD set_b sky130_fd_sc_hd__buf_1 ; smallest load on the comparator
xbuffer_n out_n VSS VSS VDD VDD reset_b sky130_fd_sc_hd__buf_1 ; smallest load on the comparator
xlatch_q set_b latch_qb VSS VSS VDD VDD latch_q sky130_fd_sc_hd__nand2_1
xlatch_qb reset_b latch_q VSS VSS VDD VDD latch_qb sky130_fd_sc_hd__nand2_1

* retiming on the falling edge of CLK
xretime clock_b latch_q EN VSS VSS VDD VDD retimed sky130_fd_sc_hd__dfrtp_1 ; EN low clears it, so D = 0 in power-down

* DAC drivers
* An inverter and an always-on transmission gate split one edge into two, and the weak
* cross-coupled pair pulls their crossings together. The inverters are kit cells because
* their high-Vt PMOS leak little at ff and 85 C, where our own 0.15 um PMOS leaked 0.3 uA.
* Every DAC edge therefore follows the falling edge of CLK by a fixed delay, whatever the
* comparator took.
xsplit retimed VSS VSS VDD VDD retimed_b sky130_fd_sc_hd__clkinv_2 ; balanced edges into both branches
xtrue retimed_b VSS VSS VDD VDD drive_db sky130_fd_sc_hd__clkinv_1 ; balanced edges
xpass_n retimed_b VDD drive_d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; narrow to slow the falling edge to the inverter's
xpass_p retimed_b VSS drive_d VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; sets the rising edge to the inverter's
xalign_dn drive_d drive_db VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak, or the pair latches
xalign_dp drive_d drive_db VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; long for leakage
xalign_dbn drive_db drive_d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak, or the pair latches
xalign_dbp drive_db drive_d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; long for leakage
xout_d drive_d VSS VSS VDD VDD D sky130_fd_sc_hd__clkinv_4 ; balanced 0.1 ns edges into about 70 fF
xout_db drive_db VSS VSS VDD VDD DB sky130_fd_sc_hd__clkinv_4 ; balanced 0.1 ns edges into about 70 fF

* bitstream output
xdout_buf retimed VSS VSS VDD VDD DOUT sky130_fd_sc_hd__buf_2 ; keeps the decimator load off D and DB

* wire loads
cwire_clock clock_cmp VSS 4f
cwire_clock_b clock_b VSS 3f
cwire_out_p out_p VSS 1f
cwire_out_n out_n VSS 1f
cwire_retimed retimed VSS 2f

.ends nyadel_quant
