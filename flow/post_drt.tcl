# After the detailed route, which took its pin access from the global route: diodes where an
# antenna rule still breaks, then a detailed route that finds the pin access of the new diodes.
# As in the stock script, check_antennas counts the violations and decides each pass.

set route_args [lsearch -all -inline -not -exact $::all_args -no_pin_access]
for {set pass 0} {$pass < 5 && [check_antennas] > 0} {incr pass} {
    repair_antennas
    detailed_route {*}$route_args
}
