Prescaler ratio, modulus pattern and current at 16 MHz

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, the prescaler's own and one for the clock driver and the logic
vdd vdd 0 {vdd}
vclk vdd_clk 0 {vdd}
vlogic vdd_logic 0 {vdd}

* CLK from a 16 MHz square through a stand-in for the slicer's last two stages
vclk_s clk_s 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
xclk_p1 clk_n clk_s vdd_clk vdd_clk sg13_lv_pmos w=0.5u l=0.13u
xclk_n1 clk_n clk_s 0 0 sg13_lv_nmos w=0.3u l=0.13u
xclk_p2 clk clk_n vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u
xclk_n2 clk clk_n 0 0 sg13_lv_nmos w=1u l=0.13u

xdut clk mc pre vdd 0 prescaler

* PRE load, a clock gate's CLK pin, two flip-flops' CLK pins and 4 fF of wire
xgate gclk pre vdd_logic vdd_logic 0 sg13g2_lgcp_1
xload1 load1 load1_n pre 0 vdd_logic vdd_logic 0 sg13g2_dfrbp_1
xload2 load2 load2_n pre 0 vdd_logic vdd_logic 0 sg13g2_dfrbp_1
cwire pre 0 4f

* MC pattern, a three-bit XNOR shift register on PRE, period 7 from reset: 0 1 1 0 1 0 0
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

.control
set num_threads=1
* Shunt every node with 1 Tohm and tighten the truncation error. Without both, the run stops on a
* time step too small at the first stage of a flip-flop while CLK rises. The shunts add well under
* 1 nA to the supply current.
option method=gear reltol=1e-4 trtol=1 rshunt=1e12
set wr_singlescale
set wr_vecnames
save clk pre mc vdd#branch
echo "prescaler: 16 MHz for 22 us, MC pattern 0 1 1 0 1 0 0 from reset released at 0.2 us"
tran 0.1n 22u 0 0.5n

* write the edges' waveforms for the post script
let clk_v = v(clk)
let pre_v = v(pre)
let mc_v = v(mc)
let supply_a = -i(vdd)
wrdata prescaler_edges.txt clk_v pre_v mc_v supply_a
echo "prescaler: waveform written"
.endc

.end
