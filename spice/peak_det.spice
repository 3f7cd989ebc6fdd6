* Peak detector
.subckt peak_det XI VTHP VTHN VBP DET_EN PK RP TP TN VDD VSS

* enable inverter
Xinvert_p disable DET_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
Xinvert_n disable DET_EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* bias copy from VBP
* The diode and every sink are drawn as 0.75u/24u units in one interdigitated column.
Xcopy mirror VBP VDD VDD sg13_lv_pmos w=3u l=4u ng=6  ; six of the reference diode's fourteen units, 86 nA
Xswitch mirror DET_EN sink_gate VSS sg13_lv_nmos w=0.5u l=0.13u
Xdiode1 sink_gate sink_gate VSS VSS sg13_lv_nmos w=0.75u l=24u ; two units, 1.5u/24u, same unit as the sinks
Xdiode2 sink_gate sink_gate VSS VSS sg13_lv_nmos w=0.75u l=24u
Xclamp sink_gate disable VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; holds the sinks off

* gate bias from VDD
* The replica gate gets the same resistor and a dummy coupling capacitor so that
* both gates filter supply steps alike.
Xpeak_bias VDD peak_gate VSS rhigh w=0.5u l=170u       ; 0.5 Mohm, corner 0.7 MHz with the gate node
Xreplica_bias VDD replica_gate VSS rhigh w=0.5u l=170u ; matches the peak side
Xcouple peak_gate XI cap_cmim w=16.3u l=16.3u          ; 400 fF, 0.85 of XI reaches the gate
Xdummy replica_gate VSS cap_cmim w=16.3u l=16.3u      ; matches the coupling capacitor

* peak and replica followers
* Each follower is two 6u/2u units and each sink two 0.75u/24u units, drawn in ABBA order.
Xpeak1 VDD peak_gate PK VSS sg13_lv_nmos w=6u l=2u       ; 12u/2u in all, 24 um2 for matching, 50 fF on the gate
Xpeak2 VDD peak_gate PK VSS sg13_lv_nmos w=6u l=2u
Xreplica1 VDD replica_gate RP VSS sg13_lv_nmos w=6u l=2u
Xreplica2 VDD replica_gate RP VSS sg13_lv_nmos w=6u l=2u
Xsink_peak1 PK sink_gate VSS VSS sg13_lv_nmos w=0.75u l=24u ; 1.5u/24u in all, 100 nA, long for matching
Xsink_peak2 PK sink_gate VSS VSS sg13_lv_nmos w=0.75u l=24u
Xsink_replica1 RP sink_gate VSS VSS sg13_lv_nmos w=0.75u l=24u
Xsink_replica2 RP sink_gate VSS VSS sg13_lv_nmos w=0.75u l=24u
Xhold_peak PK VSS cap_cmim w=36.5u l=36.5u       ; 2 pF, about 3.1 mV of ripple a cycle at 100 nA
Xhold_replica RP VSS cap_cmim w=36.5u l=36.5u

* threshold followers
Xthreshold_p1 VDD VTHP TP VSS sg13_lv_nmos w=6u l=2u ; same units as the peak follower, so the same common mode
Xthreshold_p2 VDD VTHP TP VSS sg13_lv_nmos w=6u l=2u
Xthreshold_n1 VDD VTHN TN VSS sg13_lv_nmos w=6u l=2u
Xthreshold_n2 VDD VTHN TN VSS sg13_lv_nmos w=6u l=2u
Xsink_tp1 TP sink_gate VSS VSS sg13_lv_nmos w=0.75u l=24u
Xsink_tp2 TP sink_gate VSS VSS sg13_lv_nmos w=0.75u l=24u
Xsink_tn1 TN sink_gate VSS VSS sg13_lv_nmos w=0.75u l=24u
Xsink_tn2 TN sink_gate VSS VSS sg13_lv_nmos w=0.75u l=24u
Xhold_tp TP VSS cap_cmim w=36.5u l=36.5u ; matches the peak side for kickback
Xhold_tn TN VSS cap_cmim w=36.5u l=36.5u

.ends peak_det
