bosun-notch power bench: active power of both supplies at 1 GHz LO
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
vsupply_a vdda 0 {vdd}
vsupply_d vddd 0 {vddd}

* element ports terminated: 50 ohm behind 1 nF
rrf1 0 cpl1 50
crf1 cpl1 rf1 1n
rrf2 0 cpl2 50
crf2 cpl2 rf2 1n

* coupling capacitors start charged to the baseband level, as after a long LO run
.ic v(rf1)={vdd/4} v(rf2)={vdd/4}

* KLU: the same waveforms as the default sparse solver, in less CPU time on the extracted core
* trtol 7 with chgtol at its default, from the power convergence run at typical (design notes):
* ngspice's own tolerances moved the figure by 0.013 mW
.option klu method=trap reltol=1e-3 trtol=7 xtrtol=7
.tran 1n 2.1u 2.04u 1n

.control
set wr_singlescale
set wr_vecnames
save i(vsupply_a) i(vsupply_d) v(vdda) v(vddd)
run
wrdata power.txt i(vsupply_a) i(vsupply_d) v(vdda) v(vddd)
* run time for the CPU table
rusage all
shell sh ../../../../../../tools/cpu_seconds.sh
.endc
.end
