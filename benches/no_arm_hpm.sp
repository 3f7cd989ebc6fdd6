HPM stability without the motional arm

.include benches/hpm_bench.inc

* crystal without its motional arm
* C0 reaches XO through lbreak. In the AC sweep lbreak is open and cinject drives the far end of C0,
* which breaks the loop through C0 for the return ratio. Both are altered to vanish before the
* transient.
cxtal0 xi xtal_c0 1p
lbreak xtal_c0 xo 1g
cinject xtal_c0 inject 1
vinject inject 0 dc 0 ac 1
cxtalpi xi 0 4p
cxtalpo xo 0 4p

* kick, 10 ns of VDD into XI through 10 kohm
vkick kick_s 0 {vdd}
rkick kick_s kick_r 10k
skick kick_r xi kick_on 0 kick_switch
vkick_on kick_on 0 pwl(0 0 1u 0 1.001u 1 1.011u 1 1.012u 0)
.model kick_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

* The detector's hold latch is bistable and idle in HPM, so give its operating point a state
.nodeset v(xdut.xlatch.held)=0 v(xdut.xlatch.held_n)={vdd}

.options method=gear reltol=1e-4
.control
set num_threads=1

* return ratio through C0
echo "no_arm_hpm: return ratio from 10 mHz to 1 GHz"
ac dec 50 10m 1g
let loop = v(xo) / v(xtal_c0)
let phase = ph(loop)
let magnitude = mag(loop)
let count = length(phase)
let worst = 0
let crossings = 0
let k = 0
while k < count - 1
  let p0 = phase[k]
  let p1 = phase[k + 1]
  if (p0 * p1 <= 0) & (abs(p0) < 1.5708) & (abs(p1) < 1.5708)
    let crossings = crossings + 1
    let m = max(magnitude[k], magnitude[k + 1])
    if m > worst
      let worst = m
    end
  end
  let k = k + 1
end
let loop_gain_at_0deg = worst
let zero_degree_crossings = crossings
let loop_gain_max = vecmax(magnitude)
let closest_phase_deg = vecmin(abs(phase)) * 180 / pi
print loop_gain_at_0deg
print zero_degree_crossings
print closest_phase_deg
print loop_gain_max

* ring after a kick, 10 times the R_F time constant of about 2.5 ms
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
