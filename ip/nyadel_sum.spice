* Nyadel passive feedforward summing node with DAC2

.subckt nyadel_sum VDD VSS INT1P INT1N INT2P INT2N VREFP VREFN D DB EN SUMP SUMN

* enable
xenable_inv EN VSS VSS VDD VDD enb sky130_fd_sc_hd__inv_1

* reference gates, open in power-down
* Every PMOS here sits in a well tied to VREFP, which cuts its on-resistance by about 13% at ss against a well on VDD.
xref_head vrefp_on enb VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; static, about 200 Ohm
xref_foot vrefn_on EN VREFN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; static, about 100 Ohm

* DAC2 switches
* Each side is an inverter between the gated references, so D = 1 puts VREFN on the SUMP leg.
xdac_p_up dac_p D vrefp_on VREFP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.9 kOhm, 24 fF on D
xdac_p_dn dac_p D vrefn_on VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.75 kOhm at tt, 0.95 kOhm at ss
xdac_n_up dac_n DB vrefp_on VREFP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as the SUMP leg
xdac_n_dn dac_n DB vrefn_on VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as the SUMP leg

* summing resistors
* res_high_po at w = 1 is 380 Ohm plus 324.8 Ohm per um of length at tt.
* The DAC2 legs are 85.0 kOhm so that with the switch path (about 1 kOhm) they make 86.0 kOhm.
xr_int1_p INT1P SUMP VSS sky130_fd_pr__res_high_po w=1 l=121.97 ; 40.0 kOhm
xr_int1_n INT1N SUMN VSS sky130_fd_pr__res_high_po w=1 l=121.97 ; 40.0 kOhm
xr_int2_p INT2P SUMP VSS sky130_fd_pr__res_high_po w=1 l=96.73 ; 31.8 kOhm
xr_int2_n INT2N SUMN VSS sky130_fd_pr__res_high_po w=1 l=96.73 ; 31.8 kOhm
xr_dac_p dac_p SUMP VSS sky130_fd_pr__res_high_po w=1 l=260.51 ; 85.0 kOhm
xr_dac_n dac_n SUMN VSS sky130_fd_pr__res_high_po w=1 l=260.51 ; 85.0 kOhm

* wire loads
cwire_sump SUMP VSS 10f
cwire_sumn SUMN VSS 10f
cwire_dac_p dac_p VSS 3f
cwire_dac_n dac_n VSS 3f

.ends nyadel_sum
