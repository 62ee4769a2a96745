model bench block run: TIA loop gain, feedback, BF load and the pair's common mode
.include root/benches/model/biased.spice
.include root/benches/model/lo_held.spice

* port 1 as in the benches: 50 ohm source behind 1 nF
rrf1 rf1 cpl1 50
crf1 cpl1 0 1n

* 1 A differential into the I pair, then into its outputs, then 1 A common mode into the pair
ibf_p 0 bf_ip dc 0 ac 0.5
ibf_n 0 bf_in dc 0 ac 0.5 180
iout_p 0 out_ip dc 0 ac 0
iout_n 0 out_in dc 0 ac 0

.control
set wr_singlescale
op
ac dec 20 1e5 3e9
wrdata loop_bf.txt v(bf_ip) v(bf_in) v(out_ip) v(out_in)
alter ibf_p acmag=0
alter ibf_n acmag=0
alter iout_p acmag=0.5
alter iout_n acmag=0.5
alter @iout_n[acphase]=180
ac dec 20 1e5 3e9
wrdata loop_out.txt v(bf_ip) v(bf_in) v(out_ip) v(out_in)
alter iout_p acmag=0
alter iout_n acmag=0
alter ibf_p acmag=0.5
alter ibf_n acmag=0.5
alter @ibf_n[acphase]=0
ac dec 20 1e5 3e9
wrdata loop_cm.txt v(bf_ip) v(bf_in) v(out_ip) v(out_in)
* run time for the CPU table
rusage all
shell sh ../../../../../../tools/cpu_seconds.sh
.endc
.end
