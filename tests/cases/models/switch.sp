* TAVIS model test: switching point of three inv_1 copies, seed <<seed>>
<<models>>
.include "<<netlist>>"
* The seed goes in as an option, because the mismatch draws are made while
* the netlist is read, before any .control line runs.
.option seed=<<seed>>
.temp 25

* --- supplies and input ------------------------------------------------------
vvpwr vpwr 0 <<vdd>>
vvgnd vgnd 0 0
va    a    0 0

* --- three copies on one input -----------------------------------------------
x1 a vgnd vgnd vpwr vpwr y1 sky130_fd_sc_hd__inv_1
x2 a vgnd vgnd vpwr vpwr y2 sky130_fd_sc_hd__inv_1
x3 a vgnd vgnd vpwr vpwr y3 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
dc va 0 <<vdd>> <<step>>
meas dc m1 find v(a) when v(y1)=v(a)
meas dc m2 find v(a) when v(y2)=v(a)
meas dc m3 find v(a) when v(y3)=v(a)
* echo prints six digits, so the differences are formed here
let d12 = m1 - m2
let d13 = m1 - m3
let d23 = m2 - m3
echo "tavis p0 done m1=$&m1 m2=$&m2 m3=$&m3 d12=$&d12 d13=$&d13 d23=$&d23"
.endc
.end
