* the core with its leaf blocks, the schematic against which the drawn core is compared
.include build/xschem/lo_buffer.spice
.include build/xschem/mixer.spice
.include build/xschem/ota.spice
.include build/xschem/tia_network.spice
.include spice/core.spice
