model bench block run: LO at the switch gates, at the ends of the LO range
.include root/benches/model/biased.spice

.param lo_freq=400e6

xlo lo1_0 lo1_90 lo1_180 lo1_270 lo2_0 lo2_90 lo2_180 lo2_270 0 lo_fixture
+ lo_freq={lo_freq} lo_start=1n lo2_lag=0

* port 1 as in the benches: 50 ohm source behind 1 nF
rrf1 rf1 cpl1 50
crf1 cpl1 0 1n

.option klu method=trap reltol=1e-3

* four LO periods after three to settle
.control
set wr_singlescale
set wr_vecnames
foreach frequency 400e6 1e9
  alterparam lo_freq=$frequency
  reset
  let period = 1/$frequency
  let stop = 1n + 7*period
  let start = 1n + 3*period
  tran 2p $&stop $&start 2p
  wrdata duty_{$frequency}.txt v(xdut.xcore.g1_0) v(xdut.xcore.g1_90) v(xdut.xcore.g1_180) v(xdut.xcore.g1_270) v(xdut.xcore.g2_0) v(xdut.xcore.g2_90) v(xdut.xcore.g2_180) v(xdut.xcore.g2_270) v(xdut.vcm)
  * run time for the CPU table
  rusage all
end
shell sh ../../../../../../tools/cpu_seconds.sh
.endc
.end
