HPM stability without the motional arm

.include benches/hpm_bench.inc

* crystal without its motional arm
* C0 reaches XO through lbreak. In the AC sweep lbreak is open and cinject drives the far end of C0,
* which breaks the loop through C0 for the return ratio. Both are altered to vanish before the
* transient.
.include benches/crystal.inc
xshunt xi xtal_c0 crystal_shunt
lbreak xtal_c0 xo 1g
cinject xtal_c0 inject 1
vinject inject 0 dc 0 ac 1
xpads xi xo 0 crystal_pads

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

* return ratio through C0
echo "no_arm_hpm: return ratio from 10 mHz to 1 GHz"
ac dec 50 10m 1g
let loop = v(xo) / v(xtal_c0)
let loop_magnitude = mag(loop)
let loop_phase = ph(loop)
let loop_gain_max = vecmax(loop_magnitude)
wrdata loop_gain.txt loop_magnitude loop_phase
print loop_gain_max

* ring after a kick, ten times the 2.5 ms that R_F would give with its PMOS alone
alter lbreak = 1p
alter cinject = 1a
echo "no_arm_hpm: 25 ms after a kick into XI"
tran 10n 25m 0 10u
meas tran xo_kick_max max v(xo) from=1.012u to=3u
meas tran xo_kick_min min v(xo) from=1.012u to=3u
meas tran xo_end_max max v(xo) from=22.5m to=25m
meas tran xo_end_min min v(xo) from=22.5m to=25m
let ring_ratio = (xo_end_max - xo_end_min) / (xo_kick_max - xo_kick_min)
let kick_ring_mv = (xo_kick_max - xo_kick_min) / 2 * 1e3
print kick_ring_mv
print ring_ratio
.endc

.end
