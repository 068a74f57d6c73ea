* device groups, no settings of its own
.include inner/diode.spice
.include inner/pfet.spice
