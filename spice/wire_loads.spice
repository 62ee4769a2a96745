* estimated wire loads, to ground, of the wiring outside the drawn core


.subckt slice_wires g1_0 g1_90 g1_180 g1_270 g2_0 g2_90 g2_180 g2_270
+ ibias_i ibias_q vcm vss
* LO buffer to switch gate, about 100 um each
cg1_0 g1_0 vss 20f
cg1_90 g1_90 vss 20f
cg1_180 g1_180 vss 20f
cg1_270 g1_270 vss 20f
cg2_0 g2_0 vss 20f
cg2_90 g2_90 vss 20f
cg2_180 g2_180 vss 20f
cg2_270 g2_270 vss 20f
* bias lines from the bias block to the core
cibias_i ibias_i vss 30f
cibias_q ibias_q vss 30f
cvcm vcm vss 50f
.ends slice_wires
