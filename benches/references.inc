* Bench supplies and references

* supplies, logic drivers apart
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* bench references
iibhp ibhp_s 0 dc 5u
ribhp_p ibhp_s 0 1g
ribhp ibhp_s ibhp 10k
iiref iref_s 0 dc 200n
riref_p iref_s 0 1g
riref iref_s iref 10k
vvthp vthp_s 0 dc {vdd}
rvthp vthp_s vthp 10k
vvthn vthn_s 0 dc {vdd - 0.011}
rvthn vthn_s vthn 10k

