LPM negative resistance of gm_lpm alone at full code

* supply, LPE high and QUENCH low through 1 kohm
vdd vdd 0 {vdd}
vlpe_s lpe_s 0 dc {vdd}
rlpe_s lpe_s lpe 1k
vquench_s quench_s 0 dc 0
rquench_s quench_s quench 1k

* tail bias at code 31, a diode like the DAC's output diode fed with 31 units of 200 nA / 14
ibias vdd vb dc 442.9n
xdiode vb vb 0 0 sg13_lv_nmos w=2u l=2u ng=2

* DC path from XO to XI, the HPM core's R_F (gm_hpm)
xfeedback xi 0 xo vdd sg13_lv_pmos w=0.15u l=30u
xfeedback_n xi vdd xo 0 sg13_lv_nmos w=0.15u l=30u

xdut xi xo vb lpe quench vdd 0 gm_lpm

* crystal with the motional arm replaced by the test source
.include benches/crystal.inc
xpads xi xo 0 crystal_pads
xshunt xi xo crystal_shunt
itest xo xi dc 0 ac 1

.control
set num_threads=1
op
echo "rn_core: DC levels XI $&v(xi) V, XO $&v(xo) V, VB $&v(vb) V"
echo "rn_core: AC sweep 15.9 to 16.1 MHz at code 31"
ac lin 201 15.9meg 16.1meg
let rn = -real(v(xi) - v(xo))

* pick 16 MHz from the 1 kHz grid
let index16 = 100
if abs(frequency[index16] - 16e6) > 1
  echo "rn_core: 16 MHz is not on the grid"
  quit 1
end
let rn_ohm = rn[index16]
print rn_ohm
.endc

.end
