model bench block run: element 1's 0 degree switch held on, 1 A into port 1 at 1 MHz
.include root/benches/model/biased.spice
.include root/benches/model/lo_held.spice

irf1 0 rf1 dc 0 ac 1

.control
set wr_singlescale
alterparam lo_held=1
reset
ac lin 1 1e6 1e6
wrdata switch.txt v(rf1) v(bf_ip)
* run time for the CPU table
rusage all
shell sh ../../../../../../tools/cpu_seconds.sh
.endc
.end
