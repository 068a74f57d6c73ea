* TAVIS study deck: Idsat of pfet_01v8_hvt and nfet_01v8 against sa and sb, 1.8 V, 25 C
* Run with ngspice -b reports/idsat_sa_sb.sp; the model path is $PDK_ROOT of this machine.
* Gate and drain at the rail opposite the source; sa = sb = 0 leaves the stress effect off.
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
vs s 0 1.8

* --- no distances (as both netlists) ---------------------------------------
xp0 0 0 s s sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=0 sb=0
xn0 s s 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0 sb=0

* --- inv_1 gates in the kit's GDS -------------------------------------------
xp1 0 0 s s sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=0.26 sb=0.26
xn1 s s 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.26 sb=0.26

* --- nand2_1 gates in the kit's GDS -----------------------------------------
xp2 0 0 s s sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=0.26 sb=0.68
xn2 s s 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.26 sb=0.68

.control
set num_threads=1
op
let p0 = @m.xp0.msky130_fd_pr__pfet_01v8_hvt[id]
let n0 = @m.xn0.msky130_fd_pr__nfet_01v8[id]
let p1 = @m.xp1.msky130_fd_pr__pfet_01v8_hvt[id]
let n1 = @m.xn1.msky130_fd_pr__nfet_01v8[id]
let p2 = @m.xp2.msky130_fd_pr__pfet_01v8_hvt[id]
let n2 = @m.xn2.msky130_fd_pr__nfet_01v8[id]
echo "tavis none done pfet=$&p0 nfet=$&n0"
echo "tavis inv_1 done pfet=$&p1 nfet=$&n1"
echo "tavis nand2_1 done pfet=$&p2 nfet=$&n2"
.endc
.end
