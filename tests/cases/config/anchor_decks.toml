# Four anchors of inv_1 at two supplies; the test adds held-out corners between them.
kit       = "sky130A"
library   = "sky130_fd_sc_hd"
reference = "tt_025C_1v80"
output    = "out"
cells     = ["inv_1"]
extracted = "EXTRACTED"

[anchors]
cells   = ["inv_1"]
process = "tt"
vdd     = [1.60, 1.80]
temp    = [-40, 125]

[[corner]]
name    = "tt_125C_1v80"
process = "tt"
vdd     = 1.80
temp    = 125
