Code steps of bias_dac into the gm_lpm tails

.include benches/references.inc

* LPE high through 1 kohm
vlpe_s lpe_s 0 dc {vdd}
rlpe_s lpe_s lpe 1k

* code sources through 1 kohm, set in the control section
vcode0_s code0_s 0 dc 0
rcode0_s code0_s code0 1k
vcode1_s code1_s 0 dc 0
rcode1_s code1_s code1 1k
vcode2_s code2_s 0 dc 0
rcode2_s code2_s code2 1k
vcode3_s code3_s 0 dc 0
rcode3_s code3_s code3 1k
vcode4_s code4_s 0 dc 0
rcode4_s code4_s code4 1k

xdut iref vb vbp code0 code1 code2 code3 code4 lpe vdd 0 bias_dac

* gm_lpm tails, twenty 1u/2u units
* Each drain is held at the level that its stage source sits at in gm_lpm at code 31 and
* slow_cold, where the tail3 drain is lowest.
xtail1 tail1 vb 0 0 sg13_lv_nmos w=5u l=2u ng=5
xtail2 tail2 vb 0 0 sg13_lv_nmos w=5u l=2u ng=5
xtail3 tail3 vb 0 0 sg13_lv_nmos w=10u l=2u ng=10
vtail1 tail1 0 dc 0.3
vtail2 tail2 0 dc 0.45
vtail3 tail3 0 dc 0.2

.control
set num_threads=1

* find the supply for the code sources
op
let supply = v(vdd)
let iref_level = v(iref)
let vbp_level = v(vbp)
echo "dac_steps: VDD $&supply V, IREF $&iref_level V, VBP $&vbp_level V at code 0"
setplot const
let supply = op1.supply
let currents = vector(32)

* step the code from 0 to 31, one operating point each
let code = 0
while code < 32
  if floor(code / 1) % 2 = 1
    alter vcode0_s dc = supply
  else
    alter vcode0_s dc = 0
  end
  if floor(code / 2) % 2 = 1
    alter vcode1_s dc = supply
  else
    alter vcode1_s dc = 0
  end
  if floor(code / 4) % 2 = 1
    alter vcode2_s dc = supply
  else
    alter vcode2_s dc = 0
  end
  if floor(code / 8) % 2 = 1
    alter vcode3_s dc = supply
  else
    alter vcode3_s dc = 0
  end
  if floor(code / 16) % 2 = 1
    alter vcode4_s dc = supply
  else
    alter vcode4_s dc = 0
  end
  op
  let total = -(i(vtail1) + i(vtail2) + i(vtail3)) * 1e9
  set total_na = "$&total"
  setplot const
  let currents[code] = $total_na
  let code = code + 1
end

* steps in units of the mean step
let steps = currents[1,31] - currents[0,30]
let mean_step = currents[31] / 31
let step_ratio = steps / mean_step
let min_step = vecmin(step_ratio)
let max_step = vecmax(step_ratio)
let total_ua = currents[31] / 1000
let zero_na = currents[0]
echo "dac_steps: tail current $&zero_na nA at code 0, $&mean_step nA a code on average"

* find the code that the smallest step reaches
let code = 1
let worst_code = 1
while code < 32
  if step_ratio[code - 1] = min_step
    let worst_code = code
  end
  let code = code + 1
end
echo "dac_steps: smallest step into code $&worst_code"

* a failed operating point leaves no current at full code
if total_ua < 0.05
  echo "dac_steps: no tail current at code 31"
  quit 1
end
print min_step
print max_step
print total_ua
.endc

.end
