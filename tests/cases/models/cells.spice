* hierarchical test cell
.subckt case_buffer a y vdd vss
xfirst a mid vdd vss case_inverter
xsecond mid y vdd vss
+ case_inverter
rout y pad case_resistor w=1 l=2
cpad pad vss 2f
.ends case_buffer

.subckt case_inverter a y vdd vss
mp y a vdd vdd case_pfet w=1 l=0.15
mn y a vss vss
+ case_nfet w=0.65 l=0.15
dclamp vss a case_diode area=1
.ends case_inverter

.subckt case_spare a vss
mspare a a vss vss case_unused_fet
.ends case_spare
