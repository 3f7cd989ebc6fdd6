Clock slicer and prescaler through a mode change

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, with the DAC reference and the logic load apart
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vddr vddr 0 {vdd}
vddl vddl 0 {vdd}
vddp vddp 0 {vdd}
ven clk_en 0 {vdd}

* modes, LPM from 5 us to 18 us
vhpe hpe 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 18u 0 18.001u {vdd})
vlpe lpe 0 pwl(0 0 5u 0 5.001u {vdd} 18u {vdd} 18.001u 0)
vlpe_bar lpe_bar 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 18u 0 18.001u {vdd})

* VBP as bias_dac makes it, from a 200 nA sink through 10 kohm
* The reference is cut and VBP parked at VDD while LPE is low. The gates of the DAC's 31 branch
* units and the detector's six-unit copy load VBP as in the core.
biref iref_s 0 i = 200n * tanh(v(iref_s) / 50m)
xiref_r iref_s iref 0 rppd w=1u l=38u
xcut iref lpe_bar reference vddr sg13_lv_pmos w=1u l=0.13u
xreference reference vbp vddr vddr sg13_lv_pmos w=7u l=4u ng=14
xfilter reference vbp 0 rhigh w=0.5u l=68u
xpark vbp lpe vddr vddr sg13_lv_pmos w=0.3u l=0.13u
xbranches vddr vbp vddr vddr sg13_lv_pmos w=18.5u l=4u ng=37

* XI levels from operating points of winxo at tt, crystal at rest
* HPM at code 0 gives 0.302 V on XI, LPM at code 14 gives 1.010 V.
.param level_hpm=0.302 level_lpm=1.010 level_step=4u

* XI envelope
* HPM at 380 mV until 2 us, quench to 15 mV, LPM level from 5 us, growth to 80 mV from 11 us,
* 50 mV from 14 us, 170 mV from 16 us, back to HPM at 30 mV from 18 us.
bamplitude amplitude 0 v = time < 2u ? 0.38 : time < 11u ? 0.015 + 0.365 * exp(-(time - 2u) / 0.5u)
+ : time < 14u ? 0.08 - 0.065 * exp(-(time - 11u) / 0.3u) : time < 16u ? 0.05 + 0.03 * exp(-(time - 14u) / 0.3u)
+ : time < 18u ? 0.17 - 0.12 * exp(-(time - 16u) / 0.3u) : 0.03 + 0.14 * exp(-(time - 18u) / 0.3u)
blevel level 0 v = time < 5u ? level_hpm : time < 18u ? level_lpm - (level_lpm - level_hpm) * exp(-(time - 5u) / level_step)
+ : level_hpm + (v(level_at_return) - level_hpm) * exp(-(time - 18u) / level_step)
vlevel_at_return level_at_return 0 {level_lpm - (level_lpm - level_hpm) * exp(-13u / level_step)}
bphase phase 0 v = sin(2 * 3.14159265358979 * 16meg * time)
bxi xi_s 0 v = v(level) + v(amplitude) * v(phase)
rxi xi_s xi 1k
.include benches/crystal.inc
xpads xi 0 0 crystal_pads

* slicer, its clock into a kit buffer on its own supply and the prescaler
xdut xi clk_en hpe vbp clk16 vdd vddc 0 clock_slicer
xpin clk16_pin clk16 vddl 0 sg13g2_buf_1
xprescaler clk16 mc pre vddp 0 prescaler

* PRE into the divider's clock gate and synchroniser flip-flops and 4 fF of wire
xgate gclk pre vddl vddl 0 sg13g2_lgcp_1
xload1 load1 load1_n pre 0 vddl vddl 0 sg13g2_dfrbp_1
xload2 load2 load2_n pre 0 vddl vddl 0 sg13g2_dfrbp_1
cwire pre 0 4f

* MC from a three-bit XNOR shift register on PRE, period 7 from reset: 0 1 1 0 1 0 0
* MC changes 25 ns after PRE rises, near the latest that the divider's flip-flop allows.
apre [pre] [pre_d] pre_bridge
.model pre_bridge adc_bridge(in_low={vdd / 2 - 0.01} in_high={vdd / 2 + 0.01})
vreset reset 0 pwl(0 {vdd} 200n {vdd} 201n 0)
areset [reset] [reset_d] pre_bridge
abit0 feedback_d pre_d null reset_d mc_d mc_n_d bit
abit1 mc_d pre_d null reset_d bit1_d bit1_n_d bit
abit2 bit1_d pre_d null reset_d bit2_d bit2_n_d bit
.model bit d_dff(clk_delay=25n reset_delay=1n)
afeedback [bit1_d bit2_d] feedback_d xnor
.model xnor d_xnor(rise_delay=1n fall_delay=1n)
amc [mc_d] [mc] mc_bridge
.model mc_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)

* The deck holds no motional arm, so every node gets a 1 Tohm shunt, which with the looser truncation
* error keeps the prescaler's first stages from stopping the run on a time step too small. Two mismatch
* samples still stopped there (slow_cold and slow_hot, sample 1) until every node also got 0.01 fF.
.options method=gear reltol=1e-4 trtol=1 rshunt=1e12 cshunt=1e-17
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save phase clk16 pre mc vddc vdd#branch vddc#branch vddp#branch
echo "slicer: 336 crystal cycles through HPM, quench, LPM at 15, 80, 50 and 170 mV and back to HPM"
tran 0.25n 21u 0 0.25n

* average currents over settled windows, each cleared first
let idd_hpm = 0
let idd_lpm = 0
let iddc_hpm = 0
let iddc_lpm = 0
meas tran idd_hpm avg vdd#branch from=1u to=2u
meas tran idd_lpm avg vdd#branch from=12.5u to=14u
meas tran iddc_hpm avg vddc#branch from=1u to=2u
meas tran iddc_lpm avg vddc#branch from=12.5u to=14u
if iddc_hpm = 0 or iddc_lpm = 0 or idd_lpm = 0
  echo "slicer: a current measurement failed"
  quit 1
end
let slicer_hpm_ua = -(idd_hpm + iddc_hpm) * 1e6
let slicer_lpm_ua = -(idd_lpm + iddc_lpm) * 1e6
let slicer_lpm_vdd_na = -idd_lpm * 1e9
print slicer_hpm_ua
print slicer_lpm_ua
print slicer_lpm_vdd_na

* edges for the post script
let clock = v(clk16)
let supply = v(vddc)
let reference = v(phase)
let pre_v = v(pre)
let mc_v = v(mc)
let prescaler_a = -i(vddp)
wrdata slicer_edges.txt reference clock supply pre_v mc_v prescaler_a
.endc

.end
