# Divider power at the typical corner

read_liberty $::env(TYP_LIB_FILE)
read_db $::env(FINAL_ODB)
read_sdc $::env(FINAL_SDC)
read_spef $::env(FINAL_SPEF)

# Activity of the testbench's steady running, as the dictionary activity from RTL name to
# density (transitions per ns) and duty. The VCD names RTL nets, which are no pins of the
# flattened netlist, so read_vcd would annotate nothing inside the divider. Its measured toggle
# rates are set on the registers' outputs instead, and OpenSTA propagates them through the logic.
source $::env(DIVIDER_ACTIVITY)

# Set each register's rate on its outputs. The kit's flip-flops reset to 0 only, so a register
# that resets to 1 holds its inverse.
set registers {}
foreach cell [get_cells divider.*] {
  set name [string map {\\ {}} [get_full_name $cell]]
  if {![regexp {^divider\.(.+)\$_[A-Z]*DFF[A-Z]*_([NP]+)([01]?)} $name -> register type reset]} {
    continue
  }
  if {![dict exists $activity $register]} {
    error "no activity for register $register"
  }
  lassign [dict get $activity $register] density duty
  if {$reset eq "1" && [string match sg13g2_dfrbp* [get_property $cell ref_name]]} {
    set duty [expr {1.0 - $duty}]
  }
  foreach pin [get_pins -of_objects $cell -filter "direction == output"] {
    set pin_duty [expr {[get_property $pin name] eq "Q_N" ? 1.0 - $duty : $duty}]
    set_power_activity -pins $pin -density $density -duty $pin_duty
  }
  lappend registers $cell
}
puts "activity set on [llength $registers] registers"

# Set each clock gate's output to the edge rate of its gated clock in the VCD. OpenSTA would
# derive the rate from the enable's probability as if it were independent of the clock, which
# overstates the divider's gated clocks by 29% to 54%. The clock pins that a gate drives take
# their rate from its output. PRE's own pins keep the rate of the constrained clock, 4 edges a
# microsecond, within 0.1% of the VCD's.
set gated_clocks {counter_gate counter_clk sync_gate sync_clk high_gate high_clk
                  accumulator_gate accumulator_clk}
foreach {gate clock} $gated_clocks {
  if {![dict exists $activity $clock]} {
    error "no activity for gated clock $clock"
  }
  lassign [dict get $activity $clock] density duty
  set pin [get_pins divider.$gate/GCLK]
  set_power_activity -pins $pin -density $density -duty $duty
  puts "gated clock $clock: [format %.4e $density] transitions per ns, duty [format %.4f $duty]"
}

# Hold the inputs from the search logic at their levels in the VCD
lassign [dict get $activity rst_n] density duty
set_power_activity -input_ports rst_n -density $density -duty $duty
lassign [dict get $activity run] density duty
set run_driver [get_pins -of_objects [get_nets -of_objects [get_pins {divider.run_meta*/D}]] \
                  -filter "direction == output"]
set_power_activity -pins $run_driver -density $density -duty $duty

# Count the divider's registers and clock gate, the logic that they drive up to the next
# register or port, and the clock trees from clk_pre to their clock pins
proc is_register {cell} {
  return [regexp {^sg13g2_(s?df|dl[hl]|s?lgcp)} [get_property $cell ref_name]]
}

proc output_pins {cell} {
  return [get_pins -of_objects $cell -filter "direction == output"]
}

set cells [dict create]
foreach cell [get_cells divider.*] {
  dict set cells [get_full_name $cell] $cell
}

set pending [output_pins [dict values $cells]]
while {[llength $pending] > 0} {
  set pin [lindex $pending 0]
  set pending [lrange $pending 1 end]
  foreach load [get_pins -quiet -of_objects [get_nets -quiet -of_objects $pin] -filter "direction == input"] {
    set cell [get_cells -of_objects $load]
    if {![is_register $cell] && ![dict exists $cells [get_full_name $cell]]} {
      dict set cells [get_full_name $cell] $cell
      lappend pending {*}[output_pins $cell]
    }
  }
}

set pending [get_pins -of_objects [get_cells divider.*] -filter "direction == input && is_clock"]
while {[llength $pending] > 0} {
  set pin [lindex $pending 0]
  set pending [lrange $pending 1 end]
  foreach driver [get_pins -quiet -of_objects [get_nets -quiet -of_objects $pin] -filter "direction == output"] {
    set cell [get_cells -of_objects $driver]
    set name [get_full_name $cell]
    if {[string match divider.* $name]} {
      lappend pending {*}[get_pins -of_objects $cell -filter "direction == input && is_clock"]
    } elseif {![is_register $cell] && ![dict exists $cells $name]} {
      dict set cells $name $cell
      lappend pending {*}[get_pins -of_objects $cell -filter "direction == input"]
    }
  }
}

set report $::env(DIVIDER_POWER_REPORT)
set file [open $report w]
puts $file "instances [dict size $cells]"
close $file
report_power -instances [dict values $cells] -digits 6 >> $report
