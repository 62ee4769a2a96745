TIA loop stability, Tian probes at the OTA outputs

.include build/xschem/ota.spice
.include build/xschem/tia_network.spice
.include build/xschem/bias.spice
.include build/xschem/mixer.spice

* supplies and controls
vdda vdda 0 {vdd}
ven en 0 {vddd}
vhold hold 0 0

* bias block, its Q output unloaded
xbias en ibias ibias_q vcm vdda 0 bias

* I TIA, LO static
xota bfp bfn odp odn outp outn vcm ibias en hold vdda 0 ota
xnet bfp bfn outp outn 0 tia_network

* loop break between the OTA pins and everything they drive
vtp outp odp dc 0 ac {inj_v}
vtn outn odn dc 0 ac {inj_vn}
itp 0 outp dc 0 ac {inj_i}
itn 0 outn dc 0 ac {inj_in}

* both mixers with the LO static low, element ports terminated
xmix1 rf1 0 0 0 0 bfp bfq bfn bfqn 0 mixer
xmix2 rf2 0 0 0 0 bfn bfqn bfp bfq 0 mixer
rrf1 rf1 0 50
rrf2 rf2 0 50

* ADC load and BF routing
clp outp 0 0.5p
cln outn 0 0.5p
crp bfp 0 1p
crn bfn 0 1p

.param inj_v=0 inj_i=0 pol=-1
.param inj_vn={inj_v*pol} inj_in={inj_i*pol}

.control
op
set opp = $curplot

* differential runs, then common-mode runs
alterparam inj_v=1
reset
ac dec 40 1k 10g
set dmv = $curplot
alterparam inj_v=0
alterparam inj_i=1
reset
ac dec 40 1k 10g
set dmi = $curplot
alterparam pol=1
alterparam inj_v=1
alterparam inj_i=0
reset
ac dec 40 1k 10g
set cmv = $curplot
alterparam inj_v=0
alterparam inj_i=1
reset
ac dec 40 1k 10g
set cmi = $curplot

* the circuit is symmetric, so the p side carries the half-circuit loop
let tdm = -1/(1-1/(2*({$dmv}.i(vtp)*{$dmi}.v(outp)-{$dmv}.v(outp)*{$dmi}.i(vtp))+{$dmv}.v(outp)+{$dmi}.i(vtp)))
let tcm = -1/(1-1/(2*({$cmv}.i(vtp)*{$cmi}.v(outp)-{$cmv}.v(outp)*{$cmi}.i(vtp))+{$cmv}.v(outp)+{$cmi}.i(vtp)))
let loops = 2

* a failed operating point turns silently into a transient one and can land in a latched state
let cm_error = abs(({$opp}.v(outp)+{$opp}.v(outn))/2-{$opp}.v(vcm))
let op_good = 0
if cm_error lt 0.02
  let op_good = 1
else
  echo "error: output common mode is $&cm_error V away from vcm at the operating point"
end
let dm_margin = 0
let cm_margin = 0
let dm_found = 0
let cm_found = 0

* worst margin over every unity-gain crossing
let which = 0
while which lt loops
  if which eq 0
    let mag = db(tdm)
    let ph = 180/pi*cph(tdm)
  else
    let mag = db(tcm)
    let ph = 180/pi*cph(tcm)
  end
  let n = length(mag)
  let worst = 1000
  let count = 0
  let lowph = abs(ph[0])
  let k = 1
  while k lt n
    if (mag[k-1] ge 0 and mag[k] lt 0) or (mag[k-1] lt 0 and mag[k] ge 0)
      let phx = ph[k-1] + (ph[k]-ph[k-1])*(0-mag[k-1])/(mag[k]-mag[k-1])
      let m = phx + 180
      let m = m - 360*floor((m+180)/360)
      if m lt worst
        let worst = m
      end
      let count = count + 1
    end
    let k = k + 1
  end
  * a loop that starts with positive feedback or never crosses has no margin
  if count gt 0 and mag[0] gt 0 and lowph lt 20
    if which eq 0
      let dm_margin = worst
      let dm_found = 1
    else
      let cm_margin = worst
      let cm_found = 1
    end
  end
  let which = which + 1
end

if op_good eq 1
  if dm_found eq 1
    echo "dm_margin_deg = $&dm_margin"
  else
    echo "error: differential loop gain has no valid crossing"
  end
  if cm_found eq 1
    echo "cm_margin_deg = $&cm_margin"
  else
    echo "error: common-mode loop gain has no valid crossing"
  end
end
* run time for the CPU table
rusage all
.endc

.end
