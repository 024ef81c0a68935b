# arbiter_pipeline timing with its loops opened
# The inputs come from the environment, as block/timing.py sets them.
set corners {typ slow}
set out $::env(TIMING_OUT)

# Read the design at both corners
define_corners {*}$corners
foreach corner $corners {
  foreach lib $::env(TIMING_LIBS_[string toupper $corner]) {
    read_liberty -corner $corner $lib
  }
}
read_verilog $::env(TIMING_NETLIST)
link_design arbiter_pipeline
read_spef $::env(TIMING_SPEF)

# Drive and load the ports as the flow did, the cut ones too
read_sdc $::env(TIMING_SDC)

# Read the opened loops
set loops {}
set file [open $::env(TIMING_LOOPS)]
foreach {from to} [read $file] {
  lappend loops [list $from $to]
}
close $file

# Segments: each opened loop, then each client's request to its acknowledge and to the sink
set segments $loops
foreach client {1 2} {
  lappend segments [list req$client ack$client] [list req$client sink_req]
}

# Report every segment at every corner
foreach corner $corners {
  foreach segment $segments {
    lassign $segment from to
    puts "segment $corner $from $to"
    report_checks -unconstrained -from [get_ports $from] -to [get_ports $to] \
      -corner $corner -format json > $out/segment_${corner}_${from}_${to}.json
  }
}

# The forward arc of one pipeline stage, request in to request out, rising and falling
foreach corner $corners {
  foreach edge {rise fall} {
    puts "stage $corner $edge"
    report_checks -unconstrained -${edge}_through [get_pins u_stage2/A] -through [get_pins u_stage2/Y] \
      -corner $corner -format json > $out/stage_${corner}_${edge}.json
  }
}

# Every arc of every kocgen cell
foreach instance [get_cells *] {
  set cell [get_property $instance ref_name]
  if {[lsearch -exact $::env(TIMING_CELLS) $cell] < 0} {
    continue
  }
  foreach input [get_pins -of_objects $instance -filter "direction == input"] {
    foreach output [get_pins -of_objects $instance -filter "direction == output"] {
      puts "arcs [get_full_name $input] [get_full_name $output]"
      report_edges -from $input -to $output
    }
  }
}

# Loops that OpenSTA still found and cut
puts "disabled"
report_disabled_edges
puts "timing: done"
