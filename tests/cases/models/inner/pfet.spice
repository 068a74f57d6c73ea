* p-channel subcircuit
.subckt case_pfet d g s b w=1 l=0.15
.param mult_width={w*1e-6}
m0 d g s b case_pfet_core w={mult_width} l={l*1e-6}
.model case_pfet_core pmos level=1 vto={-0.45-case_vth_shift}
.ends case_pfet
