HPM small-signal negative resistance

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

* crystal with the motional arm replaced by the test source
cxtal0 xi xo 1p
cxtalpi xi 0 4p
cxtalpo xo 0 4p
itest xo xi dc 0 ac 1

.control
set num_threads=1
echo "rn_hpm: AC sweep 15.9 to 16.1 MHz in HPM"
ac lin 201 15.9meg 16.1meg
let rn = -real(v(xi) - v(xo))

* pick 16 MHz from the 1 kHz grid
let index16 = 100
if abs(frequency[index16] - 16e6) > 1
  echo "rn_hpm: 16 MHz is not on the grid"
  quit 1
end
let rn_ohm = rn[index16]
let rn_peak_ohm = vecmax(rn)
print rn_ohm
print rn_peak_ohm
.endc

.end
