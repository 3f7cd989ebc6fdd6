Clock slicer through a mode change

* supply, slicer alone on vdd
vdd vdd 0 {vdd}
ven clk_en 0 {vdd}

* XI levels from operating points of winxo at tt, crystal at rest
* HPM at code 0 gives 0.302 V on XI, LPM at code 14 gives 1.010 V.
.param level_hpm=0.302 level_lpm=1.010 level_step=4u

* HPE, low from 5 us to 15 us
vhpe hpe 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 15u 0 15.001u {vdd})

* XI envelope
* HPM at 380 mV until 2 us, quench to 15 mV, LPM level from 5 us, growth to 80 mV from 11 us,
* back to HPM at 30 mV from 15 us.
bamplitude amplitude 0 v = time < 2u ? 0.38 : time < 11u ? 0.015 + 0.365 * exp(-(time - 2u) / 0.5u)
+ : time < 15u ? 0.08 - 0.065 * exp(-(time - 11u) / 0.3u) : 0.03 + 0.05 * exp(-(time - 15u) / 0.3u)
blevel level 0 v = time < 5u ? level_hpm : time < 15u ? level_lpm - (level_lpm - level_hpm) * exp(-(time - 5u) / level_step)
+ : level_hpm + (v(level_at_return) - level_hpm) * exp(-(time - 15u) / level_step)
vlevel_at_return level_at_return 0 {level_lpm - (level_lpm - level_hpm) * exp(-10u / level_step)}
bphase phase 0 v = sin(2 * 3.14159265358979 * 16meg * time)
bxi xi_s 0 v = v(level) + v(amplitude) * v(phase)
rxi xi_s xi 1k
.include benches/crystal.inc
xpads xi 0 0 crystal_pads

xdut xi clk_en hpe clk16 vdd 0 clock_slicer
cload clk16 0 10f

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save phase clk16 vdd vdd#branch
echo "slicer: 320 crystal cycles through HPM, quench, LPM and back to HPM"
tran 0.25n 20u 0 0.25n

* average currents over settled windows, each cleared first
let idd_hpm = 0
let idd_lpm = 0
meas tran idd_hpm avg vdd#branch from=1u to=2u
meas tran idd_lpm avg vdd#branch from=13u to=15u
if idd_hpm = 0 or idd_lpm = 0
  echo "slicer: a current measurement failed"
  quit 1
end
let slicer_hpm_ua = -idd_hpm * 1e6
let slicer_lpm_ua = -idd_lpm * 1e6
print slicer_hpm_ua
print slicer_lpm_ua

* edges for the post script
let clock = v(clk16)
let supply = v(vdd)
let reference = v(phase)
wrdata slicer_edges.txt reference clock supply
.endc

.end
