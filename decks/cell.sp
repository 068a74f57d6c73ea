* TAVIS <<kind>> deck <<name>>: <<cell>> at <<vdd>> V, <<temp>> C
<<models>>
.include "<<netlist>>"
.temp <<temp>>
.option <<options>>

* --- supplies ---------------------------------------------------------------
vvpwr vpwr 0 <<vdd>>
vvpb  vpb  0 <<vdd>>
vvgnd vgnd 0 0
vvnb  vnb  0 0

* --- inputs, cell and load --------------------------------------------------
<<sources>>
xdut <<ports>> <<cell>>
cload <<output>> 0 1f

.control
set num_threads=1
* model load time, then total time
rusage
<<points>>
rusage
.endc
.end
