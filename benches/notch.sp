bosun-notch notch bench: end-fire gain, end-fire s11 and notch depth at 500 MHz LO
.include build/xschem/mixer.spice
.include build/xschem/lo_buffer.spice
.include build/xschem/ota.spice
.include build/xschem/tia_network.spice
.include build/xschem/bias.spice
.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/slice.spice
.include $ROOT/spice/sequencer_cosim.spice
.include $ROOT/benches/slice_fixture.spice

* tones at LO + 10 MHz, -40 dBm available at each port; element 2 in antiphase
* (end-fire) until flip_time, then in phase (broadside). The flip falls on a zero
* crossing, and one run serves both so that the sequencer's co-simulation is never reset.
* The tones start on a zero crossing shortly before the LO; earlier they would only cost time.
.param rf_freq=510e6 rf_dbm=-40 rf_start=1.9u flip_time=2.15u
.param rf_open={2*sqrt(2*50*1e-3*pwr(10, rf_dbm/10))}

xfixture rf1 rf2 lo1_0 lo1_90 lo1_180 lo1_270 lo2_0 lo2_90 lo2_180 lo2_270
+ out_ip out_in out_qp out_qn bf_ip bf_in bf_qp bf_qn pd ota_en clk ready vdda vddd 0 slice_fixture
xdut rf1 rf2 lo1_0 lo1_90 lo1_180 lo1_270 lo2_0 lo2_90 lo2_180 lo2_270
+ out_ip out_in out_qp out_qn bf_ip bf_in bf_qp bf_qn pd ota_en clk ready vdda vddd 0 slice
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* element ports: 50 ohm sources behind 1 nF, current sensed at the pin
vrf1 src1 0 dc 0 sin(0 {rf_open} {rf_freq} {rf_start} 0 0)
rrf1 src1 cpl1 50
crf1 cpl1 sense1 1n
visense1 sense1 rf1 0
brf2 src2 0 v={rf_open}*sin(2*pi*{rf_freq}*time)*u(time-{rf_start})*(2*u(time-{flip_time})-1)
rrf2 src2 cpl2 50
crf2 cpl2 rf2 1n

* coupling capacitors start charged to the baseband level, as after a long LO run
.ic v(rf1)={vdd/4} v(rf2)={vdd/4}

* KLU: the same waveforms as the default sparse solver, in less CPU time on the extracted core
* trtol 7 with chgtol at its default, from the notch convergence runs at fast_hot and on typical
* sample 1 (design notes): ngspice's own tolerances, trtol 1 with the co-simulation, moved gain and
* S11 by under 0.03 dB and the sample's depth by 0.95 dB
.option klu method=trap reltol=1e-3 trtol=7 xtrtol=7
.tran 1n 2.3u 2.04u 1n

.control
set wr_singlescale
set wr_vecnames
save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(rf1) i(visense1) v(ready)
run
wrdata notch.txt v(out_ip) v(out_in) v(out_qp) v(out_qn) v(rf1) i(visense1) v(ready)
* run time for the CPU table
rusage all
shell sh ../../../../../../tools/cpu_seconds.sh
.endc
.end
