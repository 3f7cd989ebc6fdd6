StrongARM latch decisions at a small overdrive of each sign

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, logic driver apart
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* common mode, one peak detector follower at its 100 nA bias with its gate at VDD
xlevel vdd vdd follower 0 sg13_lv_nmos w=12u l=2u
ilevel follower 0 dc 100n

* input levels, set from the common mode before the transient
vpk_s pk_s 0 pulse(0 0 8.5u 10n 10n 7.99u 16u)
vrp_s rp_s 0 dc 0
vtp_s tp_s 0 dc 0
vtn_s tn_s 0 dc 0

* follower output resistance and hold capacitors
* The detector's followers show 230 to 305 kohm at 100 nA over the corners, so each input is
* driven through 200 squares of rhigh (270 kohm typical) into its 2 pF hold capacitor.
xrpk pk_s pk 0 rhigh w=0.5u l=100u
xrrp rp_s rp 0 rhigh w=0.5u l=100u
xrtp tp_s tp 0 rhigh w=0.5u l=100u
xrtn tn_s tn 0 rhigh w=0.5u l=100u
xcpk pk 0 cap_cmim w=36.5u l=36.5u
xcrp rp 0 cap_cmim w=36.5u l=36.5u
xctp tp 0 cap_cmim w=36.5u l=36.5u
xctn tn 0 cap_cmim w=36.5u l=36.5u

* strobe through a kit buffer, 200 ns high every 8 us from 8 us
* PK steps 0.5 us after each strobe, so it settles for over seven time constants before the next.
vclk_s clk_s 0 pulse(0 {vdd} 8u 1n 1n 200n 8u)
rclk_s clk_s clk_a 1k
xclk_buf det_clk clk_a vddl 0 sg13g2_buf_2

* latch and its logic load
xdut pk rp tp tn det_clk det vdd 0 strongarm_latch
xdet_load det_l det vddl 0 sg13g2_buf_1
.nodeset v(xdut.held)=0 v(xdut.held_n)={vdd}

.options method=gear reltol=1e-4
.control
set num_threads=1
save vdd follower det pk rp tp tn det_clk

* measure the follower level
op
let supply = v(vdd)
let level = v(follower)
echo "latch_strobe: follower level $&level V at VDD $&supply V"

* set TP - TN to 11 mV and alternate PK - RP between 11 mV plus and minus the overdrive
let overdrive = 10m
let pk_plus = level + 11m + overdrive
let pk_minus = level + 11m - overdrive
let tn_level = level - 11m
alter @vpk_s[pulse] = [ $&pk_plus $&pk_minus 8.5u 10n 10n 7.99u 16u ]
alter vrp_s dc = $&level
alter vtp_s dc = $&level
alter vtn_s dc = $&tn_level

* strobe eight times and read DET just before each next strobe
let overdrive_mv = overdrive * 1e3
echo "latch_strobe: eight strobes, overdrive $&overdrive_mv mV, positive first, then alternating"
tran 2n 72u 0 20n
let supply = v(vdd)[0]
let input_mv = (v(pk) - v(rp)) * 1e3
let threshold_mv = (v(tp) - v(tn)) * 1e3
let wrong_count = 0
let expected = 1
let strobe = 1
while strobe le 8
  let read_time = 8u * strobe + 7.8u
  let det_level = -1
  meas tran det_level find v(det) at=$&read_time
  if det_level lt 0
    echo "latch_strobe: DET not measured after strobe $&strobe"
    quit 1
  end
  let strobe_time = 8u * strobe
  let input_at = -1e3
  let threshold_at = -1e3
  meas tran input_at find input_mv at=$&strobe_time
  meas tran threshold_at find threshold_mv at=$&strobe_time
  if (input_at lt -999) or (threshold_at lt -999)
    echo "latch_strobe: inputs not measured at strobe $&strobe"
    quit 1
  end

  * a decision is right only at a full logic level
  if expected = 1
    let right = det_level gt (0.9 * supply)
  else
    let right = det_level lt (0.1 * supply)
  end
  echo "latch_strobe: strobe $&strobe, PK - RP $&input_at mV, TP - TN $&threshold_at mV, DET $&det_level V, expected $&expected, right $&right"
  let wrong_count = wrong_count + 1 - right
  let expected = 1 - expected
  let strobe = strobe + 1
end
let wrong_decisions = wrong_count
print wrong_decisions
.endc

.end
