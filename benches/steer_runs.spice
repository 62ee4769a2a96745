* steering runs shared by the steer decks and the model bench, which set lo_freq and the lags
* element 2's LO is late by lag degrees; element 2's tone is first at the peak phase
* (180 - lag ahead of element 1) and then, after a flip on its zero crossing, at the
* null phase (lag behind). The controls stand in for the sequencer: bias and OTAs on
* at 20 ns under the hold, which opens 12 clocks later. The fixture's READY load goes to
* ground, because a node left floating fails the operating point, and the transient
* fallback then drops the initial charge of the coupling capacitors.
.param lag=45 rf_dbm=-40 lo_start=1u rf_start=0.9u
.param rf_freq={lo_freq+10e6} rf_open={2*sqrt(2*50*1e-3*pwr(10, rf_dbm/10))}
* the flip is the first zero crossing of element 2's tone from 1.15 us on; the small offset keeps
* an exact half period from rounding down to the one before
.param flip_time={rf_start+((floor(2*(1.15u-rf_start)*rf_freq-1e-6)+1)/2+lag/360)/rf_freq}

xfixture rf1 rf2 lo1_0 lo1_90 lo1_180 lo1_270 lo2_0 lo2_90 lo2_180 lo2_270
+ out_ip out_in out_qp out_qn bf_ip bf_in bf_qp bf_qn pd ota_en clk 0 vdda vddd 0 slice_fixture
+ lo_freq={lo_freq} lo_start={lo_start} lo2_lag={lag}
xdut rf1 rf2 lo1_0 lo1_90 lo1_180 lo1_270 lo2_0 lo2_90 lo2_180 lo2_270
+ out_ip out_in out_qp out_qn bf_ip bf_in bf_qp bf_qn bias_en ota_on hold vdda vddd 0 slice_analog
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbias_en bias_en 0 pwl(0 0 20n 0 20.05n {vddd})
vota_on ota_on 0 pwl(0 0 20n 0 20.05n {vddd})
vhold hold 0 pwl(0 0 20n 0 20.05n {vddd} 620n {vddd} 620.05n 0)

* element ports: 50 ohm sources behind 1 nF, current sensed at both
vrf1 src1 0 dc 0 sin(0 {rf_open} {rf_freq} {rf_start} 0 0)
rrf1 src1 cpl1 50
crf1 cpl1 sense1 1n
visense1 sense1 rf1 0
brf2 src2 0 v={rf_open}*sin(2*pi*{rf_freq}*(time-{rf_start})-{lag}*pi/180)*u(time-{rf_start})*(2*u(time-{flip_time})-1)
rrf2 src2 cpl2 50
crf2 cpl2 sense2 1n
visense2 sense2 rf2 0

.ic v(rf1)={vdd/4} v(rf2)={vdd/4}

* KLU: the same waveforms as the default sparse solver, in less CPU time on the extracted core
* ngspice's own tolerances, from the convergence runs of steer at fast_hot, steer500 at typical,
* endfire1g at fast_hot and the model bench at typical (design notes): trtol 1 moved no figure
* by more than 0.08 dB
.option klu method=trap reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(rf1) i(visense1) v(rf2) i(visense2)
foreach run_lag $lags
  alterparam lag=$run_lag
  reset
  tran 1n 1.3u 1.04u 1n
  wrdata steer_{$run_lag}.txt v(out_ip) v(out_in) v(out_qp) v(out_qn) v(rf1) i(visense1) v(rf2) i(visense2)
  * run time for the CPU table
  rusage all
end
shell sh ../../../../../../tools/cpu_seconds.sh
.endc
