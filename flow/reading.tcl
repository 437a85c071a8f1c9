# The flow bench's own reading of the routed logic, one openroad session for each task, as
# signoff reads a block: parasitics extracted afresh, one corner loaded at a time, the SDC
# read with the tree built, clocks propagated, on-chip variation, recovery, removal and
# clock-gating checks on. run.sh sets the NUNCAL_* variables and reads the NUNCAL lines.
#
#   NUNCAL_TASK = extract   NUNCAL_ODB NUNCAL_RULES NUNCAL_CUTS -> NUNCAL_SPEF (nominal)
#   NUNCAL_TASK = timing    NUNCAL_ODB NUNCAL_LIB NUNCAL_SPEF NUNCAL_SDC NUNCAL_SDC_HELPER
#   NUNCAL_TASK = power     the same with the typical library, and NUNCAL_ACTIVITY (DATA's toggle rate)

proc nuncal_fail {message} {
  puts "NUNCAL error $message"
  exit 1
}

proc nuncal_env {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { nuncal_fail "$name is not set" }
  return $::env($name)
}

# Cut layers take the technology LEF's resistance (NUNCAL_CUTS: layer ohms ...), as signoff
# does: the flow's set_layer_rc changes the database's.
proc nuncal_extract {} {
  read_db [nuncal_env NUNCAL_ODB]
  set tech [ord::get_db_tech]
  dict for {layer ohms} [nuncal_env NUNCAL_CUTS] {
    set found [$tech findLayer $layer]
    if {$found eq "NULL"} { nuncal_fail "no cut layer $layer in the database" }
    $found setResistance $ohms
  }
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file [nuncal_env NUNCAL_RULES]
  write_spef [nuncal_env NUNCAL_SPEF]
  puts "NUNCAL extracted 1"

  # Size of the routed logic: cells other than fillers, their area and the core's
  set block [ord::get_db_block]
  set units [$block getDbUnitsPerMicron]
  set cells 0
  set area 0.0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE" && [$master getType] ne "CORE_TIEHIGH" && [$master getType] ne "CORE_TIELOW"} continue
    if {[regexp {^sg13g2_(fill|decap)_} [$master getName]]} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
  }
  set core [$block getCoreArea]
  set die [$block getDieArea]
  puts "NUNCAL cells $cells"
  puts "NUNCAL cell_area_um2 [format %.1f $area]"
  puts "NUNCAL core_area_um2 [format %.1f [expr {double([$core dx]) * [$core dy] / $units / $units}]]"
  puts "NUNCAL die_area_um2 [format %.1f [expr {double([$die dx]) * [$die dy] / $units / $units}]]"
}

proc nuncal_read_spef {} {
  set spef [nuncal_env NUNCAL_SPEF]
  sta::set_path_divider [lindex [exec grep -m1 DIVIDER $spef] 1]
  read_spef $spef
  sta::set_path_divider /
}

# Liberty, layout, parasitics and the SDC for one corner
proc nuncal_load {} {
  suppress_message STA 1212
  read_liberty [nuncal_env NUNCAL_LIB]
  read_db [nuncal_env NUNCAL_ODB]
  nuncal_read_spef
  source [nuncal_env NUNCAL_SDC_HELPER]
  set ::clock_tree_built 1
  source [nuncal_env NUNCAL_SDC]
  foreach clock [all_clocks] {
    if {![$clock is_virtual]} { set_propagated_clock $clock }
  }
  sta::set_analysis_type_cmd on_chip_variation
  sta::set_recovery_removal_checks_enabled 1
  sta::set_gated_clk_checks_enabled 1
  # Once the SDC has asked for an arrival, the timer keeps each net's reduced model: read the
  # parasitics again so that the SDC's loads reach it.
  nuncal_read_spef
}

proc nuncal_slack {side} {
  set slack [sta::worst_slack_cmd $side]
  if {abs($slack) > 1e-3} { nuncal_fail "no constrained $side path" }
  return [format %.4f [sta::time_sta_ui $slack]]
}

proc nuncal_timing {} {
  nuncal_load
  check_setup -verbose
  report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
  report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  report_check_types -min_pulse_width -digits 3
  # setup holds recovery and clock-gating setup; hold holds removal and clock-gating hold
  puts "NUNCAL setup_ns [nuncal_slack max]"
  puts "NUNCAL hold_ns [nuncal_slack min]"
  report_checks -path_delay min_max -to [get_ports {msb_d[*] lsb_d[*] cal_d[*]}] -format full_clock_expanded -digits 3
  puts "NUNCAL driver_setup_ns [nuncal_driver_slack slack_max]"
  puts "NUNCAL driver_hold_ns [nuncal_driver_slack slack_min]"

  # Interface at the pins, from the rising edge at the clk port
  puts "NUNCAL period_ns [format %.4f [sta::time_sta_ui [[sta::find_clock clk] period]]]"
  set inputs [get_ports {data[*] scan_en scan_in}]
  report_checks -path_delay min_max -from $inputs -format full_clock_expanded -digits 4
  report_checks -path_delay min_max -to [get_ports scan_out] -format full_clock_expanded -digits 4
  foreach port $inputs {
    foreach side {max min} { nuncal_input_paths $port $side }
  }
  foreach side {max min} { nuncal_output_paths scan_out $side }
}

# Time of the rising edge of clk at its port, which must launch the path
proc nuncal_launch {end} {
  set tag [[$end path] tag]
  if {![regexp {^\S+ \S+ \S+ (\S+) ([v^]) } $tag -> clock mark] || $clock ne "clk" || $mark ne "^"} {
    nuncal_fail "a path to [get_full_name [get_property $end endpoint]] is not launched by clk rising ($tag)"
  }
  return [sta::time_sta_ui [[sta::find_clock clk] time rise]]
}

