* Dual-modulus prescaler
.subckt prescaler CLK MC PRE VDD VSS

* divide-by-2/3 cell, first bit
* Two TSPC flip-flops clocked by CLK. The state (Q1, Q2) runs 0,1 in the divide-by-2 and 00, 10, 01 when
* the second bit is enabled, and state 11 falls back to 00 or 01 on the next edge.
Xone_ia one_pu Q1B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ; D1 = Q1B and Q2B
Xone_ib one_pu Q2B VDD VDD sg13_lv_pmos w=0.15u l=0.13u
Xone_ic one_x CLK one_pu VDD sg13_lv_pmos w=0.15u l=0.13u
Xone_na one_x Q1B one_pd VSS sg13_lv_nmos w=0.15u l=0.13u
Xone_nb one_pd Q2B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xone_pre one_y CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u
Xone_eval one_y one_x one_e VSS sg13_lv_nmos w=0.15u l=0.13u
Xone_foot one_e CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xone_up Q1B one_y VDD VDD sg13_lv_pmos w=0.3u l=0.13u     ; twice the width, overrides the keeper NMOS
Xone_dn Q1B CLK one_o VSS sg13_lv_nmos w=0.15u l=0.13u
Xone_dy one_o one_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xone_qp Q1 Q1B VDD VDD sg13_lv_pmos w=0.15u l=0.13u
Xone_qn Q1 Q1B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* Q1B floats while CLK is low. The weak keeper holds it when the slicer stops CLK, so that no
* gate is left at mid-rail.
Xone_kp Q1B Q1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ; about a fifth of the two-NMOS pull-down
Xone_kn Q1B Q1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ; about a third of the stage pull-up

* divide-by-2/3 cell, second bit
* D2 = Q1 and MC and Q3B and Q4B, so MC is looked at only in the last quarter of the PRE period,
* at least six CLK cycles after PRE rises.
Xtwo_ia two_pu Q1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
Xtwo_ib two_pu MC VDD VDD sg13_lv_pmos w=0.15u l=0.13u
Xtwo_ic two_pu Q3B VDD VDD sg13_lv_pmos w=0.15u l=0.13u
Xtwo_id two_pu Q4B VDD VDD sg13_lv_pmos w=0.15u l=0.13u
Xtwo_ie two_x CLK two_pu VDD sg13_lv_pmos w=0.15u l=0.13u
Xtwo_na two_x Q1 two_s1 VSS sg13_lv_nmos w=0.15u l=0.13u
Xtwo_nb two_s1 MC two_s2 VSS sg13_lv_nmos w=0.15u l=0.13u
Xtwo_nc two_s2 Q3B two_s3 VSS sg13_lv_nmos w=0.15u l=0.13u
Xtwo_nd two_s3 Q4B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xtwo_pre two_y CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u
Xtwo_eval two_y two_x two_e VSS sg13_lv_nmos w=0.15u l=0.13u
Xtwo_foot two_e CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xtwo_up Q2B two_y VDD VDD sg13_lv_pmos w=0.3u l=0.13u
Xtwo_dn Q2B CLK two_o VSS sg13_lv_nmos w=0.15u l=0.13u
Xtwo_dy two_o two_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xtwo_qp Q2 Q2B VDD VDD sg13_lv_pmos w=0.15u l=0.13u
Xtwo_qn Q2 Q2B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xtwo_kp Q2B Q2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u
Xtwo_kn Q2B Q2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u

* toggle on Q1 rising
* Static C2MOS master-slave stages, clocked by Q1 and Q1B, keep every node driven whatever level
* CLK stops at.
Xthree_mp1 three_mp Q3B VDD VDD sg13_lv_pmos w=0.15u l=0.13u
Xthree_mp2 three_m Q1 three_mp VDD sg13_lv_pmos w=0.15u l=0.13u
Xthree_mn2 three_m Q1B three_mn VSS sg13_lv_nmos w=0.15u l=0.13u
Xthree_mn1 three_mn Q3B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xthree_mip three_mb three_m VDD VDD sg13_lv_pmos w=0.15u l=0.13u
Xthree_min three_mb three_m VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xthree_mfp1 three_mfp three_mb VDD VDD sg13_lv_pmos w=0.15u l=0.13u
Xthree_mfp2 three_m Q1B three_mfp VDD sg13_lv_pmos w=0.15u l=0.13u
Xthree_mfn2 three_m Q1 three_mfn VSS sg13_lv_nmos w=0.15u l=0.13u
Xthree_mfn1 three_mfn three_mb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xthree_sp1 three_sp three_m VDD VDD sg13_lv_pmos w=0.15u l=0.13u
Xthree_sp2 Q3 Q1B three_sp VDD sg13_lv_pmos w=0.15u l=0.13u
Xthree_sn2 Q3 Q1 three_sn VSS sg13_lv_nmos w=0.15u l=0.13u
Xthree_sn1 three_sn three_m VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xthree_sip Q3B Q3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
Xthree_sin Q3B Q3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xthree_sfp1 three_sfp Q3B VDD VDD sg13_lv_pmos w=0.15u l=0.13u
Xthree_sfp2 Q3 Q1 three_sfp VDD sg13_lv_pmos w=0.15u l=0.13u
Xthree_sfn2 Q3 Q1B three_sfn VSS sg13_lv_nmos w=0.15u l=0.13u
Xthree_sfn1 three_sfn Q3B VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* toggle on Q3 rising
Xfour_mp1 four_mp Q4B VDD VDD sg13_lv_pmos w=0.15u l=0.13u
Xfour_mp2 four_m Q3 four_mp VDD sg13_lv_pmos w=0.15u l=0.13u
Xfour_mn2 four_m Q3B four_mn VSS sg13_lv_nmos w=0.15u l=0.13u
Xfour_mn1 four_mn Q4B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xfour_mip four_mb four_m VDD VDD sg13_lv_pmos w=0.15u l=0.13u
Xfour_min four_mb four_m VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xfour_mfp1 four_mfp four_mb VDD VDD sg13_lv_pmos w=0.15u l=0.13u
Xfour_mfp2 four_m Q3B four_mfp VDD sg13_lv_pmos w=0.15u l=0.13u
Xfour_mfn2 four_m Q3 four_mfn VSS sg13_lv_nmos w=0.15u l=0.13u
Xfour_mfn1 four_mfn four_mb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xfour_sp1 four_sp four_m VDD VDD sg13_lv_pmos w=0.15u l=0.13u
Xfour_sp2 Q4 Q3B four_sp VDD sg13_lv_pmos w=0.15u l=0.13u
Xfour_sn2 Q4 Q3 four_sn VSS sg13_lv_nmos w=0.15u l=0.13u
Xfour_sn1 four_sn four_m VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xfour_sip Q4B Q4 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
Xfour_sin Q4B Q4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xfour_sfp1 four_sfp Q4B VDD VDD sg13_lv_pmos w=0.15u l=0.13u
Xfour_sfp2 Q4 Q3 four_sfp VDD sg13_lv_pmos w=0.15u l=0.13u
Xfour_sfn2 Q4 Q3B four_sfn VSS sg13_lv_nmos w=0.15u l=0.13u
Xfour_sfn1 four_sfn Q4B VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* output driver
Xout_p PRE Q4B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; about 1 ns edges into 15 fF at slow_cold
Xout_n PRE Q4B VSS VSS sg13_lv_nmos w=0.15u l=0.13u

.ends prescaler
