* Winxo crystal-oscillator core

.subckt winxo XI XO IBHP IREF VTHP VTHN HPE LPE QUENCH CODE0 CODE1 CODE2 CODE3 CODE4
+ DET_EN DET_CLK DET CLK_EN MC CLK16 PRE VDD VDDC VSS

* high-performance gm and load
xhpm XI XO IBHP HPE QUENCH VDD VSS gm_hpm
xbank XI XO HPE VDD VSS load_bank

* low-power gm and its bias
xdac IREF VB VBP CODE0 CODE1 CODE2 CODE3 CODE4 LPE VDD VSS bias_dac
xlpm XI XO VB LPE QUENCH VDD VSS gm_lpm

* amplitude detector
xpeak XI VTHP VTHN VBP DET_EN PK RP TP TN VDD VSS peak_det
xlatch PK RP TP TN DET_CLK DET VDD VSS strongarm_latch

* clock outputs
* The slicer and the prescaler switch at 16 MHz, so they have their own supply and keep their
* edges off the oscillator's VDD.
xslicer XI CLK_EN HPE VBP CLK16 VDD VDDC VSS clock_slicer
xprescaler CLK16 MC PRE VDDC VSS prescaler

* est. wire between blocks
cwvb VB VSS 5f
cwvbp VBP VSS 5f
.ends winxo
