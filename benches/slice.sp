bosun-notch slice bench: end-fire tone with a broadside blocker 20 dB stronger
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

* end-fire tone at LO + 10 MHz, -50 dBm; broadside blocker at LO + 5 MHz, -30 dBm;
* both start on a zero crossing shortly before the LO, since earlier they would only cost time
.param tone_open={2*sqrt(2*50*1e-3*pwr(10, -50/10))}
.param blocker_open={2*sqrt(2*50*1e-3*pwr(10, -30/10))}

xfixture rf1 rf2 lo1_0 lo1_90 lo1_180 lo1_270 lo2_0 lo2_90 lo2_180 lo2_270
+ out_ip out_in out_qp out_qn bf_ip bf_in bf_qp bf_qn pd ota_en clk ready vdda vddd 0 slice_fixture
xdut rf1 rf2 lo1_0 lo1_90 lo1_180 lo1_270 lo2_0 lo2_90 lo2_180 lo2_270
+ out_ip out_in out_qp out_qn bf_ip bf_in bf_qp bf_qn pd ota_en clk ready vdda vddd 0 slice
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* element ports: 50 ohm sources behind 1 nF
vtone1 src1 0 dc 0 sin(0 {tone_open} 510e6 1.9u 0 0)
vblocker1 blk1 src1 dc 0 sin(0 {blocker_open} 505e6 1.9u 0 0)
rrf1 blk1 cpl1 50
crf1 cpl1 rf1 1n
vtone2 src2 0 dc 0 sin(0 {tone_open} 510e6 1.9u 0 180)
vblocker2 blk2 src2 dc 0 sin(0 {blocker_open} 505e6 1.9u 0 0)
rrf2 blk2 cpl2 50
crf2 cpl2 rf2 1n

* coupling capacitors start charged to the baseband level, as after a long LO run
.ic v(rf1)={vdd/4} v(rf2)={vdd/4}

* KLU: the same waveforms as the default sparse solver, in less CPU time on the extracted core
* trtol 7 with chgtol at its default, from the slice convergence run at fast_hot (design notes):
* ngspice's own tolerances moved the figure by 0.001 dB
.option klu method=trap reltol=1e-3 trtol=7 xtrtol=7
.tran 1n 2.25u 2.04u 1n

.control
set wr_singlescale
set wr_vecnames
save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(ready)
run
wrdata function.txt v(out_ip) v(out_in) v(out_qp) v(out_qn) v(ready)
* run time for the CPU table
rusage all
shell sh ../../../../../../tools/cpu_seconds.sh
.endc
.end
