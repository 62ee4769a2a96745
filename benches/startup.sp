bosun-notch startup bench: bias enable step and slow supply ramp, with both OTAs as its load
.include build/xschem/mixer.spice
.include build/xschem/lo_buffer.spice
.include build/xschem/ota.spice
.include build/xschem/tia_network.spice
.include build/xschem/bias.spice
.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/slice.spice

* ramp = 0: supplies steady, enable steps at 100 ns
* ramp = 1: both supplies rise from 0 over 10 us with the enable held high
.param ramp=0 step_time=100n ramp_time=10u
.param enable_low={step_time*(1-ramp) + 1p*ramp}
.param enable_high={(step_time + 100p)*(1-ramp) + ramp_time*ramp}

vdda vdda 0 pwl(0 {vdd*(1-ramp)} {ramp_time} {vdd})
vddd vddd 0 pwl(0 {vddd*(1-ramp)} {ramp_time} {vddd})
ven enable_source 0 pwl(0 0 {enable_low} 0 {enable_high} {vddd})
ren enable_source enable 50

* LO static, element ports terminated; the OTAs turn on with the bias, as the sequencer turns
* them on with bias_en when OTA_EN is high, and the hold stays open
xs rf1 rf2 0 0 0 0 0 0 0 0 out_ip out_in out_qp out_qn bf_ip bf_in bf_qp bf_qn
+ enable enable 0 vdda vddd 0 slice_analog
rrf1 rf1 0 50
rrf2 rf2 0 50
cout_ip out_ip 0 0.5p
cout_in out_in 0 0.5p
cout_qp out_qp 0 0.5p
cout_qn out_qn 0 0.5p

* KLU: the same waveforms as the default sparse solver, in less CPU time on the extracted core
.option klu method=gear reltol=1e-4

.control
* rusage after each analysis gives its CPU time to the run-time table
save v(enable) v(vddd) @n.xs.xbias.xmout_i.nsg13_lv_nmos[ids]

* enable step
tran 0.5n 5u 0 2n
rusage all
let current = @n.xs.xbias.xmout_i.nsg13_lv_nmos[ids]
let half = v(vddd)[0] / 2
let t_enable = -1
let t_settle = -1
let i_step = -1
meas tran t_enable when v(enable)=half rise=1
meas tran i_step find current at=5u
let error = abs(current / i_step - 1)
meas tran t_settle when error=0.01 cross=last
set step_current = 0
if t_enable > 0 and t_settle > t_enable and i_step > 5e-6
  let time_us = (t_settle - t_enable) * 1e6
  echo "time_us = $&time_us"
else
  * a core that never starts is reported with the run's length, which fails the row
  echo "no start within the run: t_enable $&t_enable t_settle $&t_settle i_step $&i_step"
  echo "time_us = 5"
end
set step_current = $&i_step

* supply ramp with the enable held high
alterparam ramp=1
reset
save @n.xs.xbias.xmout_i.nsg13_lv_nmos[ids]
tran 10n 15u 0 20n
rusage all
let current = @n.xs.xbias.xmout_i.nsg13_lv_nmos[ids]
let i_ramp = -1
let i_reference = $step_current
meas tran i_ramp find current at=15u
if i_ramp > 0 and i_reference > 0
  let ratio = i_ramp / i_reference
  echo "ramp_ratio = $&ratio"
else
  echo "ramp run failed: i_ramp $&i_ramp"
end
shell sh ../../../../../../tools/cpu_seconds.sh
.endc
.end
