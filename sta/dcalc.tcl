# ------------------------------------------------------------------------------
#  dcalc.tcl    delay calculation of one cell arc into its trees
# ------------------------------------------------------------------------------
#
#  sta -no_init -no_splash -exit sta/dcalc.tcl, with the environment:
#    IFFY_LIB          the corner's written Liberty, read alone
#    IFFY_VERILOG      the trees' netlist and IFFY_TOP its module
#    IFFY_SPEF         the trees' parasitics
#    IFFY_CALCULATOR   delay calculator
#    IFFY_RELATED      the arc's related pin and IFFY_OUTPUT its output pin
#    IFFY_CLOCKED      1 when the related pin is a latch enable, else 0
#    IFFY_CASE         side ports and their values, "port value ..."
#    IFFY_SLEWS        input slews in ns
#  Lines that start with "@ " carry the figures; the rest is the record.

proc need {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "Error: dcalc.tcl: $name is not set"
    exit 1
  }
  return $::env($name)
}

read_liberty [need IFFY_LIB]
read_verilog [need IFFY_VERILOG]
link_design [need IFFY_TOP]
read_spef [need IFFY_SPEF]
set_delay_calculator [need IFFY_CALCULATOR]

set related [need IFFY_RELATED]
set output [need IFFY_OUTPUT]
set clocked [need IFFY_CLOCKED]
foreach {port value} $::env(IFFY_CASE) {
  set_case_analysis $value [get_ports $port]
}
if {$clocked} {
  create_clock -name enable -period 1000 [get_ports in]
}

# duts and sink pins
set duts {}
foreach cell [get_cells dut_*] {
  lappend duts [get_full_name $cell]
}
set sinks {}
foreach pin [get_pins sink_*/A] {
  lappend sinks [get_full_name $pin]
}
set duts [lsort $duts]
set sinks [lsort $sinks]
if {[llength $duts] == 0 || [llength $sinks] == 0} {
  puts "Error: dcalc.tcl: no dut or no sink in [need IFFY_TOP]"
  exit 1
}

proc figure {pin} {
  set found [get_pins $pin]
  set values {}
  foreach property {arrival_max_rise arrival_max_fall slew_max_rise slew_max_fall} {
    lappend values [get_property $found $property]
  }
  return $values
}

foreach slew [need IFFY_SLEWS] {
  if {$clocked} {
    set_clock_transition $slew [get_clocks enable]
  } else {
    set_input_transition $slew [get_ports in]
  }
  puts "@ slew $slew"
  foreach dut $duts {
    report_dcalc -from $dut/$related -to $dut/$output -digits 6
    puts "@ pin $dut/$output [figure $dut/$output]"
  }
  foreach pin $sinks {
    puts "@ pin $pin [figure $pin]"
  }
}
puts "@ done"
