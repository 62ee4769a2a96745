* estimated wire loads, to ground, for schematic runs
* core_wires goes once the core is drawn and extracted; slice_wires stays

.subckt core_wires bf_ip bf_in bf_qp bf_qn out_ip out_in out_qp out_qn rf1 rf2 vss
* baseband nodes from two mixers to the TIA inputs
cbf_ip bf_ip vss 60f
cbf_in bf_in vss 60f
cbf_qp bf_qp vss 60f
cbf_qn bf_qn vss 60f
* TIA outputs to the pins and the feedback networks
cout_ip out_ip vss 40f
cout_in out_in vss 40f
cout_qp out_qp vss 40f
cout_qn out_qn vss 40f
* RF pads to the mixer sources
crf1 rf1 vss 30f
crf2 rf2 vss 30f
.ends core_wires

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
