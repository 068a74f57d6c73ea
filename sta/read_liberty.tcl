# ---------------------------------------------------------------------------
# read_liberty.tcl  List the cells OpenSTA reads from one library
# ---------------------------------------------------------------------------
# sta -no_init -no_splash -exit sta/read_liberty.tcl, with LIBERTY in the environment
if {![info exists ::env(LIBERTY)]} {
    puts "Error: read_liberty.tcl: LIBERTY is not set"
    exit 1
}

# Read errors
# A failed read is caught and ends with status 1 here, rather than relying
# on how sta -exit treats an uncaught Tcl error.
if {[catch {read_liberty $::env(LIBERTY)} message]} {
    regsub {^Error:\s*} $message {} message
    puts "Error: $message"
    exit 1
}

set libraries [get_libs -quiet *]
if {[llength $libraries] != 1} {
    puts "Error: read_liberty.tcl: [llength $libraries] libraries read from $::env(LIBERTY)"
    exit 1
}

# Cell list
puts "library [get_name $libraries]"
set count 0
foreach cell [get_lib_cells -quiet */*] {
    puts "cell [get_name $cell]"
    incr count
}
puts "cells $count"
exit 0
