* Nyadel quantizer offset from a slow differential ramp, up then down

.param ramp = 20m
.param start = 50n
.param half_time = 2u
.param peak = {start + half_time}
.param stop = {start + 2 * half_time}

* supply, enable and clock
vsupply vdd 0 {vdd}
venable enable_source 0 {vdd}
renable enable_source enable 50
vclock clock_source 0 pulse(0 {vdd} 0 200p 200p 12.3n 25n)
rclock clock_source clock 50

* differential ramp around vcm, 0.5 mV a clock period
vinput_p input_p 0 pwl(0 {vcm - ramp/2} {start} {vcm - ramp/2} {peak} {vcm + ramp/2} {stop} {vcm - ramp/2})
vinput_n input_n 0 pwl(0 {vcm + ramp/2} {start} {vcm + ramp/2} {peak} {vcm - ramp/2} {stop} {vcm + ramp/2})
rsource_p input_p source_p 50
rsource_n input_n source_n 50

* summing node source impedance
xsum_p source_p sump 0 sky130_fd_pr__res_high_po w=1 l=45.01
xsum_n source_n sumn 0 sky130_fd_pr__res_high_po w=1 l=45.01
cwire_sump sump 0 10f
cwire_sumn sumn 0 10f

xquant vdd 0 sump sumn clock enable d db dout nyadel_quant

* DAC2 in its own summing cell, DAC1 gating in int1, and the decimator flip-flop
vreference_p reference_p_source 0 {vrefp}
rreference_p reference_p_source reference_p 50
vreference_n reference_n_source 0 {vrefn}
rreference_n reference_n_source reference_n 50
vcommon common_source 0 {vcm}
rcommon common_source common 50
xdac2 vdd 0 common common common common reference_p reference_n d db enable dac2_p dac2_n nyadel_sum
xdac1_d d enable vdd 0 0 vdd vdd dac1_d sky130_fd_sc_hd__nand3_4
xdac1_db db enable vdd 0 0 vdd vdd dac1_db sky130_fd_sc_hd__nand3_4
cwire_d d 0 25f
cwire_db db 0 25f
xdecimator clock dout 0 0 vdd vdd decimated sky130_fd_sc_hd__dfxtp_1
cwire_dout dout 0 20f

.control
set num_threads=1
save v(dout) v(input_p) v(input_n)
tran 0.5n 4.1u

meas tran trip_up_time when v(dout)=0.9 rise=1 from=50n
meas tran trip_down_time when v(dout)=0.9 fall=1 from=2.05u
meas tran trip_up_p find v(input_p) at=trip_up_time
meas tran trip_up_n find v(input_n) at=trip_up_time
meas tran trip_down_p find v(input_p) at=trip_down_time
meas tran trip_down_n find v(input_n) at=trip_down_time

let offset_mv = 500 * (trip_up_p - trip_up_n + trip_down_p - trip_down_n)
let hysteresis_mv = 1000 * (trip_up_p - trip_up_n - trip_down_p + trip_down_n)
print offset_mv hysteresis_mv
.endc

.end
