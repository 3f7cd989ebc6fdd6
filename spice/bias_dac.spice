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
xreference reference VBP VDD VDD sg13_lv_pmos w=7u l=4u ng=14   ; fourteen 0.5u/4u units at 200 nA, 14.3 nA a unit
xfilter reference VBP VSS rhigh w=0.5u l=68u                    ; 200 kohm, carries no DC current
xpark VBP LPE VDD VDD sg13_lv_pmos w=0.3u l=0.13u               ; mirrors off while LPE is low
cwire_vbp VBP VSS 2f                                            ; est. wire

* binary branches
xbranch0 branch0 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u           ; one unit
xbranch1 branch1 VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=2        ; two units
xbranch2 branch2 VBP VDD VDD sg13_lv_pmos w=2u l=4u ng=4        ; four units
xbranch3 branch3 VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=8        ; eight units
xbranch4 branch4 VBP VDD VDD sg13_lv_pmos w=8u l=4u ng=16       ; sixteen units

* code switches
xswitch0 branch0 CODE0 sum VSS sg13_lv_nmos w=0.3u l=0.13u      ; minimum size, the branch drain has headroom to spare
xswitch1 branch1 CODE1 sum VSS sg13_lv_nmos w=0.3u l=0.13u      ; same as switch 0
xswitch2 branch2 CODE2 sum VSS sg13_lv_nmos w=0.3u l=0.13u      ; same as switch 0
xswitch3 branch3 CODE3 sum VSS sg13_lv_nmos w=0.3u l=0.13u      ; same as switch 0
xswitch4 branch4 CODE4 sum VSS sg13_lv_nmos w=0.3u l=0.13u      ; same as switch 0
cwire_sum sum VSS 2f                                            ; est. wire

* output diode
xenable sum LPE VB VSS sg13_lv_nmos w=0.3u l=0.13u              ; opens the sum when LPE is low
xdiode VB VB VSS VSS sg13_lv_nmos w=2u l=2u ng=2                ; two 1u/2u units, same as the gm_lpm tails
xdisable VB lpe_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u         ; holds VB at VSS when LPE is low

.ends bias_dac
