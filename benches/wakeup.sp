bosun-notch wakeup bench: PD release to READY with bias current and output common mode settled, LO static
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
+ lo_start=1
xdut rf1 rf2 lo1_0 lo1_90 lo1_180 lo1_270 lo2_0 lo2_90 lo2_180 lo2_270
+ out_ip out_in out_qp out_qn bf_ip bf_in bf_qp bf_qn pd ota_en clk ready vdda vddd 0 slice
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* element ports terminated: 50 ohm behind 1 nF
rrf1 0 cpl1 50
crf1 cpl1 rf1 1n
rrf2 0 cpl2 50
crf2 cpl2 rf2 1n

* KLU: the same waveforms as the default sparse solver, in less CPU time on the extracted core
.option klu method=gear reltol=1e-4
.tran 1n 5.8u 0 5n

.control
set wr_singlescale
set wr_vecnames
save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(ready) @n.xdut.xanalog.xbias.xmout_i.nsg13_lv_nmos[ids]
run
let bias_i = @n.xdut.xanalog.xbias.xmout_i.nsg13_lv_nmos[ids]
wrdata wakeup.txt v(out_ip) v(out_in) v(out_qp) v(out_qn) v(ready) bias_i
* run time for the CPU table
rusage all
shell sh ../../../../../../tools/cpu_seconds.sh
.endc
.end
