bosun-notch tiastart bench: TIA start from either rail with the hold already released
.include build/xschem/mixer.spice
.include build/xschem/lo_buffer.spice
.include build/xschem/ota.spice
.include build/xschem/tia_network.spice
.include build/xschem/bias.spice
.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/slice.spice

* rail: outputs and BF start at vdda (1) or ground (0); the LO runs at 400 MHz, the bottom of
* its range, from time zero, and lo_start beyond the run keeps it static
.param rail=1 lo_start=0 lo_period=2.5n
.param lo_width={lo_period/4-50p}

* edge = 0: the OTAs are on with the hold open from the start
* edge = 1: they are enabled with the hold closed at 20 ns, and the hold opens 12 clocks later
.param edge=0 enable_at=20n release_at=620n

* one slice on its own (s) and two slices joined at BF, a serving and b idle
xs s_rf1 s_rf2 lo_0 lo_90 lo_180 lo_270 lo_0 lo_90 lo_180 lo_270
+ s_out_ip s_out_in s_out_qp s_out_qn s_bf_ip s_bf_in s_bf_qp s_bf_qn on ota hold vdda vddd 0 slice_analog
xa a_rf1 a_rf2 lo_0 lo_90 lo_180 lo_270 lo_0 lo_90 lo_180 lo_270
+ a_out_ip a_out_in a_out_qp a_out_qn j_bf_ip j_bf_in j_bf_qp j_bf_qn on ota hold vdda vddd 0 slice_analog
xb b_rf1 b_rf2 lo_0 lo_90 lo_180 lo_270 lo_0 lo_90 lo_180 lo_270
+ b_out_ip b_out_in b_out_qp b_out_qn j_bf_ip j_bf_in j_bf_qp j_bf_qn on off off vdda vddd 0 slice_analog

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
von on 0 {vddd}
voff off 0 0
vota ota 0 pwl(0 {vddd*(1-edge)} {enable_at} {vddd*(1-edge)} {enable_at+50p} {vddd})
vhold hold 0 pwl(0 0 {enable_at} 0 {enable_at+50p} {vddd*edge} {release_at} {vddd*edge} {release_at+50p} 0)

* LO through 50 ohm with 50 ps edges, shared by every slice
vlo_0 l_0 0 pulse(0 {vddd} {lo_start} 50p 50p {lo_width} {lo_period})
vlo_90 l_90 0 pulse(0 {vddd} {lo_start+lo_period/4} 50p 50p {lo_width} {lo_period})
vlo_180 l_180 0 pulse(0 {vddd} {lo_start+lo_period/2} 50p 50p {lo_width} {lo_period})
vlo_270 l_270 0 pulse(0 {vddd} {lo_start+3*lo_period/4} 50p 50p {lo_width} {lo_period})
rlo_0 l_0 lo_0 50
rlo_90 l_90 lo_90 50
rlo_180 l_180 lo_180 50
rlo_270 l_270 lo_270 50

* element ports terminated: 50 ohm behind 1 nF, coupling capacitors charged to the baseband level
rs_rf1 s_rf1 s_c1 50
cs_rf1 s_c1 0 1n
rs_rf2 s_rf2 s_c2 50
cs_rf2 s_c2 0 1n
ra_rf1 a_rf1 a_c1 50
ca_rf1 a_c1 0 1n
ra_rf2 a_rf2 a_c2 50
ca_rf2 a_c2 0 1n
rb_rf1 b_rf1 b_c1 50
cb_rf1 b_c1 0 1n
rb_rf2 b_rf2 b_c2 50
cb_rf2 b_c2 0 1n

* ADC inputs and BF routing
cs_ip s_out_ip 0 0.5p
cs_in s_out_in 0 0.5p
cs_qp s_out_qp 0 0.5p
cs_qn s_out_qn 0 0.5p
ca_ip a_out_ip 0 0.5p
ca_in a_out_in 0 0.5p
ca_qp a_out_qp 0 0.5p
ca_qn a_out_qn 0 0.5p
cb_ip b_out_ip 0 0.5p
cb_in b_out_in 0 0.5p
cb_qp b_out_qp 0 0.5p
cb_qn b_out_qn 0 0.5p
cs_bf_ip s_bf_ip 0 1p
cs_bf_in s_bf_in 0 1p
cs_bf_qp s_bf_qp 0 1p
cs_bf_qn s_bf_qn 0 1p
cj_bf_ip j_bf_ip 0 2p
cj_bf_in j_bf_in 0 2p
cj_bf_qp j_bf_qp 0 2p
cj_bf_qn j_bf_qn 0 2p

