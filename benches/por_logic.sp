* Nyadel power-on reset with the sequencer, clock gates and bias on ramps and supply dips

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

* reference and a 40 MHz clock
* The clock stays full swing through every dip. EN follows its case's supply, and we give it
* as a PWL of its own because a behavioural source there slowed the run about 50 times.
vvcm vcm_src 0 {vcm}
rcm vcm_src vcm 50
vclk clk_src 0 pulse(0 {vdd} 0 200p 200p 12.3n 25n)
rclk clk_src clk 50

* 1 us ramp with EN tied to the supply
vvdd_ramp vdd_ramp 0 pwl(0 0 100n 0 1.1u {vdd})
ren_ramp vdd_ramp en_ramp 50
xramp vdd_ramp 0 vcm clk en_ramp porb_ramp ready_ramp wakeup

* 1 us ramp that stops at 1.55 V, below the supply range
vvdd_short vdd_short 0 pwl(0 0 100n 0 1.1u 1.55)
ren_short vdd_short en_short 50
xshort vdd_short 0 vcm clk en_short porb_short ready_short wakeup

* dip to 0.7 V for 1 us with 100 ns edges, from a settled wake
vvdd_dip07 vdd_dip07 0 pwl(0 {vdd} 2u {vdd} 2.1u 0.7 3.1u 0.7 3.2u {vdd})
ven_dip07 en_dip07 0 pwl(0 0 100n 0 100.2n {vdd} 2u {vdd} 2.1u 0.7 3.1u 0.7 3.2u {vdd})
xdip07 vdd_dip07 0 vcm clk en_dip07 porb_dip07 ready_dip07 wakeup

* dip to 0.3 V
vvdd_dip03 vdd_dip03 0 pwl(0 {vdd} 2u {vdd} 2.1u 0.3 3.1u 0.3 3.2u {vdd})
ven_dip03 en_dip03 0 pwl(0 0 100n 0 100.2n {vdd} 2u {vdd} 2.1u 0.3 3.1u 0.3 3.2u {vdd})
xdip03 vdd_dip03 0 vcm clk en_dip03 porb_dip03 ready_dip03 wakeup

* dip to 0 V
vvdd_dip00 vdd_dip00 0 pwl(0 {vdd} 2u {vdd} 2.1u 0 3.1u 0 3.2u {vdd})
ven_dip00 en_dip00 0 pwl(0 0 100n 0 100.2n {vdd} 2u {vdd} 2.1u 0 3.1u 0 3.2u {vdd})
xdip00 vdd_dip00 0 vcm clk en_dip00 porb_dip00 ready_dip00 wakeup

.option klu method=gear

.control
set num_threads=1
save v(clk) v(vdd_ramp) v(porb_ramp) v(ready_ramp) v(vdd_short) v(porb_short) v(ready_short) v(vdd_dip07) v(porb_dip07) v(ready_dip07) v(vdd_dip03) v(porb_dip03) v(ready_dip03) v(vdd_dip00) v(porb_dip00) v(ready_dip00)
tran 100p 5.3u 0 1n
let clock = v(clk)
let vdd_ramp = v(vdd_ramp)
let porb_ramp = v(porb_ramp)
let ready_ramp = v(ready_ramp)
let vdd_short = v(vdd_short)
let porb_short = v(porb_short)
let ready_short = v(ready_short)
let vdd_dip07 = v(vdd_dip07)
let porb_dip07 = v(porb_dip07)
let ready_dip07 = v(ready_dip07)
let vdd_dip03 = v(vdd_dip03)
let porb_dip03 = v(porb_dip03)
let ready_dip03 = v(ready_dip03)
let vdd_dip00 = v(vdd_dip00)
let porb_dip00 = v(porb_dip00)
let ready_dip00 = v(ready_dip00)
set wr_singlescale
set wr_vecnames
wrdata por_logic.txt clock vdd_ramp porb_ramp ready_ramp vdd_short porb_short ready_short vdd_dip07 porb_dip07 ready_dip07 vdd_dip03 porb_dip03 ready_dip03 vdd_dip00 porb_dip00 ready_dip00
.endc
.end
