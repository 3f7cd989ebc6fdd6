* Peak detector
.subckt peak_det XI VTHP VTHN VBP DET_EN PK RP TP TN VDD VSS

* enable inverter
Xinvert_p disable DET_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
Xinvert_n disable DET_EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* bias copy from VBP
Xcopy mirror VBP VDD VDD sg13_lv_pmos w=3u l=4u ng=6  ; six of the reference diode's fourteen units, 86 nA
Xswitch mirror DET_EN sink_gate VSS sg13_lv_nmos w=0.5u l=0.13u
Xdiode sink_gate sink_gate VSS VSS sg13_lv_nmos w=1.5u l=24u   ; same unit as the sinks
Xclamp sink_gate disable VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; holds the sinks off
Cwire_sink sink_gate VSS 2f       ; est. wire

* gate bias from VDD
* The replica gate gets the same resistor and a dummy coupling capacitor so that
* both gates filter supply steps alike.
Xpeak_bias VDD peak_gate VSS rhigh w=0.5u l=170u       ; 0.5 Mohm, corner 0.7 MHz with the gate node
Xreplica_bias VDD replica_gate VSS rhigh w=0.5u l=170u ; matches the peak side
Xcouple peak_gate XI cap_cmim w=16.3u l=16.3u          ; 400 fF, 0.85 of XI reaches the gate
Xdummy replica_gate VSS cap_cmim w=16.3u l=16.3u      ; matches the coupling capacitor
Cwire_peak peak_gate VSS 2f       ; est. wire
Cwire_replica replica_gate VSS 2f ; est. wire

* peak and replica followers
Xpeak VDD peak_gate PK VSS sg13_lv_nmos w=12u l=2u       ; 24 um2 for matching, 50 fF on the gate
Xreplica VDD replica_gate RP VSS sg13_lv_nmos w=12u l=2u
Xsink_peak PK sink_gate VSS VSS sg13_lv_nmos w=1.5u l=24u ; 100 nA, long for matching
Xsink_replica RP sink_gate VSS VSS sg13_lv_nmos w=1.5u l=24u
Xhold_peak PK VSS cap_cmim w=36.5u l=36.5u       ; 2 pF, ripple under 1 mV at the trip amplitude
Xhold_replica RP VSS cap_cmim w=36.5u l=36.5u

* threshold followers
Xthreshold_p VDD VTHP TP VSS sg13_lv_nmos w=12u l=2u ; same as the peak follower, so the same common mode
Xthreshold_n VDD VTHN TN VSS sg13_lv_nmos w=12u l=2u
Xsink_tp TP sink_gate VSS VSS sg13_lv_nmos w=1.5u l=24u
Xsink_tn TN sink_gate VSS VSS sg13_lv_nmos w=1.5u l=24u
Xhold_tp TP VSS cap_cmim w=36.5u l=36.5u ; matches the peak side for kickback
Xhold_tn TN VSS cap_cmim w=36.5u l=36.5u

.ends peak_det
