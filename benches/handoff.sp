bosun-notch handoff bench: two joined slices, the idle one waking, then a hand-off, LO static
.include build/xschem/mixer.spice
.include build/xschem/lo_buffer.spice
.include build/xschem/ota.spice
.include build/xschem/tia_network.spice
.include build/xschem/bias.spice
.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/slice.spice
.include $ROOT/spice/sequencer_cosim.spice
.include $ROOT/build/sequencer/sequencer_gates.spice
.include $ROOT/benches/slice_fixture.spice

* slice a serves the joined BF nodes from the start; slice b is released from power-down at
* 2.5 us with OTA_EN low. At 4.5 us a drops OTA_EN and b raises it four clocks later.
* ngspice holds one Icarus co-simulation at a time, so b's sequencer is its gate netlist.
xfixture_a a_rf1 a_rf2 a_lo1_0 a_lo1_90 a_lo1_180 a_lo1_270 a_lo2_0 a_lo2_90 a_lo2_180 a_lo2_270
+ a_out_ip a_out_in a_out_qp a_out_qn bf_ip bf_in bf_qp bf_qn a_pd a_ota_en a_clk a_ready vdda vddd 0
+ slice_fixture lo_start=1 ota_en_switch=4.5u
xfixture_b b_rf1 b_rf2 b_lo1_0 b_lo1_90 b_lo1_180 b_lo1_270 b_lo2_0 b_lo2_90 b_lo2_180 b_lo2_270
+ b_out_ip b_out_in b_out_qp b_out_qn bf_ip bf_in bf_qp bf_qn b_pd b_ota_en b_clk b_ready vdda vddd 0
+ slice_fixture lo_start=1 pd_release=2.5u ota_en_high=0 ota_en_switch=4.7u
xa a_rf1 a_rf2 a_lo1_0 a_lo1_90 a_lo1_180 a_lo1_270 a_lo2_0 a_lo2_90 a_lo2_180 a_lo2_270
+ a_out_ip a_out_in a_out_qp a_out_qn bf_ip bf_in bf_qp bf_qn a_pd a_ota_en a_clk a_ready vdda vddd 0 slice
xb b_rf1 b_rf2 b_lo1_0 b_lo1_90 b_lo1_180 b_lo1_270 b_lo2_0 b_lo2_90 b_lo2_180 b_lo2_270
+ b_out_ip b_out_in b_out_qp b_out_qn bf_ip bf_in bf_qp bf_qn b_bias_en b_ota_on b_hold vdda vddd 0 slice_analog
xb_sequencer b_pd b_clk b_ota_en b_bias_en b_ota_on b_hold b_ready vddd 0 sequencer_gates
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* element ports terminated: 50 ohm behind 1 nF
ra_rf1 a_rf1 a_c1 50
ca_rf1 a_c1 0 1n
ra_rf2 a_rf2 a_c2 50
ca_rf2 a_c2 0 1n
rb_rf1 b_rf1 b_c1 50
cb_rf1 b_c1 0 1n
rb_rf2 b_rf2 b_c2 50
cb_rf2 b_c2 0 1n

* a 10 MHz test current into the I pair of the joined BF nodes, 10 uA peak each side, from 1.9 us
itest_p 0 bf_ip dc 0 sin(0 10u 10e6 1.9u 0 0)
itest_n 0 bf_in dc 0 sin(0 10u 10e6 1.9u 0 180)

* KLU: the same waveforms as the default sparse solver, in less CPU time on the extracted core
.option klu method=gear reltol=1e-4 xtrtol=7
.tran 1n 6.9u 1.85u 2n

.control
set wr_singlescale
set wr_vecnames
save v(a_out_ip) v(a_out_in) v(b_out_ip) v(b_out_in) v(a_ready) v(b_ready)
run
wrdata handoff.txt v(a_out_ip) v(a_out_in) v(b_out_ip) v(b_out_in) v(a_ready) v(b_ready)
* run time for the CPU table
rusage all
shell sh ../../../../../../tools/cpu_seconds.sh
.endc
.end
