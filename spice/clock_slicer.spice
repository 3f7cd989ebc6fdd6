* Crystal clock slicer

.subckt clock_slicer XI CLK_EN HPE CLK16 VDD VSS

* enable inverter
xen_invert_n en_b CLK_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u    ; minimum size, drives gates only
xen_invert_p en_b CLK_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u    ; minimum size, drives gates only

* current reference
* Both NMOS sit in weak inversion, so the current is n Vt ln(4) / R, about 10 nA at tt. It follows
* rhigh and the temperature only, and not the supply or the MOS corner.
xref_pa ref_n vbp VDD VDD sg13_lv_pmos w=1u l=4u               ; 1:1 mirror, long for matching
xref_pb vbp vbp VDD VDD sg13_lv_pmos w=1u l=4u
xref_na ref_n ref_n VSS VSS sg13_lv_nmos w=1u l=4u             ; one unit
xref_nb vbp ref_n ref_s VSS sg13_lv_nmos w=4u l=4u ng=4        ; four units, 36 mV more VGS
xref_r ref_s VSS VSS rhigh w=0.5u l=1600u                      ; 4.7 Mohm

* reference off and start
* The reference is held off while CLK_EN is low, and kick is precharged. When CLK_EN rises, kick
* pulls vbp down until the reference runs and ref_n discharges kick, so no start-up current stays.
xoff_p vbp CLK_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xoff_n ref_n en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xkick_precharge kick CLK_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xkick_sense kick ref_n VSS VSS sg13_lv_nmos w=1u l=0.5u        ; discharges kick within a microsecond at 10 nA
xkick_n vbp kick kick_mid VSS sg13_lv_nmos w=0.3u l=1u         ; weak, a few uA while it acts
xkick_enable kick_mid CLK_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* tail bias, 10 nA a unit in LPM and 80 nA in HPM
xbias_lpm vbt vbp VDD VDD sg13_lv_pmos w=1u l=4u            ; one unit
xbias_hpm hpm_in vbp VDD VDD sg13_lv_pmos w=7u l=4u ng=7       ; seven more units in HPM
xbias_switch vbt HPE hpm_in VSS sg13_lv_nmos w=0.5u l=0.13u
xbias_diode vbt vbt VSS VSS sg13_lv_nmos w=1u l=4u          ; unit of every tail
xbias_off vbt en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xbias_filter vbt VSS cap_cmim w=5u l=5u                        ; 37 fF

* replica of stage 1, its trip point
xreplica_p trip trip VDD VDD sg13_lv_pmos w=0.3u l=0.5u       ; stage 1 PMOS density at one unit
xreplica_n trip trip replica_tail VSS sg13_lv_nmos w=0.15u l=0.13u
xreplica_tail replica_tail vbt VSS VSS sg13_lv_nmos w=1u l=4u
xreplica_filter trip VSS cap_cmim w=8u l=8u                    ; 96 fF, filters the replica's noise

* input coupling and bias
xcouple XI in cap_cmim w=3.7u l=3.7u                           ; 20 fF
xbias_r1 trip bias_a VSS rhigh w=0.5u l=113u                   ; three 333 kohm pieces of one meander
xbias_r2 bias_a bias_b VSS rhigh w=0.5u l=113u
xbias_r3 bias_b in VSS rhigh w=0.5u l=113u

* stage 1
xs1_p s1 in VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=2
xs1_n s1 in s1_tail VSS sg13_lv_nmos w=0.15u l=0.13u
xs1_load s1 s1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
xs1_tail s1_tail vbt VSS VSS sg13_lv_nmos w=3u l=4u ng=3
xs1_bypass s1_tail VSS cap_cmim w=8u l=8u

* stage 2
xs2_p s2 s1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=2
xs2_n s2 s1 s2_tail VSS sg13_lv_nmos w=0.15u l=0.13u
xs2_load s2 s2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
xs2_tail s2_tail vbt VSS VSS sg13_lv_nmos w=3u l=4u ng=3
xs2_bypass s2_tail VSS cap_cmim w=8u l=8u

* stage 3
xs3_p s3 s2 VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=2
xs3_n s3 s2 s3_tail VSS sg13_lv_nmos w=0.15u l=0.13u
xs3_load s3 s3 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
xs3_tail s3_tail vbt VSS VSS sg13_lv_nmos w=3u l=4u ng=3
xs3_bypass s3_tail VSS cap_cmim w=8u l=8u

* stage 4, comparator
xs4_p s4 s3 VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=2
xs4_n s4 s3 s4_tail VSS sg13_lv_nmos w=0.15u l=0.13u
xs4_tail s4_tail vbt VSS VSS sg13_lv_nmos w=2u l=4u ng=2
xs4_bypass s4_tail VSS cap_cmim w=8u l=8u

* stage 5, edges
xs5_p s5 s4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xs5_n s5 s4 s5_tail VSS sg13_lv_nmos w=0.15u l=0.13u
xs5_tail s5_tail vbt VSS VSS sg13_lv_nmos w=3u l=4u ng=3
xs5_bypass s5_tail VSS cap_cmim w=8u l=8u

* output
xout_invert_n clock_b s5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xout_invert_p clock_b s5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xout_p1 out_mid en_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xout_p2 CLK16 clock_b out_mid VDD sg13_lv_pmos w=0.6u l=0.13u
xout_n1 CLK16 en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xout_n2 CLK16 clock_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends clock_slicer
