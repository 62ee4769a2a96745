bosun-notch ripple bench: differential output for 20 mV of 1 MHz ripple on both supplies, 1 GHz LO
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

xfixture rf1 rf2 lo1_0 lo1_90 lo1_180 lo1_270 lo2_0 lo2_90 lo2_180 lo2_270
+ out_ip out_in out_qp out_qn bf_ip bf_in bf_qp bf_qn pd ota_en clk ready vdda vddd 0 slice_fixture
+ lo_freq=1e9
xdut rf1 rf2 lo1_0 lo1_90 lo1_180 lo1_270 lo2_0 lo2_90 lo2_180 lo2_270
+ out_ip out_in out_qp out_qn bf_ip bf_in bf_qp bf_qn pd ota_en clk ready vdda vddd 0 slice

* supplies with 20 mV peak at 1 MHz, in phase; the LO at the top of its range, where ripple
* over mismatch is largest
vdda vdda 0 dc {vdd} sin({vdd} 20m 1e6 0 0 0)
vddd vddd 0 dc {vddd} sin({vddd} 20m 1e6 0 0 0)

* element ports terminated: 50 ohm behind 1 nF
rrf1 0 cpl1 50
crf1 cpl1 rf1 1n
rrf2 0 cpl2 50
crf2 cpl2 rf2 1n

* coupling capacitors start charged to the baseband level, as after a long LO run
.ic v(rf1)={vdd/4} v(rf2)={vdd/4}

* KLU: the same waveforms as the default sparse solver, in less CPU time on the extracted core
* these options are not converged: chgtol 1e-12 leaves the LO buffers' small nodes without step
* control, and the figure reads up to ten times high. The converged runs (ngspice's own tolerances)
* are in the design notes; eighteen of them do not fit CI's time, so both ripple rows stay open.
.option klu method=trap reltol=1e-3 trtol=30 xtrtol=30 chgtol=1e-12
.tran 1n 3.05u 2.04u 1n

.control
set wr_singlescale
set wr_vecnames
save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(ready)
run
wrdata ripple.txt v(out_ip) v(out_in) v(out_qp) v(out_qn) v(ready)
* run time for the CPU table
rusage all
shell sh ../../../../../../tools/cpu_seconds.sh
.endc
.end
