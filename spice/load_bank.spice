* High-performance load bank

.subckt load_bank XI XO HPE VDD VSS

* load capacitors
xcap_i XI PLATE_I cap_cmim w=63.2u l=63.2u   ; 6.0 pF
xcap_o XO PLATE_O cap_cmim w=63.2u l=63.2u   ; 6.0 pF

* bottom plate switches
xswitch_i PLATE_I HPE VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6  ; 26 ohm at tt, 14 fF when off
xswitch_o PLATE_O HPE VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6  ; 26 ohm at tt, 14 fF when off

* plate bias
* In LPM each plate is tied to its own crystal node through a PMOS. The plate then swings about the
* node's DC level rather than about VSS, so the switch junction stays reverse-biased at full swing.
* The PMOS sits across its capacitor, so it costs no load at 16 MHz.
xbias_i PLATE_I HPE XI VDD sg13_lv_pmos w=0.15u l=1u   ; only carries switch leakage
xbias_o PLATE_O HPE XO VDD sg13_lv_pmos w=0.15u l=1u   ; only carries switch leakage

cplate_i PLATE_I VSS 30f   ; est. bottom plate to substrate, 7.1 aF/um2
cplate_o PLATE_O VSS 30f   ; est. bottom plate to substrate, 7.1 aF/um2
cw_plate_i PLATE_I VSS 3f  ; est. wire
cw_plate_o PLATE_O VSS 3f  ; est. wire
.ends load_bank
