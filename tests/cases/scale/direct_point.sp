* TAVIS test: <<cell>> at one table point, input <<edge>> by the driver waveform, apart from the deck generator
.lib "<<models>>" tt
.include "<<netlist>>"
.temp <<temp>>
.option reltol=1e-4

vvpwr vpwr 0 <<vdd>>
vvpb  vpb  0 <<vdd>>
vvgnd vgnd 0 0
vvnb  vnb  0 0
<<sides>>
vin <<node>> 0 pwl(<<pwl>>)
xdut <<ports>> <<cell>>
cload <<output>> 0 <<load>>

.control
set num_threads=1
tran 0.1p <<stop>>
meas tran input when v(<<node>>)=<<input_level>> cross=1
meas tran middle when v(<<output>>)=<<output_level>> cross=1
meas tran lower when v(<<output>>)=<<lower_level>> cross=1
meas tran upper when v(<<output>>)=<<upper_level>> cross=1
echo "tavis point done input=$&input middle=$&middle lower=$&lower upper=$&upper"
.endc
.end
