* diode subcircuit, whose parameter stays inside it
.subckt case_diode a c
.param case_area=1
d0 a c case_diode_core area={case_area}
.model case_diode_core d is=1e-15
.ends case_diode
