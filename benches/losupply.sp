bosun-notch LO supply bench: loop margin, start-up, and vlo at the start and stop of 1 GHz and 0.4 GHz LO bursts
.include build/xschem/bandgap.spice
.include build/xschem/lo_supply.spice
.include build/xschem/lo_buffer.spice
.include build/xschem/mixer.spice
.include build/xschem/bias.spice

* supplies and controls, whose dc values set the operating point for the loop gain
.param t_enable=50n
vdda vdda 0 {vdd}
* supply ramp: flat at {vddd} unless the ramp case sets ramp_time
.param ramp_time=0 lo_on=1
vddd vddd 0 dc {vddd} pwl(0 {ramp_time > 0 ? 0 : vddd} {max(ramp_time, 1p)} {vddd})
ven bias_en 0 dc {vddd} pwl(0 0 {t_enable} 0 {t_enable+100p} {vddd})

* bias block, its Q output as the LO supply's 25 uA sink
xbias bias_en ibias_i ibias vcm vdda 0 bias

xreference bias_en vref vddd 0 bandgap
xsupply bias_en vref ibias vlo vddd 0 lo_supply

* loop probe at the amplifier's sense input. For the loop gain the sense resistor is opened
* and the probe closes the loop. In the transient the probe is left open.
.param inj_v=0 inj_i=0 probe_r=1e12
vprobe xsupply.sense probe dc 0 ac {inj_v}
rprobe probe xsupply.tap {probe_r}
iprobe 0 xsupply.sense dc 0 ac {inj_i}

* LO bursts at 1 GHz, then at 0.4 GHz. Each runs 300 ns, stops for 100 ns and runs again for 100 ns.
.param period1=1n on1=800n off1=1100n back1=1200n end1=1300n
.param period4=2.5n on4=1400n off4=1700n back4=1800n end4=1900n

* one LO phase for both buffers, with a pulse train for each burst
.subckt lo_phase out1 out2 k=0
vburst1 drive burst1 pulse(0 {lo_on*vddd} {on1+k*period1/4} 50p 50p {period1/4-50p} {period1} {(off1-on1)/period1})
vburst2 burst1 burst2 pulse(0 {lo_on*vddd} {back1+k*period1/4} 50p 50p {period1/4-50p} {period1} {(end1-back1)/period1})
vburst3 burst2 burst3 pulse(0 {lo_on*vddd} {on4+k*period4/4} 50p 50p {period4/4-50p} {period4} {(off4-on4)/period4})
vburst4 burst3 0 pulse(0 {lo_on*vddd} {back4+k*period4/4} 50p 50p {period4/4-50p} {period4} {(end4-back4)/period4})
r1 drive out1 50
r2 drive out2 50
.ends
xphase0 lo1_0 lo2_0 lo_phase k=0
xphase90 lo1_90 lo2_90 lo_phase k=1
xphase180 lo1_180 lo2_180 lo_phase k=2
xphase270 lo1_270 lo2_270 lo_phase k=3

* both LO buffers on vlo, each driving one mixer's gates, with the mixers' signal pins at the
* baseband level
vbaseband baseband 0 0.3
xbuffer1 lo1_0 lo1_90 lo1_180 lo1_270 g1_0 g1_90 g1_180 g1_270 vlo 0 lo_buffer
xbuffer2 lo2_0 lo2_90 lo2_180 lo2_270 g2_0 g2_90 g2_180 g2_270 vlo 0 lo_buffer
xmixer1 baseband g1_0 g1_90 g1_180 g1_270 baseband baseband baseband baseband 0 mixer
xmixer2 baseband g2_0 g2_90 g2_180 g2_270 baseband baseband baseband baseband 0 mixer

* gate wiring
cw1_0 g1_0 0 25f
cw1_90 g1_90 0 25f
cw1_180 g1_180 0 25f
cw1_270 g1_270 0 25f
cw2_0 g2_0 0 25f
cw2_90 g2_90 0 25f
cw2_180 g2_180 0 25f
cw2_270 g2_270 0 25f

