* Nyadel power-on reset with the sequencer, clock gates and bias on 1 us supply ramps, and an
* enable at a supply below the trip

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

* EN rising at a supply that stopped at 1.60 V, below the falling trip, once the RC delay is
* over: the comparator starts out reading a good supply, so PORB shows until it has decided,
* and READY, 59 clocks later, must still never rise. The run lasts those 59 clocks past EN.
vvdd_late vdd_late 0 pwl(0 0 100n 0 1.1u 1.6)
ven_late en_late 0 pwl(0 0 2.4u 0 2.42u 1.6)
xlate vdd_late 0 vcm clk en_late porb_late ready_late wakeup

* trtol=10 and bypass=1 take a fifth off the run. PORB's edges move by up to 7 ns, with the
* same verdicts.
.option klu method=gear trtol=10 bypass=1

.control
set num_threads=1
save v(clk)
+ v(vdd_ramp) v(en_ramp) v(porb_ramp) v(ready_ramp)
+ v(vdd_short) v(en_short) v(porb_short) v(ready_short)
+ v(vdd_late) v(en_late) v(porb_late) v(ready_late)
tran 100p 4.4u 0 1n
let clock = v(clk)
let vdd_ramp = v(vdd_ramp)
let en_ramp = v(en_ramp)
let porb_ramp = v(porb_ramp)
let ready_ramp = v(ready_ramp)
let vdd_short = v(vdd_short)
let en_short = v(en_short)
let porb_short = v(porb_short)
let ready_short = v(ready_short)
let vdd_late = v(vdd_late)
let en_late = v(en_late)
let porb_late = v(porb_late)
let ready_late = v(ready_late)
set wr_singlescale
set wr_vecnames
wrdata por_ramps.txt clock vdd_ramp en_ramp porb_ramp ready_ramp
+ vdd_short en_short porb_short ready_short
+ vdd_late en_late porb_late ready_late
.endc
.end
