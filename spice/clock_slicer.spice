* Crystal clock slicer

.subckt clock_slicer XI CLK_EN HPE VBP CLK16 VDD VDDC VSS

* enable inverter
xen_invert_n en_b CLK_EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xen_invert_p en_b CLK_EN VDDC VDDC sg13_lv_pmos w=0.3u l=0.13u

* LPM bias, one DAC unit from VBP, 14.3 nA
xunit unit VBP VDD VDD sg13_lv_pmos w=0.5u l=4u               ; same unit as the DAC's reference diode
xunit_switch unit CLK_EN bias VSS sg13_lv_nmos w=0.3u l=0.13u

* HPM bias from rhigh, about 240 nA at tt (120 nA at slow_cold)
* VBP is parked at VDD in HPM, so the bias comes from a resistor into the same diode.
xhpm_r VDDC hpm_top VSS rhigh w=0.5u l=1000u                     ; 2.7 Mohm
xhpm_enable hpm_top en_b hpm_mid VDDC sg13_lv_pmos w=0.3u l=0.13u
xhpm_mode hpm_mid hold bias VDDC sg13_lv_pmos w=0.3u l=0.13u

* handover from HPM to LPM
* HPE pulls hold low at once, which turns the HPM bias on. When HPE falls, hold floats low and keeps
* the HPM bias until VBP is valid, because only then does a second DAC unit charge hold to VDD. The
* DAC's reference takes about 0.6 us to pull VBP down, and the slicer would have no bias in between.
xhold_unit hold VBP VDD VDD sg13_lv_pmos w=0.5u l=4u          ; draws no current once hold is at VDD
xhold_reset hold HPE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xhold_cap hold VSS cap_cmim w=5u l=5u                          ; 37 fF, the HPM bias fades over about 3 us

* tail diode
xdiode bias bias VSS VSS sg13_lv_nmos w=1u l=4u               ; unit of every tail
xdiode_off bias en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xdiode_filter bias VSS cap_cmim w=5u l=5u

* replica of stage 1, its trip point
xreplica_p trip trip VDDC VDDC sg13_lv_pmos w=0.3u l=0.5u     ; stage 1 PMOS density at one unit
xreplica_n trip trip replica_tail VSS sg13_lv_nmos w=0.15u l=0.13u
xreplica_tail replica_tail bias VSS VSS sg13_lv_nmos w=1u l=4u
xreplica_filter trip VSS cap_cmim w=8u l=8u                    ; 96 fF, filters the replica's noise

* input coupling and bias
xcouple XI in cap_cmim w=3.7u l=3.7u                           ; 20 fF
xbias_r1 trip bias_a VSS rhigh w=0.5u l=113u                   ; three 366 kohm pieces of one meander, 1.1 Mohm
xbias_r2 bias_a bias_b VSS rhigh w=0.5u l=113u
xbias_r3 bias_b in VSS rhigh w=0.5u l=113u

* stage 1
xs1_p s1 in VDDC VDDC sg13_lv_pmos w=0.6u l=0.5u ng=2
xs1_n s1 in s1_tail VSS sg13_lv_nmos w=0.15u l=0.13u
xs1_load s1 s1 VDDC VDDC sg13_lv_pmos w=0.3u l=0.5u
xs1_tail s1_tail bias VSS VSS sg13_lv_nmos w=3u l=4u ng=3
xs1_bypass s1_tail VSS cap_cmim w=8u l=8u

* stage 2
xs2_p s2 s1 VDDC VDDC sg13_lv_pmos w=0.6u l=0.5u ng=2
xs2_n s2 s1 s2_tail VSS sg13_lv_nmos w=0.15u l=0.13u
xs2_load s2 s2 VDDC VDDC sg13_lv_pmos w=0.3u l=0.5u
xs2_tail s2_tail bias VSS VSS sg13_lv_nmos w=3u l=4u ng=3
xs2_bypass s2_tail VSS cap_cmim w=8u l=8u

* stage 3
xs3_p s3 s2 VDDC VDDC sg13_lv_pmos w=0.6u l=0.5u ng=2
xs3_n s3 s2 s3_tail VSS sg13_lv_nmos w=0.15u l=0.13u
xs3_load s3 s3 VDDC VDDC sg13_lv_pmos w=0.3u l=0.5u
xs3_tail s3_tail bias VSS VSS sg13_lv_nmos w=3u l=4u ng=3
xs3_bypass s3_tail VSS cap_cmim w=8u l=8u

* stage 4, comparator
xs4_p s4 s3 VDDC VDDC sg13_lv_pmos w=0.6u l=0.5u ng=2
xs4_n s4 s3 s4_tail VSS sg13_lv_nmos w=0.15u l=0.13u
xs4_tail s4_tail bias VSS VSS sg13_lv_nmos w=2u l=4u ng=2
xs4_bypass s4_tail VSS cap_cmim w=8u l=8u

* stage 5, edges
xs5_p s5 s4 VDDC VDDC sg13_lv_pmos w=0.3u l=0.13u
xs5_n s5 s4 s5_tail VSS sg13_lv_nmos w=0.15u l=0.13u
xs5_tail s5_tail bias VSS VSS sg13_lv_nmos w=3u l=4u ng=3
xs5_bypass s5_tail VSS cap_cmim w=8u l=8u

* output, low while CLK_EN is low
xout_invert_n clock_b s5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xout_invert_p clock_b s5 VDDC VDDC sg13_lv_pmos w=0.3u l=0.13u
xout_p1 out_mid en_b VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u
xout_p2 CLK16 clock_b out_mid VDDC sg13_lv_pmos w=0.6u l=0.13u
xout_n1 CLK16 en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xout_n2 CLK16 clock_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends clock_slicer
