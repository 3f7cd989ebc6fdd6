* High-performance Pierce gm

.subckt gm_hpm XI XO IBHP HPE QUENCH VDD VSS

* enable
* The gm runs while HPE is high and QUENCH low. During the mode quench the bank stays connected
* (HPE high) with the gm off, so the quench switch alone damps the crystal before LPM takes over.
xquench_invert_n QUENCH_B QUENCH VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum size, drives the gate only
xquench_invert_p QUENCH_B QUENCH VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; minimum size, drives the gate only
xgate_p1 OFF HPE VDD VDD sg13_lv_pmos w=0.5u l=0.13u                 ; NAND of HPE and QUENCH_B
xgate_p2 OFF QUENCH_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xgate_n1 OFF HPE GATE_MID VSS sg13_lv_nmos w=0.6u l=0.13u            ; series pair, twice the inverter width
xgate_n2 GATE_MID QUENCH_B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xon_invert_n ON OFF VSS VSS sg13_lv_nmos w=1u l=0.13u                ; drives the footer and the switches, about 100 fF
xon_invert_p ON OFF VDD VDD sg13_lv_pmos w=2u l=0.13u
xenable_p HPE_B ON VDD VDD sg13_lv_pmos w=2u l=0.13u        ; only charges the bypass gate in LPM

* bypass gate sequence
* The bypass gate falls through a current-limited device while xpark_top holds TOP at VDD, because
* a fast edge through the 19 pF bypass pulled TOP, the PMOS well, 0.5 V below XO. SETTLED rises
* once the gate is near VSS, lets TOP go and turns on the strong device that holds the gate as AC
* ground.
xenable_slow HPE_B ON VSS VSS sg13_lv_nmos w=1u l=0.5u      ; current-limited, gate falls over about 100 ns
xsettled_p1 SETTLED_MID OFF VDD VDD sg13_lv_pmos w=0.5u l=0.13u   ; NOR of OFF and HPE_B
xsettled_p2 SETTLED HPE_B SETTLED_MID VDD sg13_lv_pmos w=0.3u l=0.5u ; weak, so SETTLED waits for a low gate
xsettled_n1 SETTLED HPE_B VSS VSS sg13_lv_nmos w=1u l=0.13u
xsettled_n2 SETTLED OFF VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xenable_n HPE_B SETTLED VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4  ; 50 ohm, AC ground for the bypass gate

* crystal node pull-down
* It pulls XO and, through the quench switch, XI to VSS only in the search's step quench (QUENCH
* high, HPE low). The mode quench keeps the HPM level, because pulling the nodes to VSS within a few
* microseconds while the HPM swing was still 0.4 V took XI to -0.34 V at slow_cold.
xpull_p1 PULL_MID HPE VDD VDD sg13_lv_pmos w=0.3u l=0.13u      ; NOR of HPE and QUENCH_B
xpull_p2 PULL QUENCH_B PULL_MID VDD sg13_lv_pmos w=0.3u l=0.13u
xpull_n1 PULL HPE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpull_n2 PULL QUENCH_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xquench_pull XO PULL VSS VSS sg13_lv_nmos w=0.15u l=10u          ; about 1 uA

* bias pin switch
* With the gm off the pin is opened and clamped to VSS, so the bench sink carries nothing, and the mirror
* gate is parked at VDD. The clamp gives the opened pin a DC level rather than leaving it to
* leakage.
xcut_n BIAS ON IBHP VSS sg13_lv_nmos w=4u l=0.13u          ; with the PMOS, 60 mV at 5 uA and slow_cold
xcut_p BIAS HPE_B IBHP VDD sg13_lv_pmos w=4u l=0.13u        ; carries the pin where BIAS is high (fast_hot)
xclamp IBHP HPE_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u       ; minimum size, carries only leakage
xpark BIAS ON VDD VDD sg13_lv_pmos w=0.3u l=0.13u          ; minimum size, diode and mirror off in LPM
xpark_top TOP SETTLED VDD VDD sg13_lv_pmos w=2u l=0.13u    ; holds TOP at VDD until the bypass gate is low, and takes its kick as the gm turns off

* bias mirror
xdiode BIAS BIAS VDD VDD sg13_lv_pmos w=16u l=2u ng=4       ; four 4u/2u fingers at 5 uA, moderate inversion
xmirror TOP BIAS VDD VDD sg13_lv_pmos w=80u l=2u ng=20      ; knee near 150 mV at slow_cold, long for output resistance

* header and footer
* The header has an inverter of its own and opens within a nanosecond of ON falling. HPE_B also
* drives the bypass gate, rises over about 20 ns and lifts TOP above VDD on the way, and TOP must
* not reach XO by then.
xheader_invert_n HEADER_B ON VSS VSS sg13_lv_nmos w=1u l=0.13u   ; drives the header gate only
xheader_invert_p HEADER_B ON VDD VDD sg13_lv_pmos w=2u l=0.13u   ; drives the header gate only
xheader SOURCE_P HEADER_B TOP VDD sg13_lv_pmos w=24u l=0.13u ng=6 ; under 3 % degeneration of the PMOS gm
xfooter BOTTOM ON VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4  ; 50 ohm, under 3 % degeneration of the NMOS gm

* source bypass
* The bypass gate follows HPE_B, so in LPM the capacitor is not inverted. TOP then carries no gate
* leakage, and SOURCE_P and BOTTOM float on small capacitance, which keeps the off inverter from loading
* XO at large LPM swing.
xbypass TOP HPE_B TOP TOP sg13_lv_pmos w=80u l=20u ng=8     ; 19 pF, pole near 3 MHz against the PMOS gm

* current-reuse inverter
* At minimum length both devices sit near their halo threshold, and the stack took about 1.0 V at
* slow_cold, which left the mirror in triode. The PMOS shares the bypass well on TOP, which removes
* its body effect in HPM and keeps the well at VDD in LPM. Both devices are kept at 20 um, because
* their width costs LPM Rn through the capacitance that the off inverter puts on XI and XO.
xinv_p XO XI SOURCE_P TOP sg13_lv_pmos w=20u l=0.2u ng=4    ; the VSG of 30u/0.13u with less overlap on XO
xinv_n XO XI BOTTOM VSS sg13_lv_nmos w=20u l=0.5u ng=4      ; 115 mV less VGS than at 0.13 um (slow_cold)

* DC feedback
* R_F is a long PMOS with its gate on VSS beside a long NMOS with its gate on VDD. The PMOS gives
* about 3 Mohm at the LPM level near 1 V and the NMOS a few Mohm at the HPM level of 0.2 to 0.4 V,
* where the PMOS alone reached 500 Mohm and leakage on XI could pull the inverter off its trip point.
* The NMOS also holds XI at the low LPM level of slow_cold at high codes, near 0.45 V.
xfeedback XI VSS XO VDD sg13_lv_pmos w=0.15u l=30u          ; 27 fF per node when inverted
xfeedback_n XI VDD XO VSS sg13_lv_nmos w=0.15u l=30u        ; same size, conducts at the HPM level

cw_top TOP VSS 5f            ; est. wire
cw_source SOURCE_P VSS 3f    ; est. wire
cw_bottom BOTTOM VSS 5f      ; est. wire
cw_enable HPE_B VSS 3f       ; est. wire
cw_bias BIAS VSS 3f          ; est. wire
cw_header HEADER_B VSS 2f    ; est. wire
cw_on ON VSS 5f              ; est. wire
.ends gm_hpm
