HPM supply current while oscillating

.include spice/winxo.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, logic drivers apart
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* bench references
iibhp ibhp_s 0 dc 5u
ribhp_p ibhp_s 0 1g
ribhp ibhp_s ibhp 10k
iiref iref_s 0 dc 200n
riref_p iref_s 0 1g
riref iref_s iref 10k
vvthp vthp_s 0 dc {vdd}
rvthp vthp_s vthp 10k
vvthn vthn_s 0 dc {vdd - 0.011}
rvthn vthn_s vthn 10k

* controls through kit buffers, HPM at code 0
vhpe_s hpe_s 0 dc {vdd}
rhpe_s hpe_s hpe_a 1k
xhpe_buf hpe hpe_a vddl 0 sg13g2_buf_2
vlpe_s lpe_s 0 dc 0
rlpe_s lpe_s lpe_a 1k
xlpe_buf lpe lpe_a vddl 0 sg13g2_buf_2
vquench_s quench_s 0 dc 0
rquench_s quench_s quench_a 1k
xquench_buf quench quench_a vddl 0 sg13g2_buf_2
vcode0_s code0_s 0 dc 0
rcode0_s code0_s code0_a 1k
xcode0_buf code0 code0_a vddl 0 sg13g2_buf_2
vcode1_s code1_s 0 dc 0
rcode1_s code1_s code1_a 1k
xcode1_buf code1 code1_a vddl 0 sg13g2_buf_2
vcode2_s code2_s 0 dc 0
rcode2_s code2_s code2_a 1k
xcode2_buf code2 code2_a vddl 0 sg13g2_buf_2
vcode3_s code3_s 0 dc 0
rcode3_s code3_s code3_a 1k
xcode3_buf code3 code3_a vddl 0 sg13g2_buf_2
vcode4_s code4_s 0 dc 0
rcode4_s code4_s code4_a 1k
xcode4_buf code4 code4_a vddl 0 sg13g2_buf_2
vdet_en_s det_en_s 0 dc 0
rdet_en_s det_en_s det_en_a 1k
xdet_en_buf det_en det_en_a vddl 0 sg13g2_buf_2
vdet_clk_s det_clk_s 0 dc 0
rdet_clk_s det_clk_s det_clk_a 1k
xdet_clk_buf det_clk det_clk_a vddl 0 sg13g2_buf_2

* core and its logic load
xdut xi xo ibhp iref vthp vthn hpe lpe quench code0 code1 code2 code3 code4
+ det_en det_clk det vdd 0 winxo
xdet_load det_l det vddl 0 sg13g2_buf_1

* crystal, motional current preloaded
* ipreload circulates the preload current through lxtalm in the operating point and lets go at 1 ns,
* so the transient starts from the true bias point with the crystal already swinging.
cxtal0 xi xo 1p
cxtalpi xi 0 4p
cxtalpo xo 0 4p
cxtalm xi xtal_m1 1.95f
lxtalm xtal_m1 xtal_m2 50.7423m
rxtalm xtal_m2 xo 42.5
ipreload xtal_m2 xtal_m1 pwl(0 {ipreload} 1n {ipreload} 1.1n 0)

* preload for about 260 mV at XI, near the settled HPM swing
.param ipreload=0.32m

.options method=trap reltol=1e-4
.control
set num_threads=1
echo "idd_hpm: 800 cycles in HPM from a preloaded crystal"
tran 1n 50u 0 1n

* average over the last 50 cycles
let idd_total = -i(vdd)
let ibhp_pin = (v(ibhp) - v(ibhp_s)) / 10k
let iref_pin = (v(iref) - v(iref_s)) / 10k
let idd_core = idd_total - ibhp_pin - iref_pin
meas tran idd_core_avg avg idd_core from=46.875u to=50u
meas tran idd_total_avg avg idd_total from=46.875u to=50u
meas tran reference_avg avg ibhp_pin from=46.875u to=50u
meas tran xi_max max v(xi) from=46.875u to=50u
meas tran xi_min min v(xi) from=46.875u to=50u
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
