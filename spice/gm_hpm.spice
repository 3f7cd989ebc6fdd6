* High-performance Pierce gm

.subckt gm_hpm XI XO IBHP HPE VDD VSS

* bias mirror
xdiode IBHP IBHP VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1      ; one 4 um finger at 5 uA, moderate inversion
xmirror TOP IBHP VDD VDD sg13_lv_pmos w=20u l=0.5u ng=5     ; five fingers, 25 uA with 0.3 V of headroom at tt

* enable
xenable_n HPE_B HPE VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4 ; 50 ohm, AC ground for the bypass gate
xenable_p HPE_B HPE VDD VDD sg13_lv_pmos w=2u l=0.13u       ; only charges the bypass gate in LPM
xheader SOURCE_P HPE_B TOP VDD sg13_lv_pmos w=24u l=0.13u ng=6 ; under 3 % degeneration of the PMOS gm
xfooter BOTTOM HPE VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4  ; 50 ohm, under 3 % degeneration of the NMOS gm

* source bypass
* The bypass gate follows HPE_B, so in LPM the capacitor is not inverted. TOP then carries no gate
* leakage, and SOURCE_P and BOTTOM float on small capacitance, which keeps the off inverter from loading
* XO at large LPM swing.
xbypass TOP HPE_B TOP TOP sg13_lv_pmos w=80u l=20u ng=8     ; 19 pF, pole near 3 MHz against the PMOS gm

* current-reuse inverter
xinv_p XO XI SOURCE_P VDD sg13_lv_pmos w=30u l=0.13u ng=6   ; weak inversion at 25 uA, 530 uS
xinv_n XO XI BOTTOM VSS sg13_lv_nmos w=20u l=0.13u ng=4     ; weak inversion at 25 uA, 540 uS

* DC feedback
* R_F is a long PMOS with its gate on VSS beside a long NMOS with its gate on VDD. The PMOS gives about
* 3 Mohm at the LPM level near 1 V and the NMOS a few Mohm at the HPM level near 0.4 V, where the PMOS
* alone reached 500 Mohm and leakage on XI could pull the inverter off its trip point.
xfeedback XI VSS XO VDD sg13_lv_pmos w=0.15u l=30u          ; 27 fF per node when inverted
xfeedback_n XI VDD XO VSS sg13_lv_nmos w=0.15u l=30u        ; same size, conducts at the HPM level

cw_top TOP VSS 5f            ; est. wire
cw_source SOURCE_P VSS 3f    ; est. wire
cw_bottom BOTTOM VSS 5f      ; est. wire
cw_enable HPE_B VSS 3f       ; est. wire
.ends gm_hpm
