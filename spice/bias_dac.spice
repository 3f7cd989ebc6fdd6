* Low-power bias DAC

.subckt bias_dac IREF VB VBP CODE0 CODE1 CODE2 CODE3 CODE4 LPE VDD VSS

* enable inverter
xlpe_invert_n lpe_bar LPE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum size, drives gates only
xlpe_invert_p lpe_bar LPE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; minimum size, drives gates only

* reference diode
* VBP is the diode's gate, joined to its drain through a resistor that also filters the mirror gates.
* The reference is opened while LPE is low, so IREF draws nothing in HPM, and VBP is parked at VDD
* with every mirror off. A clamp gives the opened pin a DC level rather than leaving it to leakage.
xcut IREF lpe_bar reference VDD sg13_lv_pmos w=1u l=0.13u        ; a few mV at 200 nA
xclamp IREF lpe_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u          ; minimum size, carries only leakage
* reference diode, fourteen 0.5u/4u units at 200 nA, 14.3 nA a unit
* The reference and the branches are written one unit a line, as drawn in the array, so that
* every unit takes its own mismatch draw.
xreference1 reference VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xreference2 reference VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xreference3 reference VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xreference4 reference VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xreference5 reference VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xreference6 reference VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xreference7 reference VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xreference8 reference VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xreference9 reference VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xreference10 reference VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xreference11 reference VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xreference12 reference VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xreference13 reference VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xreference14 reference VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xfilter reference VBP VSS rhigh w=0.5u l=68u                    ; 200 kohm, carries no DC current
xpark VBP LPE VDD VDD sg13_lv_pmos w=0.3u l=0.13u               ; mirrors off while LPE is low

* binary branches of the same unit
* branch 0, one unit
xbranch0_1 branch0 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
* branch 1, two units
xbranch1_1 branch1 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xbranch1_2 branch1 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
* branch 2, four units
xbranch2_1 branch2 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xbranch2_2 branch2 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xbranch2_3 branch2 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xbranch2_4 branch2 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
* branch 3, eight units
xbranch3_1 branch3 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xbranch3_2 branch3 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xbranch3_3 branch3 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xbranch3_4 branch3 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xbranch3_5 branch3 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xbranch3_6 branch3 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xbranch3_7 branch3 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xbranch3_8 branch3 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
* branch 4, sixteen units
xbranch4_1 branch4 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xbranch4_2 branch4 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xbranch4_3 branch4 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xbranch4_4 branch4 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xbranch4_5 branch4 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xbranch4_6 branch4 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xbranch4_7 branch4 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xbranch4_8 branch4 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xbranch4_9 branch4 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xbranch4_10 branch4 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xbranch4_11 branch4 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xbranch4_12 branch4 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xbranch4_13 branch4 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xbranch4_14 branch4 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xbranch4_15 branch4 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u
xbranch4_16 branch4 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u

* code switches
xswitch0 branch0 CODE0 sum VSS sg13_lv_nmos w=0.3u l=0.13u      ; minimum size, the branch drain has headroom to spare
xswitch1 branch1 CODE1 sum VSS sg13_lv_nmos w=0.3u l=0.13u      ; same as switch 0
xswitch2 branch2 CODE2 sum VSS sg13_lv_nmos w=0.3u l=0.13u      ; same as switch 0
xswitch3 branch3 CODE3 sum VSS sg13_lv_nmos w=0.3u l=0.13u      ; same as switch 0
xswitch4 branch4 CODE4 sum VSS sg13_lv_nmos w=0.3u l=0.13u      ; same as switch 0

* output diode
xenable sum LPE VB VSS sg13_lv_nmos w=0.3u l=0.13u              ; opens the sum when LPE is low
xdiode VB VB VSS VSS sg13_lv_nmos w=2u l=2u ng=2                ; two 1u/2u units, same as the gm_lpm tails
xdisable VB lpe_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u         ; holds VB at VSS when LPE is low

.ends bias_dac
