Detector gain of peak_det alone at 16 MHz

* supply, DET_EN high through 1 kohm
vdd vdd 0 {vdd}
vdet_en_s det_en_s 0 dc {vdd}
xdet_en_r det_en_s det_en 0 rppd w=1u l=3.7u

* VBP from a PMOS diode like the DAC's reference, fed from a 200 nA bench sink through 10 kohm
biref iref_s 0 i = 200n * tanh(v(iref_s) / 50m)
xiref_r iref_s vbp 0 rppd w=1u l=38u
xreference vbp vbp vdd vdd sg13_lv_pmos w=7u l=4u ng=14

* threshold 11 mV below VDD, each side through 10 kohm
vvthp vthp_s 0 dc {vdd}
xvthp_r vthp_s vthp 0 rppd w=1u l=38u
vvthn vthn_s 0 dc {vdd - 0.011}
xvthn_r vthn_s vthn 0 rppd w=1u l=38u

* XI from a 16 MHz sine through 1 kohm onto the crystal pad
* The amplitude steps from 20 to 40 mV at 4 us, so both levels share one operating point.
bxi xi_s 0 v = {vdd / 2} + (time < 4u ? 20m : 40m) * sin(2 * 3.14159265358979 * 16meg * time)
xxi_r xi_s xi 0 rppd w=1u l=3.7u
.include benches/crystal.inc
xpads xi 0 0 crystal_pads

xdut xi vthp vthn vbp det_en pk rp tp tn vdd 0 peak_det

* latch input quad in precharge, DET_CLK low
xtail tail 0 0 0 sg13_lv_nmos w=0.3u l=3u
xsignal_a drain_a pk tail 0 sg13_lv_nmos w=40u l=1u
xsignal_b drain_b rp tail 0 sg13_lv_nmos w=40u l=1u
xthreshold_a drain_a tn tail 0 sg13_lv_nmos w=40u l=1u
xthreshold_b drain_b tp tail 0 sg13_lv_nmos w=40u l=1u
xprecharge_da drain_a 0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xprecharge_db drain_b 0 vdd vdd sg13_lv_pmos w=1u l=0.13u

.control
set num_threads=1
save xi pk rp tp tn vbp
tran 0.5n 8u 0 1n
echo "peak_gain: XI stepped from 20 to 40 mV at 4 us, settled windows 3 to 4 us and 7 to 8 us"

* measure both settled windows, each figure cleared first
let difference = v(pk) - v(rp)
let threshold_pair = v(tp) - v(tn)
let xi_max_a = 0
let xi_min_a = 0
let xi_max_b = 0
let xi_min_b = 0
let diff_a = 0
let diff_b = 0
let threshold = 0
let pk_level = 0
let vbp_level = 0
meas tran xi_max_a max v(xi) from=3u to=4u
meas tran xi_min_a min v(xi) from=3u to=4u
meas tran xi_max_b max v(xi) from=7u to=8u
meas tran xi_min_b min v(xi) from=7u to=8u
meas tran diff_a avg difference from=3u to=4u
meas tran diff_b avg difference from=7u to=8u
meas tran threshold avg threshold_pair from=7u to=8u
meas tran pk_level avg v(pk) from=7u to=8u
meas tran vbp_level avg v(vbp) from=7u to=8u

* quit on a figure that was not measured
if xi_max_a = 0 or xi_min_a = 0 or xi_max_b = 0 or xi_min_b = 0 or diff_a = 0 or diff_b = 0 or threshold = 0 or pk_level = 0 or vbp_level = 0
  echo "peak_gain: a measurement failed"
  quit 1
end

let amplitude_a = 1000 * (xi_max_a - xi_min_a) / 2
let amplitude_b = 1000 * (xi_max_b - xi_min_b) / 2
let difference_a = 1000 * diff_a
let difference_b = 1000 * diff_b
let threshold_mv = 1000 * threshold
let gain = (difference_b - difference_a) / (amplitude_b - amplitude_a)
echo "peak_gain: VBP $&vbp_level V, PK $&pk_level V"
echo "peak_gain: XI amplitude $&amplitude_a mV, PK - RP $&difference_a mV"
echo "peak_gain: XI amplitude $&amplitude_b mV, PK - RP $&difference_b mV"
echo "peak_gain: TP - TN $&threshold_mv mV"
print gain
.endc

.end
