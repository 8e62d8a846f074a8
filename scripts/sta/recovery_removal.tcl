set cell sky130_fd_sc_hd__dfrtp_1
set endpoint f1/RESET_B
set netlist [file join [file dirname [file normalize [info script]]] .. .. tests cases reset_from_flop.v]

proc fail {message} {
  puts stderr "recovery_removal: $message"
  exit 1
}

# run a step, keep its output
proc run_step {what command} {
  sta::redirect_string_begin
  set failed [catch {uplevel #0 $command} message]
  set text [sta::redirect_string_end]
  if {$failed} {
    fail "$what: $message"
  }
  return $text
}

proc read_path_end {report check path_type} {
  global endpoint
  set instance [lindex [split $endpoint /] 0]

  if {[regexp -line {^No paths found\.?$} $report]} {
    error "report_checks -path_delay $path_type found no path"
  }

  set startpoints 0
  set kinds {}
  set types {}
  set library_time ""
  set slack ""
  foreach line [split $report \n] {
    if {[regexp {^Startpoint: } $line]} {
      incr startpoints
    } elseif {[regexp {^Endpoint: (\S+) \((\S+) check against } $line -> end_instance kind]} {
      if {$end_instance ne $instance} {
        error "the $path_type path ends at $end_instance"
      }
      lappend kinds $kind
    } elseif {[regexp {^Path Type: (\S+)$} $line -> type]} {
      lappend types $type
    } elseif {[regexp "^\\s*-?\[0-9.\]+\\s+-?\[0-9.\]+\\s+library $check time\$" $line]} {
      set library_time [lindex $line 0]
    } elseif {[regexp {^\s*-?[0-9.]+\s+slack \((MET|VIOLATED)\)$} $line]} {
      set slack "[lindex $line 0] [lindex $line 2]"
    } elseif {![regexp {^\s*$|^-+$|^Path Group: |^\s*Delay\s+Time\s+Description$|^\s*(-?[0-9.]+\s+)?-?[0-9.]+\s+\S} $line]} {
      error "unparsed line in the $path_type report: $line"
    }
  }

  if {$startpoints != 1} {
    error "the $path_type report holds $startpoints paths, not one"
  }
  if {$types ne $path_type} {
    error "asked for a $path_type path and got path type '$types'"
  }
  if {$kinds ne $check} {
    error "the $path_type path ends in check '$kinds'"
  }
  if {$library_time eq ""} {
    error "the $path_type report has no 'library $check time' line"
  }
  if {$slack eq ""} {
    error "the $path_type report has no slack line"
  }
  return "library $check time $library_time, slack $slack"
}

# library
if {![info exists ::env(LIBERTY)] || $::env(LIBERTY) eq ""} {
  fail "LIBERTY is not set; run as LIBERTY=path/to.lib sta -no_init -no_splash -exit [info script]"
}
set liberty $::env(LIBERTY)
if {![file isfile $liberty] || ![file readable $liberty]} {
  fail "no readable Liberty at $liberty"
}
run_step "cannot read Liberty $liberty" [list read_liberty $liberty]

# A cell missing from the library only draws a warning from link_design, which then makes the
# instance a black box with no checks, so the cell is looked for before linking.
if {[llength [get_lib_cells -quiet */$cell]] == 0} {
  fail "$liberty has no cell $cell"
}

# design
if {![file isfile $netlist]} {
  fail "no netlist at $netlist"
}
run_step "cannot read netlist $netlist" [list read_verilog $netlist]
run_step "cannot link reset_from_flop" {link_design reset_from_flop}
if {[llength [get_pins -quiet $endpoint]] == 0} {
  fail "the netlist has no pin $endpoint"
}

# constraints
create_clock -name clk -period 5 [get_ports CLK]
set_input_delay 0.5 -clock clk [get_ports {D RESET_B}]

# checks
set recovery [run_step "report_checks -path_delay max failed" \
  [list report_checks -path_delay max -to [get_pins $endpoint]]]
set removal [run_step "report_checks -path_delay min failed" \
  [list report_checks -path_delay min -to [get_pins $endpoint]]]
puts $recovery
puts $removal

set missing {}
foreach {check path_type report} [list recovery max $recovery removal min $removal] {
  if {[catch {read_path_end $report $check $path_type} result]} {
    lappend missing "no $check check at $endpoint: $result"
  } else {
    puts "$check at $endpoint: $result"
  }
}
if {[llength $missing] > 0} {
  fail [join $missing "\nrecovery_removal: "]
}
puts "recovery and removal checks found at $endpoint"
