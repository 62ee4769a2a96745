bosun-notch powerdown bench: supply current with PD high, LO inputs low and CLK running
.include build/xschem/mixer.spice
.include build/xschem/lo_buffer.spice
.include build/xschem/ota.spice
.include build/xschem/tia_network.spice
.include build/xschem/bias.spice
.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/slice.spice
.include $ROOT/spice/sequencer_gates.spice
.include $ROOT/benches/slice_fixture.spice

xfixture rf1 rf2 lo1_0 lo1_90 lo1_180 lo1_270 lo2_0 lo2_90 lo2_180 lo2_270
+ out_ip out_in out_qp out_qn bf_ip bf_in bf_qp bf_qn pd ota_en clk ready vdda vddd 0 slice_fixture
+ pd_release=1 lo_start=1
xdut rf1 rf2 lo1_0 lo1_90 lo1_180 lo1_270 lo2_0 lo2_90 lo2_180 lo2_270
+ out_ip out_in out_qp out_qn bf_ip bf_in bf_qp bf_qn pd ota_en clk ready vdda vddd 0 slice
vsupply_a vdda 0 {vdd}
vsupply_d vddd 0 {vddd}

* element ports terminated: 50 ohm behind 1 nF
rrf1 0 cpl1 50
crf1 cpl1 rf1 1n
rrf2 0 cpl2 50
crf2 cpl2 rf2 1n

* KLU: the same waveforms as the default sparse solver, in less CPU time on the extracted core
.option klu method=gear reltol=1e-4
.tran 50p 1.01u 0 1n

.control
save i(vsupply_a) i(vsupply_d)
run
* ten whole clock periods, after the clock has run for half a microsecond
meas tran current_a avg i(vsupply_a) from=0.51u to=1.01u
meas tran current_d avg i(vsupply_d) from=0.51u to=1.01u
let total_ua = -1e6*(current_a + current_d)
echo "current_ua = $&total_ua"
* run time for the CPU table
rusage all
shell sh ../../../../../../tools/cpu_seconds.sh
.endc
.end
