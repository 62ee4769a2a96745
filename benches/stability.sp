TIA loop stability, one slice and two joined, Tian probes at the OTA outputs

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

* the same TIA serving two joined slices: the idle slice's mixers, feedback network and
* off OTA (bias on, OTA_EN low) on the shared nodes, with the BF routing of both
xjota jbfp jbfn jodp jodn joutp joutn vcm ibias_q en hold vdda 0 ota
xjnet jbfp jbfn joutp joutn 0 tia_network
vjtp joutp jodp dc 0 ac {inj_v}
vjtn joutn jodn dc 0 ac {inj_vn}
ijtp 0 joutp dc 0 ac {inj_i}
ijtn 0 joutn dc 0 ac {inj_in}
xjmix1 jrf1 0 0 0 0 jbfp jbfq jbfn jbfqn 0 mixer
xjmix2 jrf2 0 0 0 0 jbfn jbfqn jbfp jbfq 0 mixer
rjrf1 jrf1 0 50
rjrf2 jrf2 0 50
cjlp joutp 0 0.5p
cjln joutn 0 0.5p
cjrp jbfp 0 2p
cjrn jbfn 0 2p
xidle jbfp jbfn idle_outp idle_outn idle_outp idle_outn vcm ibias_idle off off vdda 0 ota
xidle_net jbfp jbfn idle_outp idle_outn 0 tia_network
xidle_mix1 idle_rf1 0 0 0 0 jbfp idle_bfq jbfn idle_bfqn 0 mixer
xidle_mix2 idle_rf2 0 0 0 0 jbfn idle_bfqn jbfp idle_bfq 0 mixer
ridle_rf1 idle_rf1 0 50
ridle_rf2 idle_rf2 0 50
cidle_lp idle_outp 0 0.5p
cidle_ln idle_outn 0 0.5p
voff off 0 0
ridle_bias ibias_idle 0 1meg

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
let tjdm = -1/(1-1/(2*({$dmv}.i(vjtp)*{$dmi}.v(joutp)-{$dmv}.v(joutp)*{$dmi}.i(vjtp))+{$dmv}.v(joutp)+{$dmi}.i(vjtp)))
let tjcm = -1/(1-1/(2*({$cmv}.i(vjtp)*{$cmi}.v(joutp)-{$cmv}.v(joutp)*{$cmi}.i(vjtp))+{$cmv}.v(joutp)+{$cmi}.i(vjtp)))
let loops = 4

* a failed operating point turns silently into a transient one and can land in a latched state
let cm_error = abs(({$opp}.v(outp)+{$opp}.v(outn))/2-{$opp}.v(vcm))
let jcm_error = abs(({$opp}.v(joutp)+{$opp}.v(joutn))/2-{$opp}.v(vcm))
let op_good = 0
if cm_error lt 0.02 and jcm_error lt 0.02
  let op_good = 1
else
  echo "error: output common mode is $&cm_error V (single) and $&jcm_error V (joined) away from vcm at the operating point"
end
let margin = vector(4)
let found = vector(4)
let found = found * 0

* worst margin over every unity-gain crossing
let which = 0
while which lt loops
  if which eq 0
    let mag = db(tdm)
    let ph = 180/pi*cph(tdm)
  end
  if which eq 1
    let mag = db(tcm)
    let ph = 180/pi*cph(tcm)
  end
  if which eq 2
    let mag = db(tjdm)
    let ph = 180/pi*cph(tjdm)
  end
  if which eq 3
    let mag = db(tjcm)
    let ph = 180/pi*cph(tjcm)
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
    let margin[which] = worst
    let found[which] = 1
  end
  let which = which + 1
end

* single slice first, then two joined; both are held to the same rows
if op_good eq 1
  let which = 0
  while which lt loops
    let value = margin[which]
    if found[which] eq 1
      if which eq 0 or which eq 2
        echo "dm_margin_deg = $&value"
      else
        echo "cm_margin_deg = $&value"
      end
    else
      echo "error: loop $&which has no valid unity-gain crossing"
    end
    let which = which + 1
  end
end
* run time for the CPU table
rusage all
shell sh ../../../../../../tools/cpu_seconds.sh
.endc

.end
