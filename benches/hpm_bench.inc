* HPM bench around winxo

.include spice/winxo.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/references.inc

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
vclk_en_s clk_en_s 0 dc 0
rclk_en_s clk_en_s clk_en_a 1k
xclk_en_buf clk_en clk_en_a vddl 0 sg13g2_buf_2
vmc_s mc_s 0 dc 0
rmc_s mc_s mc_a 1k
xmc_buf mc mc_a vddl 0 sg13g2_buf_2

* core and its logic loads, clocks off unless a deck raises CLK_EN
xdut xi xo ibhp iref vthp vthn hpe lpe quench code0 code1 code2 code3 code4
+ det_en det_clk det clk_en mc clk16 pre vdd vddc 0 winxo
xdet_load det_l det vddl 0 sg13g2_buf_1
xpre_load pre_l pre vddl 0 sg13g2_buf_1
xclk16_load clk16_l clk16 vddl 0 sg13g2_buf_1

* The LPM stage sources, the tail drains, the DAC's sum and branches, the detector's mirror and
* the idle latch's tail have no DC path in HPM, and the operating point failed at slow and cold (no_arm_hpm at 1.32 V, idd_hpm at
* 1.08 V). Each gets a shunt of 1e13 ohm, 0.1 pA at a volt and far below junction leakage. A
* global rshunt would also load the crystal arm's inner node.
rshunt_source1 xdut.xlpm.source1 0 1e13
rshunt_source2 xdut.xlpm.source2 0 1e13
rshunt_source3 xdut.xlpm.source3 0 1e13
rshunt_tail1 xdut.xlpm.tail1 0 1e13
rshunt_tail2 xdut.xlpm.tail2 0 1e13
rshunt_tail3 xdut.xlpm.tail3 0 1e13
rshunt_sum xdut.xdac.sum 0 1e13
rshunt_branch0 xdut.xdac.branch0 0 1e13
rshunt_branch1 xdut.xdac.branch1 0 1e13
rshunt_branch2 xdut.xdac.branch2 0 1e13
rshunt_branch3 xdut.xdac.branch3 0 1e13
rshunt_branch4 xdut.xdac.branch4 0 1e13
rshunt_mirror xdut.xpeak.mirror 0 1e13
rshunt_latch xdut.xlatch.tail 0 1e13

* The clock path is off, so its inner nodes get shunts and the prescaler's bistable stages a state,
* without which the operating point failed at slow_cold (rn_hpm and no_arm_hpm)
.include benches/clock_shunts.inc
.nodeset v(xdut.xprescaler.q1)=0 v(xdut.xprescaler.q1b)={vdd} v(xdut.xprescaler.q2)=0 v(xdut.xprescaler.q2b)={vdd}
.nodeset v(xdut.xprescaler.q3)=0 v(xdut.xprescaler.q3b)={vdd} v(xdut.xprescaler.q4)=0 v(xdut.xprescaler.q4b)={vdd}
.nodeset v(xdut.xprescaler.three_m)={vdd} v(xdut.xprescaler.three_mb)=0 v(xdut.xprescaler.four_m)={vdd} v(xdut.xprescaler.four_mb)=0

