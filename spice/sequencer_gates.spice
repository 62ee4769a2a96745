* sequencer as its synthesised netlist on the kit's cells, output buffers included
* the netlist is made by 'make sequencer-gates'; sign-off replaces $ROOT with the project root
.include $ROOT/build/sequencer/sequencer_gates.spice

.subckt sequencer pd clk ota_en bias_en ota_on hold ready vddd vss
xgates pd clk ota_en bias_en ota_on hold ready vddd vss sequencer_gates
.ends sequencer
