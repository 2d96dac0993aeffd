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
#    IFFY_CLOCKED      1 when the related pin is a latch enable, data when it is a
#                      latch's data pin, else 0
#    IFFY_ENABLE       with data, the ports of the latch enables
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
# A latch passes its data only while a clock holds it open, and OpenSTA
# crashes on a pin's arrival property there, so the data arc is read from
# path reports with the data arriving OPEN_DELAY into the open phase.
set open_delay 10
if {$clocked eq "1"} {
  create_clock -name enable -period 1000 [get_ports in]
} elseif {$clocked eq "data"} {
  create_clock -name enable -period 100 -waveform {0 50} [get_ports [need IFFY_ENABLE]]
  set_input_delay $open_delay -clock enable [get_ports in]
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

# rising and falling arrival and slew of every dut output and sink pin, from
# the path to each sink's output port
proc paths {duts sinks output delay} {
  foreach pin $sinks {
    set port "y_[string range [file dirname $pin] 5 end]"
    foreach edge {rise fall} {
      # with_output_to_variable runs its body outside this procedure
      sta::redirect_string_begin
      set failed [catch {
        report_checks -unconstrained -${edge}_to [get_ports $port] -fields {slew input_pin} -digits 6
      } message]
      set text [sta::redirect_string_end]
      if {$failed} {
        puts "Error: dcalc.tcl: report_checks to $port: $message"
        exit 1
      }
      foreach line [split $text "\n"] {
        if {[regexp {^\s*(\S+)\s+\S+\s+(\S+)\s+([v^])\s+(\S+)} $line -> slew time sense name]} {
          set way [expr {$sense eq "^" ? "rise" : "fall"}]
          set found($name,$way) [list [expr {$time - $delay}] $slew]
        }
      }
    }
  }
  foreach pin [concat [lmap dut $duts {string cat $dut / $output}] $sinks] {
    set values {}
    foreach part {0 1} {
      foreach way {rise fall} {
        if {![info exists found($pin,$way)]} {
          puts "Error: dcalc.tcl: no $way path through $pin"
          exit 1
        }
        lappend values [lindex $found($pin,$way) $part]
      }
    }
    puts "@ pin $pin $values"
  }
}

foreach slew [need IFFY_SLEWS] {
  if {$clocked eq "1"} {
    set_clock_transition $slew [get_clocks enable]
  } else {
    set_input_transition $slew [get_ports in]
  }
  puts "@ slew $slew"
  foreach dut $duts {
    report_dcalc -from $dut/$related -to $dut/$output -digits 6
  }
  if {$clocked eq "data"} {
    paths $duts $sinks $output $open_delay
  } else {
    foreach dut $duts {
      puts "@ pin $dut/$output [figure $dut/$output]"
    }
    foreach pin $sinks {
      puts "@ pin $pin [figure $pin]"
    }
  }
}
puts "@ done"
