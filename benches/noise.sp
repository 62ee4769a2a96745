bosun-notch noise bench: double-sideband noise figure, an estimate from .noise
.include build/xschem/mixer.spice
.include build/xschem/lo_buffer.spice
.include build/xschem/ota.spice
.include build/xschem/tia_network.spice
.include build/xschem/bias.spice
.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/slice.spice

* ngspice has no periodic noise analysis: the mixers are held off (LO static, low) and each
* element is replaced at each BF node by its baseband equivalent, 4 Rs of source in series
* with 4 Rsw of switch, Rs = 50 ohm and Rsw = 27.5 ohm (the 48u mixer switch at typical)
.param rsource=200 rswitch=110

xs rf1 rf2 0 0 0 0 0 0 0 0 out_ip out_in out_qp out_qn bf_ip bf_in bf_qp bf_qn
+ on on 0 vdda vddd 0 slice_analog
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
von on 0 {vddd}
rrf1 rf1 0 50
rrf2 rf2 0 50

* element 1 and element 2 at each baseband node, sources at the baseband common mode
vsignal sig 0 dc 0 ac 1
vcm_ref cm 0 {vdd/4}
esignal sig_cm cm sig 0 1
rsrc1_ip sig_cm m1_ip {rsource}
rsw1_ip m1_ip bf_ip {rswitch}
rsrc1_in cm m1_in {rsource}
rsw1_in m1_in bf_in {rswitch}
rsrc2_ip cm m2_ip {rsource}
rsw2_ip m2_ip bf_ip {rswitch}
rsrc2_in cm m2_in {rsource}
rsw2_in m2_in bf_in {rswitch}
rsrc1_qp cm m1_qp {rsource}
rsw1_qp m1_qp bf_qp {rswitch}
rsrc1_qn cm m1_qn {rsource}
rsw1_qn m1_qn bf_qn {rswitch}
rsrc2_qp cm m2_qp {rsource}
rsw2_qp m2_qp bf_qp {rswitch}
rsrc2_qn cm m2_qn {rsource}
rsw2_qn m2_qn bf_qn {rswitch}

* ADC inputs and BF routing
cout_ip out_ip 0 0.5p
cout_in out_in 0 0.5p
cout_qp out_qp 0 0.5p
cout_qn out_qn 0 0.5p
cbf_ip bf_ip 0 1p
cbf_in bf_in 0 1p
cbf_qp bf_qp 0 1p
cbf_qn bf_qn 0 1p

.noise v(out_ip,out_in) vsignal lin 1 10e6 10e6 1

.control
run
setplot noise1
* each device's output noise, for the breakdown by contribution that the post script prints
print all > noise_parts.txt
let total = onoise_spectrum^2
let sources = onoise_rsrc1_ip^2 + onoise_rsrc1_in^2 + onoise_rsrc2_ip^2 + onoise_rsrc2_in^2
let nf_db = 10*log10(total/sources)
echo "nf_dsb_db = $&nf_db"
* run time for the CPU table
rusage all
shell sh ../../../../../../tools/cpu_seconds.sh
.endc
.end
