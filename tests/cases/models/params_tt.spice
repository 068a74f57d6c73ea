* parameters only
.param case_vth_shift=0
