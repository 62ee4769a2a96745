* slice: core, bias and sequencer
* the sequencer view (RTL through d_cosim, or its gate netlist) is included by the bench

.subckt slice rf1 rf2 lo1_0 lo1_90 lo1_180 lo1_270 lo2_0 lo2_90 lo2_180 lo2_270
+ out_ip out_in out_qp out_qn bf_ip bf_in bf_qp bf_qn pd ota_en clk ready vdda vddd vss
xanalog rf1 rf2 lo1_0 lo1_90 lo1_180 lo1_270 lo2_0 lo2_90 lo2_180 lo2_270
+ out_ip out_in out_qp out_qn bf_ip bf_in bf_qp bf_qn bias_en ota_on hold vdda vddd vss slice_analog
xseq pd clk ota_en bias_en ota_on hold ready vddd vss sequencer
.ends slice

* everything but the sequencer, controlled by bias_en, ota_on and hold
.subckt slice_analog rf1 rf2 lo1_0 lo1_90 lo1_180 lo1_270 lo2_0 lo2_90 lo2_180 lo2_270
+ out_ip out_in out_qp out_qn bf_ip bf_in bf_qp bf_qn bias_en ota_on hold vdda vddd vss

xbias bias_en ibias_i ibias_q vcm vdda vss bias

xcore rf1 rf2 lo1_0 lo1_90 lo1_180 lo1_270 lo2_0 lo2_90 lo2_180 lo2_270
+ bf_ip bf_in bf_qp bf_qn out_ip out_in out_qp out_qn
+ vcm ibias_i ibias_q ota_on hold vdda vddd vss core

xwires ibias_i ibias_q vcm vss slice_wires
.ends slice_analog
