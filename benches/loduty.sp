bosun-notch loduty bench: LO duty at the switch gates of the drawn core, 1 GHz LO
.include build/xschem/lo_buffer.spice
.include build/xschem/mixer.spice
.include build/xschem/ota.spice
.include build/xschem/tia_network.spice
.include $ROOT/spice/core.spice
.include $ROOT/benches/slice_fixture.spice

* both elements on one LO, which starts at 1 ns; bias and VCM from sources, since the core
* holds neither
xcore rf1 rf2 lo1_0 lo1_90 lo1_180 lo1_270 lo2_0 lo2_90 lo2_180 lo2_270
+ bf_ip bf_in bf_qp bf_qn out_ip out_in out_qp out_qn
+ vcm ibias ibias on hold vdda vddd 0 core
xlo lo1_0 lo1_90 lo1_180 lo1_270 lo2_0 lo2_90 lo2_180 lo2_270 0 lo_fixture
+ lo_freq=1e9 lo_start=1n lo2_lag=0
xloads out_ip out_in out_qp out_qn bf_ip bf_in bf_qp bf_qn 0 slice_loads
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
von on 0 {vddd}
vhold hold 0 0
vcm vcm 0 {vdd/4}
ibias ibias 0 25u

* element ports: 50 ohm behind 1 nF
rrf1 rf1 cpl1 50
crf1 cpl1 0 1n
rrf2 rf2 cpl2 50
crf2 cpl2 0 1n

* ngspice's own tolerances, as in the model bench's duty deck
.option klu method=trap reltol=1e-3

* four LO periods after three to settle
.control
set wr_singlescale
set wr_vecnames
save v(xcore.g1_0) v(xcore.g1_90) v(xcore.g1_180) v(xcore.g1_270) v(xcore.g2_0) v(xcore.g2_90) v(xcore.g2_180) v(xcore.g2_270) v(vcm) v(vddd)
tran 2p 8n 4n 2p
wrdata loduty.txt v(xcore.g1_0) v(xcore.g1_90) v(xcore.g1_180) v(xcore.g1_270) v(xcore.g2_0) v(xcore.g2_90) v(xcore.g2_180) v(xcore.g2_270) v(vcm) v(vddd)
.endc
.end
