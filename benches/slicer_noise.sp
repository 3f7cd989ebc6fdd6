Clock slicer noise floor in HPM

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, slicer enabled in HPM with VBP parked at VDD as bias_dac parks it
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vddl vddl 0 {vdd}
ven clk_en 0 {vdd}
vhpe hpe 0 {vdd}

* XI held at the HPM level from operating points of winxo at tt
vxi xi 0 dc 0.302 ac 1
xdut xi clk_en hpe vdd clk16 vdd vddc 0 clock_slicer
xpin clk16_pin clk16 vddl 0 sg13g2_buf_1
cprescaler clk16 0 6f

* one piece of the bias resistor into 1 Mohm, for its thermal noise
vcheck check_s 0 dc 0.1 ac 1
xcheck check_s check 0 rhigh w=0.5u l=113u
rcheck_load check 0 1meg

.control
set num_threads=1

* floor from the noise at s3, the last linear stage, referred to XI
* The edges sample the input noise once a period, so the noise within B_n folds into 0 to f/2. With
* sigma_v^2 = S_in B_n at XI, the phase jitter of an edge is sigma_v / A for A = 380 mV, and the
* white floor is L = 10 log10(sigma_v^2 / (A^2 f)) at f = 16 MHz. This is an estimate from .noise,
* because ngspice has no periodic noise analysis.
echo "slicer_noise: HPM at XI = 0.302 V, .noise from 10 kHz to 10 GHz at s3"
op
ac lin 1 16meg 16meg
let gain = mag(v(xdut.s3))
noise v(xdut.s3) vxi dec 20 10k 10g
setplot noise1
let index16 = 0
let count = length(frequency)
let k = 0
while k < count
  if frequency[k] <= 16e6
    let index16 = k
  end
  let k = k + 1
end
let input_density_nv = inoise_spectrum[index16] * 1e9
setplot noise2
let sigma_squared = onoise_total^2 / ac1.gain^2
let noise_bandwidth_mhz = sigma_squared / (noise1.inoise_spectrum[noise1.index16])^2 / 1e6
let pn_floor_dbc = 10 * log10(sigma_squared / (0.38^2 * 16e6))
echo "slicer_noise: pn_floor_dbc is an estimate from .noise"
print noise1.input_density_nv
print noise_bandwidth_mhz
print pn_floor_dbc

* rhigh thermal noise against 4kT of the pair at 1 MHz
let resistance = 0.1 / abs(op1.i(vcheck)) - 1e6
noise v(check) vcheck lin 1 1meg 1meg
let parallel = noise2.resistance * 1e6 / (noise2.resistance + 1e6)
let rhigh_noise_ratio = onoise_spectrum^2 / (4 * 1.380649e-23 * (273.15 + $temp) * parallel)
let rhigh_kohm = noise2.resistance / 1e3
print rhigh_kohm
print rhigh_noise_ratio
.endc

.end
