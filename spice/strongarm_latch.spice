* StrongARM latch
.subckt strongarm_latch PK RP TP TN DET_CLK DET VDD VSS

* clocked tail
Xtail tail DET_CLK VSS VSS sg13_lv_nmos w=0.3u l=3u  ; a few uA, keeps the input pairs in weak inversion

* input pairs
* Each input device is four 10u/1u units, 40 um2 in all, placed as a common-centroid quad.
Xsignal_a1 drain_a PK tail VSS sg13_lv_nmos w=10u l=1u   ; 40 um2 in weak inversion, sets most of the offset
Xsignal_a2 drain_a PK tail VSS sg13_lv_nmos w=10u l=1u
Xsignal_a3 drain_a PK tail VSS sg13_lv_nmos w=10u l=1u
Xsignal_a4 drain_a PK tail VSS sg13_lv_nmos w=10u l=1u
Xsignal_b1 drain_b RP tail VSS sg13_lv_nmos w=10u l=1u
Xsignal_b2 drain_b RP tail VSS sg13_lv_nmos w=10u l=1u
Xsignal_b3 drain_b RP tail VSS sg13_lv_nmos w=10u l=1u
Xsignal_b4 drain_b RP tail VSS sg13_lv_nmos w=10u l=1u
Xthreshold_a1 drain_a TN tail VSS sg13_lv_nmos w=10u l=1u ; equal gain keeps the threshold linear
Xthreshold_a2 drain_a TN tail VSS sg13_lv_nmos w=10u l=1u
Xthreshold_a3 drain_a TN tail VSS sg13_lv_nmos w=10u l=1u
Xthreshold_a4 drain_a TN tail VSS sg13_lv_nmos w=10u l=1u
Xthreshold_b1 drain_b TP tail VSS sg13_lv_nmos w=10u l=1u
Xthreshold_b2 drain_b TP tail VSS sg13_lv_nmos w=10u l=1u
Xthreshold_b3 drain_b TP tail VSS sg13_lv_nmos w=10u l=1u
Xthreshold_b4 drain_b TP tail VSS sg13_lv_nmos w=10u l=1u

* regeneration
Xcross_na out_a out_b drain_a VSS sg13_lv_nmos w=8u l=1u ; 8 um2, second offset term
Xcross_nb out_b out_a drain_b VSS sg13_lv_nmos w=8u l=1u
Xcross_pa out_a out_b VDD VDD sg13_lv_pmos w=4u l=1u
Xcross_pb out_b out_a VDD VDD sg13_lv_pmos w=4u l=1u

* precharge while DET_CLK is low
Xprecharge_da drain_a DET_CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
Xprecharge_db drain_b DET_CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
Xprecharge_oa out_a DET_CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
Xprecharge_ob out_b DET_CLK VDD VDD sg13_lv_pmos w=1u l=0.13u

* output inverters
* The StrongARM outputs drive only these two inverters, whose state is the same at
* every strobe, so the held result cannot load one side and bias the next decision.
Xsense_pa set out_a VDD VDD sg13_lv_pmos w=0.5u l=0.13u
Xsense_na set out_a VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Xsense_pb clear out_b VDD VDD sg13_lv_pmos w=0.5u l=0.13u
Xsense_nb clear out_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* set-reset latch
Xhold_pa hold_mid clear VDD VDD sg13_lv_pmos w=0.5u l=0.13u
Xhold_pb held held_n hold_mid VDD sg13_lv_pmos w=0.5u l=0.13u
Xhold_na held clear VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Xhold_nb held held_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Xhold_pc hold_mid_n set VDD VDD sg13_lv_pmos w=0.5u l=0.13u
Xhold_pd held_n held hold_mid_n VDD sg13_lv_pmos w=0.5u l=0.13u
Xhold_nc held_n set VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Xhold_nd held_n held VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* output buffer
Xout_p DET held_n VDD VDD sg13_lv_pmos w=1u l=0.13u
Xout_n DET held_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

.ends strongarm_latch
