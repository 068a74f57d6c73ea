* TAVIS model test library: two sections over a small include tree

* --- typical ---------------------------------------------------------------
.lib tt
.param MC_MM_SWITCH=0
.param corner_factor =  1

.include params_tt.spice
.include shared.spice
.include "nfet.spice"
.include unused.spice
.include rf_params.spice
.include models.spice
.endl tt

* --- slow --------------------------------------------------------------------
.lib ss
.param MC_MM_SWITCH=0
.param corner_factor =  0.9

.include params_ss.spice
.include shared.spice
.include "nfet.spice"
.include unused.spice
.include rf_params.spice
.include models.spice
.endl ss
