bosun-notch coreac bench: core transimpedance and its peaking, LO static
.include build/xschem/lo_buffer.spice
.include build/xschem/mixer.spice
.include build/xschem/ota.spice
.include build/xschem/tia_network.spice
.include $ROOT/spice/core.spice

* a differential current into the I pair through 360 ohm a node, the baseband resistance
* of the two elements at end-fire; bias and VCM from sources, since the core holds neither.
* The LO inputs are held low, so every switch is off.
xcore rf1 rf2 0 0 0 0 0 0 0 0 bf_ip bf_in bf_qp bf_qn out_ip out_in out_qp out_qn
+ vcm ibias ibias 0n hold vdda vddd 0 core
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
von 0n 0 {vddd}
vhold hold 0 0
vcm vcm 0 {vdd/4}
ibias ibias 0 25u
rrf1 rf1 0 50
rrf2 rf2 0 50
vdrive_p drive_p 0 dc {vdd/4} ac 0.5
vdrive_n drive_n 0 dc {vdd/4} ac 0.5 180
vmid mid 0 {vdd/4}
rip drive_p bf_ip 360
rin drive_n bf_in 360
rqp mid bf_qp 360
rqn mid bf_qn 360

* ADC inputs and BF routing
cout_ip out_ip 0 0.5p
cout_in out_in 0 0.5p
cout_qp out_qp 0 0.5p
cout_qn out_qn 0 0.5p
cbf_ip bf_ip 0 1p
cbf_in bf_in 0 1p
cbf_qp bf_qp 0 1p
cbf_qn bf_qn 0 1p

.control
* a failed operating point turns silently into a transient one and can land in a latched state
op
let cm_error = abs((v(out_ip)+v(out_in))/2-v(vcm))
set op_good = 0
if cm_error lt 0.02
  set op_good = 1
else
  echo "error: output common mode is $&cm_error V away from vcm at the operating point"
end
ac dec 50 1meg 1g
let ohms = abs(v(out_ip)-v(out_in))/abs((v(drive_p)-v(bf_ip))/360)
meas ac z10 find ohms at=10meg
meas ac z1 find ohms at=1meg
meas ac zmax max ohms
if $op_good eq 1
  let gain = 20*log10(z10)
  let peaking = 20*log10(zmax/z1)
  echo "transimpedance_dbohm = $&gain"
  echo "peaking_db = $&peaking"
end
.endc
.end
