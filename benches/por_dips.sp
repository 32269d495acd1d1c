* Nyadel power-on reset with the sequencer, clock gates and bias through three supply dips

* wake-up control as in the top level, with the integrators' bias diodes as loads
.subckt wakeup VDD VSS VCM CLK EN PORB READY
xpor VDD VSS VCM EN PORB nyadel_por
xgate CLK EN VSS VSS VDD VDD GCLK sky130_fd_sc_hd__dlclkp_1
xready_inv READY VSS VSS VDD VDD READYB sky130_fd_sc_hd__inv_1
xseq_gate GCLK READYB VSS VSS VDD VDD SEQCLK sky130_fd_sc_hd__dlclkp_4
xseq VDD VSS SEQCLK EN PORB RST READY nyadel_seq
xbias VDD VSS EN IB1 IB2 nyadel_bias
xload1 IB1 IB1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload2 IB2 IB2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_gclk GCLK VSS 15f
cw_seqclk SEQCLK VSS 5f
cw_rst RST VSS 15f
cw_ib1 IB1 VSS 20f
cw_ib2 IB2 VSS 20f
cready READY VSS 20f
.ends wakeup

* reference and a 40 MHz clock, full swing through the dips
vvcm vcm_src 0 {vcm}
rcm vcm_src vcm 50
vclk clk_src 0 pulse(0 {vdd} 0 200p 200p 12.3n 25n)
rclk clk_src clk 50

* wake-up, then 1 us dips to 0.7, 0.3 and 0 V with 100 ns edges, each once READY is back
* At slow PORB returns up to 0.5 us after the supply, so the dips are 3.5 us apart.
* EN follows the supply, as from a driver on the same rail.
vvdd_dips vdd_dips 0 pwl(0 {vdd} 2u {vdd} 2.1u 0.7 3.1u 0.7 3.2u {vdd}
+ 5.5u {vdd} 5.6u 0.3 6.6u 0.3 6.7u {vdd} 9u {vdd} 9.1u 0 10.1u 0 10.2u {vdd})
ven_dips en_dips 0 pwl(0 0 100n 0 100.2n {vdd} 2u {vdd} 2.1u 0.7 3.1u 0.7 3.2u {vdd}
+ 5.5u {vdd} 5.6u 0.3 6.6u 0.3 6.7u {vdd} 9u {vdd} 9.1u 0 10.1u 0 10.2u {vdd})
xdips vdd_dips 0 vcm clk en_dips porb_dips ready_dips wakeup

* trtol=10 and bypass=1 take a fifth off the run. PORB's return after a dip moves by up to
* 17 ns of its 0.4 us and READY by one clock, with the same verdicts.
.option klu method=gear trtol=10 bypass=1

.control
set num_threads=1
save v(clk)
+ v(vdd_dips) v(en_dips) v(porb_dips) v(ready_dips)
tran 100p 12.3u 0 1n
let clock = v(clk)
let vdd_dips = v(vdd_dips)
let en_dips = v(en_dips)
let porb_dips = v(porb_dips)
let ready_dips = v(ready_dips)
set wr_singlescale
set wr_vecnames
wrdata por_dips.txt clock vdd_dips en_dips porb_dips ready_dips
.endc
.end
