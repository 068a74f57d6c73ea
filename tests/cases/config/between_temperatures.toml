# inv_1 anchors at two supplies and three temperatures; one held-out corner between both, in the
# colder temperature interval.
kit       = "sky130A"
library   = "sky130_fd_sc_hd"
reference = "tt_025C_1v80"
output    = "OUTPUT"
cells     = ["inv_1"]
extracted = "EXTRACTED"

[anchors]
cells   = ["inv_1"]
process = "tt"
vdd     = [1.20, 1.30]
temp    = [-40, 0, 50]

[[corner]]
name     = "tt_n20C_1v25"
process  = "tt"
vdd      = 1.25
temp     = -20
held_out = true
