HPM small-signal negative resistance

.include benches/hpm_bench.inc

* crystal with the motional arm replaced by the test source
.include benches/crystal.inc
xpads xi xo 0 crystal_pads
xshunt xi xo crystal_shunt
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