.option method=gear

.control
* loop gain by Tian's method, LO static
alterparam probe_r=1m
alterparam inj_v=1
reset
alter @n.xsupply.xrsense.nr1[m]=1e-12
ac dec 20 1k 10g
set run_v = $curplot
alterparam inj_v=0
alterparam inj_i=1
reset
alter @n.xsupply.xrsense.nr1[m]=1e-12
ac dec 20 1k 10g
set run_i = $curplot
rusage all
let loop = -1/(1-1/(2*({$run_v}.i(vprobe)*{$run_i}.v(xsupply.sense)-{$run_v}.v(xsupply.sense)*{$run_i}.i(vprobe))+{$run_v}.v(xsupply.sense)+{$run_i}.i(vprobe)))
let mag = db(loop)
let ph = 180/pi*cph(loop)
let n = length(mag)

* worst margin over every unity-gain crossing
let worst = 1000
let count = 0
let k = 1
while k lt n
  if (mag[k-1] ge 0 and mag[k] lt 0) or (mag[k-1] lt 0 and mag[k] ge 0)
    let phx = ph[k-1] + (ph[k]-ph[k-1])*(0-mag[k-1])/(mag[k]-mag[k-1])
    let margin = phx + 180
    let margin = margin - 360*floor((margin+180)/360)
    if margin lt worst
      let worst = margin
    end
    let count = count + 1
  end
  let k = k + 1
end
* a loop that starts with positive feedback or never crosses has no margin
if count gt 0 and mag[0] gt 0 and abs(ph[0]) lt 20
  echo "margin_deg = $&worst"
else
  echo "error: the loop has no valid unity-gain crossing"
  echo "margin_deg = -180"
end

* start-up and LO bursts, with the sense resistor back and the probe open
alterparam inj_i=0
alterparam probe_r=1e12
reset
save v(vlo) v(bias_en)
tran 50p 1.9u 0 100p
rusage all

let t_enable = -1
let half = vecmax(v(bias_en))/2
meas tran t_enable when v(bias_en)=half rise=1
let vlo_settled = -1
meas tran vlo_settled avg v(vlo) from=700n to=800n
let error = abs(v(vlo)/vlo_settled-1)
let t_settle = -1
meas tran t_settle when error=0.01 cross=last from=0 to=800n
let error_max = -1
meas tran error_max max error from=700n to=800n
if t_enable gt 0 and t_settle gt t_enable and vlo_settled gt 0.5 and error_max lt 0.01
  let settle_ns = (t_settle-t_enable)*1e9
  echo "vlo_v = $&vlo_settled"
  echo "settle_ns = $&settle_ns"
else
  * a supply that never settles is reported with the time to the first LO burst
  echo "no settled vlo before the LO starts: t_settle $&t_settle vlo $&vlo_settled"
  echo "settle_ns = 750"
end

let vlo_min = -1
meas tran vlo_min min v(vlo) from=800n to=900n
if vlo_min gt 0 and vlo_settled gt 0.5
  let droop_mv = (vlo_settled-vlo_min)*1e3
  echo "droop_mv = $&droop_mv"
else
  echo "droop_mv = 1000"
end

let t_recover = -1
meas tran t_recover when error=0.01 cross=last from=1100n to=1200n
let error_max = -1
meas tran error_max max error from=1100n to=1200n
let error_end = -1
meas tran error_end max error from=1190n to=1200n
if error_max ge 0 and error_max lt 0.01
  echo "recover_ns = 0"
else
  if t_recover gt 1100e-9 and error_end ge 0 and error_end lt 0.01
    let recover_ns = (t_recover-1100e-9)*1e9
    echo "recover_ns = $&recover_ns"
  else
    echo "vlo is not back within 1% when the LO restarts: error $&error_end"
    echo "recover_ns = 1000"
  end
end

