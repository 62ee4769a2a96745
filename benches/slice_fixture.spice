* bench fixture around one slice: control and LO sources with 50 ohm and
* 50 ps edges, output loads and BF routing

.subckt slice_fixture rf1 rf2 lo1_0 lo1_90 lo1_180 lo1_270 lo2_0 lo2_90 lo2_180 lo2_270
+ out_ip out_in out_qp out_qn bf_ip bf_in bf_qp bf_qn pd ota_en clk ready vdda vddd vss
+ lo_freq=500e6 lo_start=2u lo2_lag=0 pd_release=50n ota_en_high=1 ota_en_switch=1

* power-down release, sequencer clock 20 MHz
vpd pd_src vss pwl(0 {vddd} {pd_release} {vddd} {pd_release+50p} 0)
rpd pd_src pd 50
vclk clk_src vss pulse(0 {vddd} 10n 50p 50p 24.95n 50n)
rclk clk_src clk 50
* OTA_EN starts at ota_en_high and changes once at ota_en_switch
vota_en ota_en_src vss pwl(0 {ota_en_high*vddd} {ota_en_switch} {ota_en_high*vddd} {ota_en_switch+50p} {(1-ota_en_high)*vddd})
rota_en ota_en_src ota_en 50

xlo lo1_0 lo1_90 lo1_180 lo1_270 lo2_0 lo2_90 lo2_180 lo2_270 vss lo_fixture
+ lo_freq={lo_freq} lo_start={lo_start} lo2_lag={lo2_lag}

* routing at the control pins; without it the 50 ohm sources and the gate capacitance alone
* leave a time constant under a picosecond, on which ngspice stops with too small a time step
cpd pd vss 50f
cclk clk vss 50f
cota_en ota_en vss 50f

xloads out_ip out_in out_qp out_qn bf_ip bf_in bf_qp bf_qn vss slice_loads
cready ready vss 10f
.ends slice_fixture

* ADC inputs and BF routing of a tiled array
.subckt slice_loads out_ip out_in out_qp out_qn bf_ip bf_in bf_qp bf_qn vss
cout_ip out_ip vss 0.5p
cout_in out_in vss 0.5p
cout_qp out_qp vss 0.5p
cout_qn out_qn vss 0.5p
cbf_ip bf_ip vss 1p
cbf_in bf_in vss 1p
cbf_qp bf_qp vss 1p
cbf_qn bf_qn vss 1p
.ends slice_loads

* four 25% LO phases per element through 50 ohm with 50 ps edges; element 2's LO is
* late by lo2_lag degrees of the LO, which steers the notch
.subckt lo_fixture lo1_0 lo1_90 lo1_180 lo1_270 lo2_0 lo2_90 lo2_180 lo2_270 vss
+ lo_freq=500e6 lo_start=2u lo2_lag=0
.param lo_period={1/lo_freq} lo_width={lo_period/4-50p} lo2_start={lo_start+lo2_lag/360/lo_freq}
vlo1_0 l1_0 vss pulse(0 {vddd} {lo_start} 50p 50p {lo_width} {lo_period})
vlo1_90 l1_90 vss pulse(0 {vddd} {lo_start+lo_period/4} 50p 50p {lo_width} {lo_period})
vlo1_180 l1_180 vss pulse(0 {vddd} {lo_start+lo_period/2} 50p 50p {lo_width} {lo_period})
vlo1_270 l1_270 vss pulse(0 {vddd} {lo_start+3*lo_period/4} 50p 50p {lo_width} {lo_period})
rlo1_0 l1_0 lo1_0 50
rlo1_90 l1_90 lo1_90 50
rlo1_180 l1_180 lo1_180 50
rlo1_270 l1_270 lo1_270 50
vlo2_0 l2_0 vss pulse(0 {vddd} {lo2_start} 50p 50p {lo_width} {lo_period})
vlo2_90 l2_90 vss pulse(0 {vddd} {lo2_start+lo_period/4} 50p 50p {lo_width} {lo_period})
vlo2_180 l2_180 vss pulse(0 {vddd} {lo2_start+lo_period/2} 50p 50p {lo_width} {lo_period})
vlo2_270 l2_270 vss pulse(0 {vddd} {lo2_start+3*lo_period/4} 50p 50p {lo_width} {lo_period})
rlo2_0 l2_0 lo2_0 50
rlo2_90 l2_90 lo2_90 50
rlo2_180 l2_180 lo2_180 50
rlo2_270 l2_270 lo2_270 50
.ends lo_fixture
