* Sequencer on a 1 us supply ramp with EN already high: READY must wait for the power-on reset
vvdd vdd 0 pwl(0 0 1u {vdd})
vclk clk_src 0 pulse(0 {vdd} 0 200p 200p 12.3n 25n)
rclk clk_src clk 50
ven en_src 0 {vdd}
ren en_src en 50

xpor vdd 0 porb nyadel_por
xseq vdd 0 clk en porb rst ready nyadel_seq
cready ready 0 20f
crst rst 0 30f

.control
set num_threads=1
save v(ready) v(porb) v(vdd)
tran 200p 4u 0 500p uic
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran porb_high when v(porb)=$&half rise=1
meas tran ready_high when v(ready)=$&half rise=1 from=1u
let ready_low_cycles = (ready_high - 1e-6) / 25e-9
print porb_high ready_low_cycles
.endc
.end
