* Bench supplies and references

* supplies: core, clock path, and the logic's drivers and loads
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vddl vddl 0 {vdd}

* bench references
* Each sink runs out of compliance below about 0.1 V, smoothly through zero, so a pin that the
* core opens settles at VSS and carries nothing.
bibhp ibhp_s 0 i = 5u * tanh(v(ibhp_s) / 50m)
cibhp ibhp_s 0 1p
ribhp ibhp_s ibhp 10k
biref iref_s 0 i = 200n * tanh(v(iref_s) / 50m)
ciref iref_s 0 1p
riref iref_s iref 10k
vvthp vthp_s 0 dc {vdd}
rvthp vthp_s vthp 10k
vvthn vthn_s 0 dc {vdd - 0.011}
rvthn vthn_s vthn 10k