* ringing of vlo averaged over one LO period. For each event the first extremum and the
* overshoot after it are taken against the value the event settles to. linearize makes a new
* plot, so the settled level crosses over as a control variable.
set static_level = $&vlo_settled
linearize v(vlo)
let step = 50e-12
let y = v(vlo)
let n = length(y)
let index = vector(n) + 1
let sum = avg(y)*index
let event_time = vector(6)
let event_period = vector(6)
let event_sign = vector(6)
let event_time[0] = 800e-9
let event_time[1] = 1100e-9
let event_time[2] = 1200e-9
let event_time[3] = 1400e-9
let event_time[4] = 1700e-9
let event_time[5] = 1800e-9
let event_period[0] = 1e-9
let event_period[1] = 1e-9
let event_period[2] = 1e-9
let event_period[3] = 2.5e-9
let event_period[4] = 2.5e-9
let event_period[5] = 2.5e-9
let event_sign[0] = 1
let event_sign[1] = -1
let event_sign[2] = 1
let event_sign[3] = 1
let event_sign[4] = -1
let event_sign[5] = 1
let ring_worst = 0
let ring_valid = 1
let event = 0
while event lt 6
  let width = nint(event_period[event]/step)
  let first = nint(event_time[event]/step) + width
  let last = nint((event_time[event]+100e-9)/step) - 1
  if last gt n-1
    let last = n-1
  end
  * settled value: static after a stop, otherwise the last 20 ns of the window
  let final = (sum[last]-sum[last-nint(20e-9/step)])/nint(20e-9/step)
  if event_sign[event] lt 0
    let final = $static_level
  end
  let peak = 0
  let peak_at = first
  let k = first
  while k le last
    let value = event_sign[event]*((sum[k]-sum[k-width])/width-final)
    if value lt peak
      let peak = value
      let peak_at = k
    end
    let k = k + 1
  end
  let rebound = 0
  let k = peak_at
  while k le last
    let value = event_sign[event]*((sum[k]-sum[k-width])/width-final)
    if value gt rebound
      let rebound = value
    end
    let k = k + 1
  end
  if peak lt -1e-3
    let ratio = rebound/abs(peak)
    echo "event $&event first extremum $&peak V rebound $&rebound V ratio $&ratio"
    if ratio gt ring_worst
      let ring_worst = ratio
    end
  else
    echo "error: event $&event moves vlo by less than 1 mV"
    let ring_valid = 0
  end
  let event = event + 1
end
if ring_valid eq 1
  echo "ring_ratio = $&ring_worst"
else
  echo "ring_ratio = 1"
end

* bandgap and regulator started by a PD release at the end of a 10 us supply ramp, LO held low
alterparam ramp_time=10u
alterparam t_enable=10.05u
alterparam lo_on=0
reset
save v(vlo) v(bias_en)
tran 1n 11.2u 0 2n
rusage all
let t_ramp_enable = -1
let half = vecmax(v(bias_en))/2
meas tran t_ramp_enable when v(bias_en)=half rise=1
let vlo_ramp = -1
meas tran vlo_ramp avg v(vlo) from=11.1u to=11.2u
let ramp_error = abs(v(vlo)/vlo_ramp-1)
let t_ramp_settle = -1
meas tran t_ramp_settle when ramp_error=0.01 cross=last from=10u to=11.1u
if t_ramp_enable gt 0 and t_ramp_settle gt t_ramp_enable and vlo_ramp gt 0.5
  let ramp_settle_ns = (t_ramp_settle-t_ramp_enable)*1e9
  echo "ramp_vlo_v = $&vlo_ramp"
  echo "ramp_settle_ns = $&ramp_settle_ns"
else
  echo "no settled vlo after the ramp: t_settle $&t_ramp_settle vlo $&vlo_ramp"
  echo "ramp_settle_ns = 1100"
end

* run time for the CPU table
shell sh ../../../../../../tools/cpu_seconds.sh
.endc
.end
