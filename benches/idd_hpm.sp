HPM supply current while oscillating

.include benches/hpm_bench.inc

* crystal, motional current preloaded and let go at 1 ns
.include benches/crystal.inc
xpads xi xo 0 crystal_pads
xshunt xi xo crystal_shunt
xxtal xi xo crystal_arm preload={ipreload} release=1n

* preload, set by benches/idd_hpm.py to the settled motional current of the corner
.param ipreload=0.32m

.options method=trap reltol=1e-4
.control
set num_threads=1

* The clocks stay off (CLK_EN low): the slicer bench gives their HPM current, and with the slicer
* switching this deck stopped on a time step too small at the kit buffers' inner nodes.

* core current at the operating point, before the crystal is let go
op
let idd_op_ua = (-i(vdd) - (v(ibhp) - v(ibhp_s)) / 10k - (v(iref) - v(iref_s)) / 10k) * 1e6
print idd_op_ua

echo "idd_hpm: 320 cycles in HPM from a crystal preloaded at its settled swing"
tran 1n 20u 0 1n

* average over the last 50 cycles
let idd_total = -i(vdd)
let ibhp_pin = (v(ibhp) - v(ibhp_s)) / 10k
let iref_pin = (v(iref) - v(iref_s)) / 10k
let idd_core = idd_total - ibhp_pin - iref_pin
meas tran idd_core_avg avg idd_core from=16.875u to=20u
meas tran idd_total_avg avg idd_total from=16.875u to=20u
meas tran reference_avg avg ibhp_pin from=16.875u to=20u
meas tran xi_max max v(xi) from=16.875u to=20u
meas tran xi_min min v(xi) from=16.875u to=20u
meas tran xi_first_max max v(xi) from=2u to=5.125u
meas tran xi_first_min min v(xi) from=2u to=5.125u
let idd_ua = idd_core_avg * 1e6
let idd_total_ua = idd_total_avg * 1e6
let ibhp_pin_ua = reference_avg * 1e6
let xi_amplitude_mv = (xi_max - xi_min) / 2 * 1e3
let xi_start_amplitude_mv = (xi_first_max - xi_first_min) / 2 * 1e3
print idd_ua
print idd_total_ua
print ibhp_pin_ua
print xi_start_amplitude_mv
print xi_amplitude_mv
.endc

.end
