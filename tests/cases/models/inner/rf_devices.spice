* rf devices
.subckt case_rf_nfet d g s b
m0 d g s b case_rf_core w={case_rf_scale*1e-6} l=0.15e-6
.model case_rf_core nmos level=1 vto=0.5
.ends case_rf_nfet
