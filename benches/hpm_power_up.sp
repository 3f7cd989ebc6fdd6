HPM power-up from two starting states

.include benches/hpm_bench.inc

* crystal, let go at the settled motional current when the holds open
.include benches/crystal.inc
xpads xi xo 0 crystal_pads
xshunt xi xo crystal_shunt
xxtal xi xo crystal_arm preload={ipreload} release=20u

* preload, set by benches/hpm_power_up.py to the settled motional current of the corner
.param ipreload=0

* crystal node holds through 1 kohm, opened at 20 us
vhold_i hold_i 0 dc 0
rhold_i hold_i hold_i_r 1k
shold_i hold_i_r xi hold_on 0 hold_switch
vhold_o hold_o 0 dc 0
rhold_o hold_o hold_o_r 1k
shold_o hold_o_r xo hold_on 0 hold_switch
vhold_on hold_on 0 pwl(0 1 20u 1 20.01u 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

.options method=gear reltol=1e-4
.control
set num_threads=1
let supply = @vdd[dc]
let threshold_n = @vvthn[dc]

* ramp the supplies, HPE and the threshold pins over 10 us
* The bench sinks follow the supply through their compliance, so IBHP and IREF ramp with it.
alter @vdd[pwl] = [ 0 0 10u $&supply ]
alter @vddl[pwl] = [ 0 0 10u $&supply ]
alter @vddc[pwl] = [ 0 0 10u $&supply ]
alter @vhpe_s[pwl] = [ 0 0 10u $&supply ]
alter @vvthp[pwl] = [ 0 0 10u $&supply ]
alter @vvthn[pwl] = [ 0 0 10u $&threshold_n ]

* start A, XI held low and XO high
echo "hpm_power_up: XI held low and XO high until 20 us, then 180 us free"
alter @vhold_i[pwl] = [ 0 0 1 0 ]
alter @vhold_o[pwl] = [ 0 0 10u $&supply ]
tran 10n 200u 0 100n uic
meas tran xi_held_a find v(xi) at=19u
meas tran xo_held_a find v(xo) at=19u
let idd_core = -i(vdd) - (v(ibhp) - v(ibhp_s)) / 10k - (v(iref) - v(iref_s)) / 10k
meas tran idd_a avg idd_core from=190u to=200u
meas tran idd_a_early avg idd_core from=170u to=180u
meas tran xi_a avg v(xi) from=190u to=200u
meas tran xo_a avg v(xo) from=190u to=200u
meas tran top_a avg v(xdut.xhpm.top) from=190u to=200u
let ibhp_pin_a = (v(ibhp) - v(ibhp_s)) / 10k
meas tran ibhp_pin_a_avg avg ibhp_pin_a from=190u to=200u

* start B, XI held high and XO low
echo "hpm_power_up: XI held high and XO low until 20 us, then 180 us free"
alter @vhold_i[pwl] = [ 0 0 10u $&supply ]
alter @vhold_o[pwl] = [ 0 0 1 0 ]
tran 10n 200u 0 100n uic
meas tran xi_held_b find v(xi) at=19u
meas tran xo_held_b find v(xo) at=19u
let idd_core = -i(vdd) - (v(ibhp) - v(ibhp_s)) / 10k - (v(iref) - v(iref_s)) / 10k
meas tran idd_b avg idd_core from=190u to=200u
meas tran idd_b_early avg idd_core from=170u to=180u
meas tran xi_b avg v(xi) from=190u to=200u
meas tran xo_b avg v(xo) from=190u to=200u
meas tran top_b avg v(xdut.xhpm.top) from=190u to=200u

* settled currents and operating point
let idd_a_ua = tran1.idd_a * 1e6
let idd_b_ua = tran2.idd_b * 1e6
let idd_difference_ua = (tran2.idd_b - tran1.idd_a) * 1e6
let drift_a_ua = (tran1.idd_a - tran1.idd_a_early) * 1e6
let drift_b_ua = (tran2.idd_b - tran2.idd_b_early) * 1e6
let mirror_vds_a_mv = (supply - tran1.top_a) * 1e3
let mirror_vds_b_mv = (supply - tran2.top_b) * 1e3
let ibhp_hpm_ua = tran1.ibhp_pin_a_avg * 1e6
print idd_a_ua idd_b_ua idd_difference_ua drift_a_ua drift_b_ua
print tran1.xi_a tran1.xo_a tran1.top_a mirror_vds_a_mv
print tran2.xi_b tran2.xo_b tran2.top_b mirror_vds_b_mv
print ibhp_hpm_ua

* pin currents in LPM at full code
echo "hpm_power_up: LPM operating point at code 31"
alter vhpe_s dc = 0
alter vlpe_s dc = $&supply
alter vcode0_s dc = $&supply
alter vcode1_s dc = $&supply
alter vcode2_s dc = $&supply
alter vcode3_s dc = $&supply
alter vcode4_s dc = $&supply
op
let ibhp_lpm_na = (v(ibhp) - v(ibhp_s)) / 10k * 1e9
let iref_lpm_na = (v(iref) - v(iref_s)) / 10k * 1e9
let lpm_xi_minus_xo_mv = (v(xi) - v(xo)) * 1e3
print ibhp_lpm_na iref_lpm_na lpm_xi_minus_xo_mv
.endc

.end
