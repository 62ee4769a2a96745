yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/sequencer

read_liberty -lib $liberty
read_slang --top sequencer rtl/sequencer.sv
synth -top sequencer -flatten
# the kit has no flop without reset, so the ota_en synchroniser takes one
# with its reset tied off
dfflegalize -cell {$_DFF_PN0_} 01
dfflibmap -liberty $liberty
opt
abc -liberty $liberty
opt_clean -purge
stat -liberty $liberty

# buffers and supply pins around the logic
read_verilog -sv synth/sequencer_gates.sv
hierarchy -top sequencer_gates
flatten -separator _
splitnets -format _
opt_clean -purge
setattr -mod -unset top sequencer_gates
check -assert

# write_spice orders an instance's nodes as its module's ports. The modules
# read from Liberty have another order than the kit's subcircuits, so they are
# replaced by stubs in the subcircuits' own order.
read_verilog -lib -overwrite $out/kit_cells.v
write_verilog -noattr $out/sequencer_gates.v
write_spice -pos vddd -neg vss $out/sequencer_gates.raw.spice
