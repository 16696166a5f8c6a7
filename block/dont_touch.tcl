# Keep bitrue instances and their nets

# connect the supplies first, because global_connect skips dont_touch instances
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set bitrue_instances {}
foreach inst [get_cells *] {
  if { [string match bt_* [get_property $inst ref_name]] } {
    lappend bitrue_instances $inst
  }
}
set compare_nets {}
foreach inst $bitrue_instances {
  foreach pin [get_pins -of_objects $inst] {
    set net [get_nets -quiet -of_objects $pin]
    if { $net != "" } {
      lappend compare_nets [get_full_name $net]
    }
  }
}
set compare_nets [lsort -unique $compare_nets]
set_dont_touch $bitrue_instances
set_dont_touch [get_nets $compare_nets]
puts "bitrue: dont_touch on [llength $bitrue_instances] instances and [llength $compare_nets] nets"