# The worst path from an input in each path group: its arrival at the port and its slack. The
# SDC's budget counts from the clock at a register, so the arrival holds that register's clock
# latency, late for setup and early for hold. The driving cell's load-dependent delay lies
# after the port and so counts against the logic.
proc nuncal_input_paths {port side} {
  set name [get_full_name $port]
  set ends [find_timing_paths -from $port -path_delay $side -group_path_count 1 -endpoint_path_count 1]
  if {![llength $ends]} { nuncal_fail "no $side path from $name" }
  foreach end $ends {
    set start [lindex [get_property $end points] 0]
    if {[get_full_name [get_property $start pin]] ne $name} { nuncal_fail "a $side path from $name starts elsewhere" }
    set arrival [expr {[get_property $start arrival] - [nuncal_launch $end]}]
    puts "NUNCAL input $name $side [format %.4f $arrival] [format %.4f [get_property $end slack]]"
  }
}

# Arrival at an output on every path to it, with the SDC's load
proc nuncal_output_paths {port side} {
  set ends [find_timing_paths -to [get_ports $port] -path_delay $side -group_path_count 100 -endpoint_path_count 100]
  if {![llength $ends]} { nuncal_fail "no $side path to $port" }
  foreach end $ends {
    set arrival [expr {[get_property [lindex [get_property $end points] end] arrival] - [nuncal_launch $end]}]
    puts "NUNCAL output $port $side [format %.4f $arrival]"
  }
}

# Worst slack at the switch drivers' inputs (the data outputs)
proc nuncal_driver_slack {property} {
  set worst ""
  foreach port [get_ports {msb_d[*] lsb_d[*] cal_d[*]}] {
    set slack [get_property $port $property]
    if {![string is double -strict $slack]} { nuncal_fail "[get_full_name $port] has no $property ($slack)" }
    if {$worst eq "" || $slack < $worst} { set worst $slack }
  }
  if {$worst eq ""} { nuncal_fail "no data output" }
  return [format %.4f $worst]
}

# Registers behind the clock gate: the sinks reached from its output through the tree's buffers
proc nuncal_gated_registers {gate} {
  set found {}
  set nets [list [[$gate findITerm GCLK] getNet]]
  set seen {}
  while {[llength $nets]} {
    set net [lindex $nets 0]
    set nets [lrange $nets 1 end]
    if {$net eq "NULL" || [lsearch -exact $seen $net] >= 0} continue
    lappend seen $net
    foreach iterm [$net getITerms] {
      if {![$iterm isInputSignal]} continue
      set inst [$iterm getInst]
      set master [[$inst getMaster] getName]
      if {[$iterm getMTerm] ne "NULL" && [[$iterm getMTerm] getName] eq "CLK"} {
        lappend found $inst
      } elseif {[regexp {^sg13g2_(buf|inv)_} $master]} {
        foreach out [$inst getITerms] {
          if {[$out isOutputSignal]} { lappend nets [$out getNet] }
        }
      } else {
        nuncal_fail "the gated clock reaches [$inst getName] ($master), which is neither a buffer nor a register"
      }
    }
  }
  return $found
}

proc nuncal_activity_of {pin} {
  return [lindex [get_property $pin activity] 0]
}

# Normal mode: DATA toggles at random, RST_N is high, TRIM, SCAN_* and CMP_OUT are still, and
# the gate is closed (busy, start and scan_en low), so the table and the trim engine hold.
proc nuncal_power {} {
  nuncal_load
  set activity [nuncal_env NUNCAL_ACTIVITY]
  set_power_activity -input_ports [get_ports {data[*]}] -activity $activity -duty 0.5
  set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1
  set_power_activity -input_ports [get_ports {trim scan_en scan_in cmp_out}] -activity 0 -duty 0

  set block [ord::get_db_block]
  set gates {}
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq "sg13g2_lgcp_1"} { lappend gates $inst }
  }
  if {[llength $gates] != 1} { nuncal_fail "[llength $gates] sg13g2_lgcp_1 in the layout, not one" }
  set gate [lindex $gates 0]
  set gate_name [$gate getName]
  set_power_activity -pins [get_pins "$gate_name/GATE"] -activity 0 -duty 0
  set held [nuncal_gated_registers $gate]
  if {![llength $held]} { nuncal_fail "no register behind the clock gate" }
  foreach inst $held {
    foreach iterm [$inst getITerms] {
      if {[$iterm isOutputSignal] && [$iterm getNet] ne "NULL"} {
        set_power_activity -pins [get_pins "[$inst getName]/[[$iterm getMTerm] getName]"] -activity 0 -duty 0.5
      }
    }
  }
  puts "NUNCAL held_registers [llength $held]"

  # The timer must see the gate closed: no clock edges behind it
  set gclk [nuncal_activity_of [get_pins "$gate_name/GCLK"]]
  set sink [nuncal_activity_of [get_pins "[[lindex $held 0] getName]/CLK"]]
  puts "NUNCAL gated_clock_density $gclk"
  if {$gclk != 0 || $sink != 0} { nuncal_fail "the gated clock still toggles ($gclk at the gate, $sink at a register)" }

  report_power -digits 6
  report_power -format json -digits 9 > [nuncal_env NUNCAL_POWER_JSON]
  puts "NUNCAL power_json [nuncal_env NUNCAL_POWER_JSON]"
}

switch -- [nuncal_env NUNCAL_TASK] {
  extract { nuncal_extract }
  timing { nuncal_timing }
  power { nuncal_power }
  default { nuncal_fail "unknown task $::env(NUNCAL_TASK)" }
}
