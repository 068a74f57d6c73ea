* parameters only
.param case_temp_shift=0