.ic v(s_out_ip)={rail*vdd} v(s_out_in)={rail*vdd} v(s_out_qp)={rail*vdd} v(s_out_qn)={rail*vdd}
.ic v(s_bf_ip)={rail*vdd} v(s_bf_in)={rail*vdd} v(s_bf_qp)={rail*vdd} v(s_bf_qn)={rail*vdd}
.ic v(a_out_ip)={rail*vdd} v(a_out_in)={rail*vdd} v(a_out_qp)={rail*vdd} v(a_out_qn)={rail*vdd}
.ic v(j_bf_ip)={rail*vdd} v(j_bf_in)={rail*vdd} v(j_bf_qp)={rail*vdd} v(j_bf_qn)={rail*vdd}
.ic v(s_c1)={vdd/4} v(s_c2)={vdd/4} v(a_c1)={vdd/4} v(a_c2)={vdd/4} v(b_c1)={vdd/4} v(b_c2)={vdd/4}

* KLU: the same waveforms as the default sparse solver, in less CPU time on the extracted core
* ngspice's own tolerances, from the tiastart convergence run at slow_cold (design notes): with
* trtol 1 every case settled at the same time
.option klu method=trap reltol=1e-3
.tran 1n 0.4u 0 1n

.control
* rusage after each analysis gives its CPU time to the run-time table
set wr_singlescale
set wr_vecnames
save v(s_out_ip) v(s_out_in) v(s_out_qp) v(s_out_qn) v(a_out_ip) v(a_out_in) v(a_out_qp) v(a_out_qn) v(xs.vcm) v(xa.vcm)
run
rusage all
let s_vcm = v(xs.vcm)
let a_vcm = v(xa.vcm)
wrdata tiastart_high_running.txt v(s_out_ip) v(s_out_in) v(s_out_qp) v(s_out_qn) s_vcm v(a_out_ip) v(a_out_in) v(a_out_qp) v(a_out_qn) a_vcm
alterparam lo_start=1
reset
run
rusage all
let s_vcm = v(xs.vcm)
let a_vcm = v(xa.vcm)
wrdata tiastart_high_static.txt v(s_out_ip) v(s_out_in) v(s_out_qp) v(s_out_qn) s_vcm v(a_out_ip) v(a_out_in) v(a_out_qp) v(a_out_qn) a_vcm
alterparam rail=0
reset
run
rusage all
let s_vcm = v(xs.vcm)
let a_vcm = v(xa.vcm)
wrdata tiastart_low_static.txt v(s_out_ip) v(s_out_in) v(s_out_qp) v(s_out_qn) s_vcm v(a_out_ip) v(a_out_in) v(a_out_qp) v(a_out_qn) a_vcm
alterparam lo_start=0
reset
run
rusage all
let s_vcm = v(xs.vcm)
let a_vcm = v(xa.vcm)
wrdata tiastart_low_running.txt v(s_out_ip) v(s_out_in) v(s_out_qp) v(s_out_qn) s_vcm v(a_out_ip) v(a_out_in) v(a_out_qp) v(a_out_qn) a_vcm
alterparam edge=1
alterparam lo_start=1
reset
tran 1n 1.02u 0 1n
rusage all
let s_vcm = v(xs.vcm)
let a_vcm = v(xa.vcm)
wrdata tiastart_edge_low_static.txt v(s_out_ip) v(s_out_in) v(s_out_qp) v(s_out_qn) s_vcm v(a_out_ip) v(a_out_in) v(a_out_qp) v(a_out_qn) a_vcm
alterparam rail=1
reset
tran 1n 1.02u 0 1n
rusage all
let s_vcm = v(xs.vcm)
let a_vcm = v(xa.vcm)
wrdata tiastart_edge_high_static.txt v(s_out_ip) v(s_out_in) v(s_out_qp) v(s_out_qn) s_vcm v(a_out_ip) v(a_out_in) v(a_out_qp) v(a_out_qn) a_vcm
shell sh ../../../../../../tools/cpu_seconds.sh
.endc
.end
