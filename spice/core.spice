* core: both LO buffers, both mixers and both TIAs, the block that is drawn
* element 2 enters with its baseband polarity swapped, so that a broadside
* signal cancels at the virtual grounds and an end-fire signal adds

.subckt core rf1 rf2 lo1_0 lo1_90 lo1_180 lo1_270 lo2_0 lo2_90 lo2_180 lo2_270
+ bf_ip bf_in bf_qp bf_qn out_ip out_in out_qp out_qn
+ vcm ibias_i ibias_q ota_on hold vdda vddd vss

* LO buffers, each beside its mixer
xlo1 lo1_0 lo1_90 lo1_180 lo1_270 g1_0 g1_90 g1_180 g1_270 vddd vss lo_buffer
xlo2 lo2_0 lo2_90 lo2_180 lo2_270 g2_0 g2_90 g2_180 g2_270 vddd vss lo_buffer

* mixers
xmix1 rf1 g1_0 g1_90 g1_180 g1_270 bf_ip bf_qp bf_in bf_qn vss mixer
xmix2 rf2 g2_0 g2_90 g2_180 g2_270 bf_in bf_qn bf_ip bf_qp vss mixer

* transimpedance amplifiers
xota_i bf_ip bf_in out_ip out_in out_ip out_in vcm ibias_i ota_on hold vdda vss ota
xnet_i bf_ip bf_in out_ip out_in vss tia_network
xota_q bf_qp bf_qn out_qp out_qn out_qp out_qn vcm ibias_q ota_on hold vdda vss ota
xnet_q bf_qp bf_qn out_qp out_qn vss tia_network
.ends core
