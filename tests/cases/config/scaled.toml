# Scaler case: inv_1 anchors at two supplies and three temperatures, one held-out corner.
kit       = "sky130A"
library   = "sky130_fd_sc_hd"
reference = "tt_025C_1v80"
output    = "out"
cells     = ["inv_1"]
netlist   = "extracted"
extracted = "EXTRACTED"

[anchors]
cells   = ["inv_1"]
process = "tt"
vdd     = [1.00, 1.80]
temp    = [-40, 25, 125]

[[corner]]
name    = "tt_025C_1v80"
process = "tt"
vdd     = 1.80
temp    = 25

[[corner]]
name     = "tt_000C_1v65"
process  = "tt"
vdd      = 1.65
temp     = 0
held_out = true
