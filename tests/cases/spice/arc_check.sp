* TAVIS netlist test: <<cell>> <<pin>> to <<output>>, input <<edge>>, own measure
.lib "<<models>>" tt
.include "<<netlist>>"
.temp 25
.option reltol=1e-4

vvpwr vpwr 0 <<vdd>>
vvpb  vpb  0 <<vdd>>
vvgnd vgnd 0 0
vvnb  vnb  0 0
<<sides>>
v<<node>> <<node>> 0 pwl(<<wave>>)
xdut <<ports>> <<cell>>
cload <<output>> 0 <<load>>

.control
set num_threads=1
save v(<<node>>) v(<<output>>)
tran <<step>> <<stop>> 0 <<step>>
meas tran tin when v(<<node>>)=<<half>> <<edge>>=1
meas tran tout when v(<<output>>)=<<half>> <<out_edge>>=1
meas tran tlow when v(<<output>>)=<<low>> <<out_edge>>=1
meas tran thigh when v(<<output>>)=<<high>> <<out_edge>>=1
let delay = tout - tin
let slew = abs(thigh - tlow)
echo "tavis p0 done delay=$&delay slew=$&slew"
.endc
.end
