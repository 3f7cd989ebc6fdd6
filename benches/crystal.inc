* Bench crystal

* 16 MHz series resonance, Lm from fs and Cm
.param xtal_fs=16meg xtal_cm=1.95f xtal_rm=42.5 xtal_c0=1p xtal_cpad=4p
.param xtal_lm={1 / ((2 * 3.14159265358979 * xtal_fs)^2 * xtal_cm)}

* pad and trace on each node
.subckt crystal_pads XI XO VSS cpad={xtal_cpad}
cpad_i XI VSS {cpad}
cpad_o XO VSS {cpad}
.ends crystal_pads

* shunt capacitance
.subckt crystal_shunt XI XO c0={xtal_c0}
cshunt XI XO {c0}
.ends crystal_shunt

* motional arm
* preload circulates a current through lm in the operating point and lets go at release, so a
* transient starts with the crystal already swinging, from its operating point or with uic. The arm
* current is i(l.X.lm) for instance X.
.subckt crystal_arm XI XO loss={xtal_rm} preload=0 release=1n
cm XI m1 {xtal_cm}
lm m1 m2 {xtal_lm} ic={preload}
rloss m2 XO {loss}
ipreload m2 m1 pwl(0 {preload} {release} {preload} {release + 10p} 0)
.ends crystal_arm
