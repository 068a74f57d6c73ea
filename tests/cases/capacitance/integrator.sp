* TAVIS test: input charge of <<cell>> pin <<pin>>, <<edge>>, by an integrating capacitor
.lib "<<models>>" tt
.include "<<netlist>>"
.temp 25
.option reltol=1e-4

vvpwr vpwr 0 <<vdd>>
vvpb  vpb  0 <<vdd>>
vvgnd vgnd 0 0
vvnb  vnb  0 0
<<sides>>
vin <<node>> 0 pwl(0 <<start>> 0.2n <<start>> 2.2n <<end>>)
xdut <<ports>> <<cell>>
cload <<output>> 0 10f

* The source current is copied into 1 fF, so v(q) is the charge in fC.
fq 0 q vin 1
cq q 0 1f
rq q 0 1e15

.control
set num_threads=1
save v(q) v(<<output>>)
tran 2p 8n
let charge = v(q)[length(v(q)) - 1]
let settled = v(<<output>>)[length(v(<<output>>)) - 1]
echo "tavis q done charge=$&charge settled=$&settled"
.endc
.end
