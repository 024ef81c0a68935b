# Drive bench timing at one corner
# benches/drive.py writes the plan and sets the environment.
set out $::env(DRIVE_OUT)
foreach lib $::env(DRIVE_LIBS) {
  read_liberty $lib
}

# Read one bench netlist, put the opened pin's load back and drive every input port
proc bench_design {netlist top slew loads} {
  read_verilog $netlist
  link_design $top
  set_input_transition $slew [all_inputs]
  foreach {port rise_min rise_max fall_min fall_max} $loads {
    set_load -pin_load -rise -min $rise_min [get_ports $port]
    set_load -pin_load -rise -max $rise_max [get_ports $port]
    set_load -pin_load -fall -min $fall_min [get_ports $port]
    set_load -pin_load -fall -max $fall_max [get_ports $port]
  }
  puts "design $top"

  # An opened netlist has no loop left, so nothing is disabled before the cases
  puts "disabled begin"
  report_disabled_edges
  puts "disabled end"
}

# Hold inputs, take out the arcs from every pin that does not move, move one port and report the
# path to y and every pin's slew. OpenSTA merges the slews of all arcs into a pin, those from held
# pins too, so the arcs must go and not only the pins' constants.
proc bench_case {name constants disabled port edge slew target} {
  foreach {held value} $constants {
    set_case_analysis $value [get_ports $held]
  }
  foreach {instance from to} $disabled {
    set_disable_timing -from $from -to $to [get_cells $instance]
  }
  set_input_transition $slew [get_ports $port]
  puts "case $name"
  if {$target != "none"} {
    report_checks -unconstrained -${edge}_from [get_ports $port] -${target}_to [get_ports y] \
      -format json > $::out/$name.json
  }
  foreach pin [get_pins */*] {
    puts "slew [get_full_name $pin] [get_property $pin slew_max_rise] [get_property $pin slew_max_fall]"
  }
  foreach {held value} $constants {
    unset_case_analysis [get_ports $held]
  }
  foreach {instance from to} $disabled {
    unset_disable_timing -from $from -to $to [get_cells $instance]
  }
}

source $::env(DRIVE_PLAN)
puts "drive: done"
