* Nyadel power-on reset enabled at a settled supply, after a long and after a short power-down

* references
vvdd vdd 0 {vdd}
vvcm vcm_src 0 {vcm}
rcm vcm_src vcm 50

* EN from power-down at its operating point, high for 3 us, low for 50 ns and high again,
* each through 50 Ohm with 200 ps edges
ven en_src 0 pwl(0 0 0.5u 0 {0.5u + 0.2n} {vdd} 3.5u {vdd} {3.5u + 0.2n} 0
+ 3.55u 0 {3.55u + 0.2n} {vdd})
ren en_src en 50

xpor vdd 0 vcm en porb nyadel_por

* the sequencer's reset gate
xreset en porb 0 0 vdd vdd resetn sky130_fd_sc_hd__and2_0
cresetn resetn 0 5f

.control
set num_threads=1
save v(vdd) v(en) v(porb) v(xpor.outc)
tran 1n 6.55u 0 5n
let vdd = v(vdd)
let en = v(en)
let porb = v(porb)
* the comparator output, whose low point is the margin that mismatch moves
let outc = v(xpor.outc)
set wr_singlescale
set wr_vecnames
wrdata por_enable.txt vdd en porb outc
.endc
.end
