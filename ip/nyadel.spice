* Nyadel top level: second-order one-bit CT delta-sigma modulator
.subckt nyadel VDD VSS INP INN VREFP VREFN VCM CLK EN DOUT READY

* clock gate, straight from the CLK port
xgate CLK EN VSS VSS VDD VDD GCLK sky130_fd_sc_hd__dlclkp_1

* wake-up control
* The sequencer's clock stops once READY is high, because its saturated count needs no clock
* and its flops would otherwise burn power on every cycle.
xpor VDD VSS VCM EN PORB nyadel_por
xready_inv READY VSS VSS VDD VDD READYB sky130_fd_sc_hd__inv_1
xseq_gate GCLK READYB VSS VSS VDD VDD SEQCLK sky130_fd_sc_hd__dlclkp_4
xseq VDD VSS SEQCLK EN PORB RST READY nyadel_seq
xbias VDD VSS EN IB1 IB2 nyadel_bias

* loop filter; OA joined to OUT on both integrators
xint1 VDD VSS INP INN VREFP VREFN VCM D DB EN RST IB1 X1P X1N INT1P INT1N INT1P INT1N nyadel_int1
xint2 VDD VSS INT1P INT1N VCM RST IB2 INT2P INT2N INT2P INT2N nyadel_int2

* int1 enters the sum crossed because both integrators invert
xsum VDD VSS INT1N INT1P INT2P INT2N VREFP VREFN D DB EN SUMP SUMN nyadel_sum
xquant VDD VSS SUMP SUMN GCLK EN D DB DOUT nyadel_quant

* estimated wire loads
cw_d D VSS 25f
cw_db DB VSS 25f
cw_gclk GCLK VSS 15f
cw_seqclk SEQCLK VSS 5f
cw_rst RST VSS 15f
cw_int1p INT1P VSS 20f
cw_int1n INT1N VSS 20f
cw_int2p INT2P VSS 15f
cw_int2n INT2N VSS 15f
cw_ib1 IB1 VSS 20f
cw_ib2 IB2 VSS 20f
.ends nyadel
