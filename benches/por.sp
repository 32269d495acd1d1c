* Nyadel power-on reset detector on slow supply ramps, EN tied to the supply

* references
vvcm vcm_src 0 {vcm}
rcm vcm_src vcm 50

* trip levels, from a crawl of 2 mV/us from 1.5 V up to the supply and back to 1.45 V
* A ramp 10 times faster reads each trip 5 to 10 mV further out, because the comparator's
* output node charges from the small current difference near its threshold.
vvdd_trip vdd_trip 0 pwl(0 0 10u 1.5 {10u + (vdd - 1.5) * 0.5m} {vdd} {20u + (vdd - 1.5) * 0.5m} {vdd}
+ {20u + (vdd - 1.5) * 0.5m + (vdd - 1.45) * 0.5m} 1.45)
xpor_trip vdd_trip 0 vcm vdd_trip porb_trip nyadel_por

* 100 us ramp
vvdd_slow vdd_slow 0 pwl(0 0 100u {vdd})
xpor_slow vdd_slow 0 vcm vdd_slow porb_slow nyadel_por

* 20 us ramp
vvdd_mid vdd_mid 0 pwl(0 0 20u {vdd})
xpor_mid vdd_mid 0 vcm vdd_mid porb_mid nyadel_por

* 100 us ramp that stops below the supply range
vvdd_short vdd_short 0 pwl(0 0 100u 1.55)
xpor_short vdd_short 0 vcm vdd_short porb_short nyadel_por

* 100 us ramp with EN tied to the supply and VCM rising with it, as from a VCM source on the
* same rail: the detector then has no reference, and PORB is released by the RC delay alone
vvdd_vcmramp vdd_vcmramp 0 pwl(0 0 100u {vdd})
vvcm_vcmramp vcm_vcmramp_src 0 pwl(0 0 100u {vdd / 2})
rcm_vcmramp vcm_vcmramp_src vcm_vcmramp 50
xpor_vcmramp vdd_vcmramp 0 vcm_vcmramp vdd_vcmramp porb_vcmramp nyadel_por

cporb_trip porb_trip 0 5f
cporb_slow porb_slow 0 5f
cporb_mid porb_mid 0 5f
cporb_short porb_short 0 5f
cporb_vcmramp porb_vcmramp 0 5f

.control
set num_threads=1
save v(vdd_trip) v(porb_trip) v(vdd_slow) v(porb_slow) v(vdd_mid) v(porb_mid) v(vdd_short) v(porb_short) v(vdd_vcmramp) v(porb_vcmramp)
+ i(vvdd_slow)
tran 10n 500u 0 50n
meas tran supply_a avg i(vvdd_slow) from=110u to=120u
let enabled_ua = -supply_a * 1e6
print enabled_ua
let vdd_trip = v(vdd_trip)
let porb_trip = v(porb_trip)
let vdd_slow = v(vdd_slow)
let porb_slow = v(porb_slow)
let vdd_mid = v(vdd_mid)
let porb_mid = v(porb_mid)
let vdd_short = v(vdd_short)
let porb_short = v(porb_short)
let vdd_vcmramp = v(vdd_vcmramp)
let porb_vcmramp = v(porb_vcmramp)
set wr_singlescale
set wr_vecnames
wrdata por.txt vdd_trip porb_trip vdd_slow porb_slow vdd_mid porb_mid vdd_short porb_short
+ vdd_vcmramp porb_vcmramp
.endc
.end
