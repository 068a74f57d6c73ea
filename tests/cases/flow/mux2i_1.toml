# One cell at the nominal corner, for builds the tests stop and rerun; its table decks run
# for several seconds each on one worker.
# extracted is a link in the build's folder to tests/fixtures/extracted.
kit       = "sky130A"
library   = "sky130_fd_sc_hd"
reference = "tt_025C_1v80"
output    = "out"
cells     = ["mux2i_1"]
extracted = "extracted"

[[corner]]
name    = "tt_025C_1v80"
process = "tt"
vdd     = 1.80
temp    = 25
