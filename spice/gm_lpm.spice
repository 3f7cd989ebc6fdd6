* Low-power three-stage gm

.subckt gm_lpm XI XO VB LPE QUENCH VDD VSS

* control inverters
xlpe_invert_n lpe_bar LPE VSS VSS sg13_lv_nmos w=0.3u l=0.13u         ; minimum size, drives gates only
xlpe_invert_p lpe_bar LPE VDD VDD sg13_lv_pmos w=0.5u l=0.13u         ; minimum size, drives gates only
xquench_invert_n quench_bar QUENCH VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum size, drives gates only
xquench_invert_p quench_bar QUENCH VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; minimum size, drives gates only

* stage 1
xload1 VDD drain1 VSS rhigh w=0.5u l=40u                   ; 118 kohm, gain 2.2 at tt and code 15, pole 100 MHz extracted
xinput1 drain1 XI source1 VSS sg13_lv_nmos w=2u l=0.5u     ; wide, so nearly weak inversion: more gm for each uA
xbypass1 source1 VSS cap_cmim w=32u l=32u                  ; 1.5 pF, source corner near 2 MHz
xenable1 source1 LPE tail1 VSS sg13_lv_nmos w=1u l=0.13u   ; drops a few mV, keeps tail1 VGS clean
xtail1 tail1 VB VSS VSS sg13_lv_nmos w=5u l=2u ng=5        ; five 1u/2u units against two in the DAC diode, 5/2 of the DAC sum

* stage 2
xload2 VDD drain2 VSS rhigh w=0.5u l=40u                   ; 118 kohm, gain near 2 at tt
xinput2 drain2 drain1 source2 VSS sg13_lv_nmos w=2u l=0.5u ; as input1, its gate keeps the drain1 pole at 75 MHz or more
xbypass2 source2 VSS cap_cmim w=32u l=32u                  ; 1.5 pF, source corner near 2 MHz
xenable2 source2 LPE tail2 VSS sg13_lv_nmos w=1u l=0.13u   ; drops a few mV
xtail2 tail2 VB VSS VSS sg13_lv_nmos w=5u l=2u ng=5        ; five units, same current as stage 1

* stage 3 coupling
* Stage 3 is the loop's only AC coupling. Its gate sits at the DC level of XI, which equals XO, so
* stage 3 keeps one VGS of drain headroom at every code while drain2 stays near VDD.
xcouple drain2 gate3 cap_cmim w=11.5u l=11.5u              ; 200 fF, 0.94 of drain2 reaches gate3
xgate_bias XI gate3 VSS rhigh w=0.5u l=200u                ; 590 kohm, corner near 1.3 MHz, light on drain2

* stage 3
xload_switch load3 lpe_bar VDD VDD sg13_lv_pmos w=1u l=0.13u ; about 5 kohm in series with the load
xload3 load3 XO VSS rhigh w=0.5u l=44u                     ; 130 kohm, XO stays above 0.5 V at code 31 and slow_cold
xinput3 XO gate3 source3 VSS sg13_lv_nmos w=2u l=0.13u     ; short and wide for weak inversion, 34 uS at tt and code 15, light on gate3
xbypass3 source3 VSS cap_cmim w=45u l=45u                  ; 3 pF, source corner near 2 MHz
xenable3 source3 LPE tail3 VSS sg13_lv_nmos w=2u l=0.13u   ; drops a few mV
xtail3 tail3 VB VSS VSS sg13_lv_nmos w=10u l=2u ng=10      ; ten units, twice stage 1 for a larger XI amplitude

* quench switch
* The rppd resistor sets most of the quench resistance, because the transmission gate alone spans
* 1 to 29 kohm over the corners and DC levels. With both gm off only leakage would set the crystal
* nodes' level, near mid-rail at slow_cold where the gate is weakest, so a weak pull-down in gm_hpm
* holds them low during the search's step quench.
xquench_r XI quench_mid VSS rppd w=1u l=9u                 ; 2.4 kohm, near 1/(w C) of the crystal nodes
xquench_n quench_mid QUENCH XO VSS sg13_lv_nmos w=1.5u l=0.13u   ; carries the levels below 0.6 V
xquench_p quench_mid quench_bar XO VDD sg13_lv_pmos w=1.5u l=0.13u ; 2.2 kohm at the LPM level

.ends gm_lpm
