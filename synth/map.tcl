# ---------------------------------------------------------------------------
# map.tcl  Map a combinational design onto one written library
# ---------------------------------------------------------------------------
# yosys -c synth/map.tcl, with LIBERTY, DESIGN, TOP and REPORT in the environment
yosys -import

foreach name {LIBERTY DESIGN TOP REPORT} {
    if {![info exists ::env($name)]} {
        error "map.tcl: $name is not set"
    }
}

read_liberty -lib $::env(LIBERTY)
read_verilog $::env(DESIGN)
synth -top $::env(TOP) -flatten
abc -liberty $::env(LIBERTY)
opt_clean

# Drop the $scopeinfo cells that flatten leaves per submodule instance,
# because they carry neither logic nor area.
delete t:\$scopeinfo

# every cell must come from the library
select -assert-none t:\$_*
tee -o $::env(REPORT) stat -liberty $::env(LIBERTY)
