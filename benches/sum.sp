* Nyadel summing node weights: int1's, int2's and DAC2's share of the summing node at DC

* Six copies of the summing cell, each at one operating point, solved in one .op. The weights
* are the summing node's differential voltage per differential volt of each integrator, and
* DAC2's per volt of reference, as the loop model takes them.

.param step = 0.1

vsupply vdd 0 {vdd}
venable enable_source 0 {vdd}
renable enable_source enable 50
vreference_p reference_p_source 0 {vrefp}
rreference_p reference_p_source reference_p 50
vreference_n reference_n_source 0 {vrefn}
rreference_n reference_n_source reference_n 50

* the integrators' outputs at the common mode, or a step above and below it
vcommon common_source 0 {vcm}
rcommon common_source common 50
vup up_source 0 {vcm + step / 2}
rup up_source up 50
vdown down_source 0 {vcm - step / 2}
rdown down_source down 50

* D low and DB high, or the other way round, through 50 Ohm; DAC2's gates draw no current at DC
vlow low_source 0 0
rlow low_source low 50
vhigh high_source 0 {vdd}
rhigh high_source high 50

* int1 up and down, int2 at the common mode, D = 0
xint1_up vdd 0 up down common common reference_p reference_n low high enable s1up_p s1up_n nyadel_sum
xint1_down vdd 0 down up common common reference_p reference_n low high enable s1dn_p s1dn_n nyadel_sum
* int2 up and down, int1 at the common mode, D = 0
xint2_up vdd 0 common common up down reference_p reference_n low high enable s2up_p s2up_n nyadel_sum
xint2_down vdd 0 common common down up reference_p reference_n low high enable s2dn_p s2dn_n nyadel_sum
* D = 1 and D = 0 with both integrators at the common mode
xbit_one vdd 0 common common common common reference_p reference_n high low enable sb1_p sb1_n nyadel_sum
xbit_zero vdd 0 common common common common reference_p reference_n low high enable sb0_p sb0_n nyadel_sum

.control
set num_threads=1
op
let int1_up = v(s1up_p) - v(s1up_n)
let int1_down = v(s1dn_p) - v(s1dn_n)
let int2_up = v(s2up_p) - v(s2up_n)
let int2_down = v(s2dn_p) - v(s2dn_n)
let bit_one = v(sb1_p) - v(sb1_n)
let bit_zero = v(sb0_p) - v(sb0_n)
let reference = v(reference_p) - v(reference_n)
let drive = v(up) - v(down)
* each weight in volts at the summing node per differential volt
let sum_int1_weight = (int1_up - int1_down) / (2 * drive)
let sum_int2_weight = (int2_up - int2_down) / (2 * drive)
* D = 1 puts VREFN on the SUMP leg, so DAC2 pulls the node down by its weight times the reference
let sum_dac2_weight = (bit_zero - bit_one) / (2 * reference)
print sum_int1_weight sum_int2_weight sum_dac2_weight
.endc

.end
