kit       = "sky130A"
library   = "sky130_fd_sc_hd"
reference = tt_025C_1v80
output    = "out"
cells     = ["inv_1"]
