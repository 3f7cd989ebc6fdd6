LPM stability without the motional arm

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.include benches/references.inc

* controls, LPM at code 31
vhpe_s hpe_s 0 dc 0
rhpe_s hpe_s hpe 1k
vlpe_s lpe_s 0 dc {vdd}
rlpe_s lpe_s lpe 1k
vquench_s quench_s 0 dc 0
rquench_s quench_s quench 1k
vcode_s code_s 0 dc {vdd}
rcode0_s code_s code0 1k
rcode1_s code_s code1 1k
rcode2_s code_s code2 1k
rcode3_s code_s code3 1k
rcode4_s code_s code4 1k
vdet_s det_s 0 dc 0
rdet_en_s det_s det_en 1k
rdet_clk_s det_s det_clk 1k

* leaf blocks wired as in winxo, with the gm_lpm input split off for the loop probe
* Every loop in LPM passes through the gm_lpm input, so the probe there sees R_F, C0, the quench
* switch and the stage 3 gate bias together.
xhpm xi xo ibhp hpe quench vdd 0 gm_hpm
xbank xi xo hpe vdd 0 load_bank
xdac iref vb vbp code0 code1 code2 code3 code4 lpe vdd 0 bias_dac
xlpm gate xo vb lpe quench vdd 0 gm_lpm
xpeak xi vthp vthn vbp det_en pk rp tp tn vdd 0 peak_det
xlatch pk rp tp tn det_clk det vdd 0 strongarm_latch
xdet_load det_l det vddl 0 sg13g2_buf_1
vclk_en_s clk_en_s 0 dc {vdd}
rclk_en_s clk_en_s clk_en 1k
xslicer xi clk_en hpe vbp clk16 vdd vddc 0 clock_slicer
cwire_vb vb 0 5f
cwire_vbp vbp 0 5f

* loop probe, xi is the return side and gate the forward side
vprobe xi gate dc 0 ac 0
iprobe 0 xi dc 0 ac 0

* crystal without its motional arm
.include benches/crystal.inc
xpads xi xo 0 crystal_pads
xshunt xi xo crystal_shunt

* kick, 10 ns of VDD into XI through 10 kohm
vkick kick_s 0 {vdd}
rkick kick_s kick_r 10k
skick kick_r xi kick_on 0 kick_switch
vkick_on kick_on 0 pwl(0 0 1u 0 1.001u 1 1.011u 1 1.012u 0)
.model kick_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* return ratio by voltage and current injection
echo "no_arm_lpm: return ratio from 10 mHz to 1 GHz"
alter vprobe ac = 1
ac dec 50 10m 1g
let voltage_ratio = -v(xi) / v(gate)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 50 10m 1g
let current_ratio = (1 - i(vprobe)) / i(vprobe)
let tv = ac1.voltage_ratio
let return_ratio = (tv * current_ratio - 1) / (tv + current_ratio + 2)
* loop gain taken as minus the return ratio, so that 1 at 0 degrees oscillates
let loop = -return_ratio
let loop_magnitude = mag(loop)
let loop_phase = ph(loop)
let loop_gain_max = vecmax(loop_magnitude)
wrdata loop_gain.txt loop_magnitude loop_phase
print loop_gain_max

* ring after a kick, ten times the R_F time constant of about 14 us
alter iprobe ac = 0
echo "no_arm_lpm: 150 us after a kick into XI"
tran 10n 150u 0 20n
meas tran xo_kick_max max v(xo) from=1.012u to=3u
meas tran xo_kick_min min v(xo) from=1.012u to=3u
meas tran xo_end_max max v(xo) from=135u to=150u
meas tran xo_end_min min v(xo) from=135u to=150u
let ring_ratio = (xo_end_max - xo_end_min) / (xo_kick_max - xo_kick_min)
let kick_ring_mv = (xo_kick_max - xo_kick_min) / 2 * 1e3
print kick_ring_mv
print ring_ratio
.endc

.end
