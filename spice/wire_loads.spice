* estimated wire loads, to ground, of the wiring outside the drawn core

.subckt slice_wires ibias_i ibias_q vcm vss
* bias lines from the bias block to the core
cibias_i ibias_i vss 30f
cibias_q ibias_q vss 30f
cvcm vcm vss 50f
.ends slice_wires
