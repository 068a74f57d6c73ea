kit       = "sky130A"
library   = "sky130_fd_sc_hd"
reference = "tt_025C_1v80"
output    = "out"
cells     = ["inv_1"]

[[corner]]
name    = "tt_025C_1v80"
process = "tt"
vdd     = 1.80
temp    = 25

[[corner]]
name    = "tt_025C_1v00"
process = "tt"
vdd     = 1.00
