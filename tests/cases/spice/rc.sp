* TAVIS runner test: RC step <<name>>
.include "<<include>>"
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 <<capacitance>>
.control
set num_threads=1
tran 10p 10n
meas tran t50 when v(b)=<<level>> rise=1
echo "tavis p0 done t50=$&t50"
.endc
.end
