kit       = "sky130A"
library   = "sky130_fd_sc_hd"
reference = "tt_025C_1v80"
output    = "out"
cells     = ["inv_1"]

[anchors]
cells   = ["inv_1"]
process = "tt"
vdd     = [1.60, 1.80]
temp    = [25, 125]

[[corner]]
name    = "tt_025C_1v80"
process = "tt"
vdd     = 1.80
temp    = 25

[[corner]]
name     = "tt_075C_1v70"
process  = "tt"
vdd      = 1.70
temp     = 75
held_out = true
