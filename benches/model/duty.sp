model bench block run: LO at the switch gates, at the ends of the LO range
.include corner.spice
.include root/spice/wire_loads.spice
.include root/spice/slice.spice
.include root/benches/slice_fixture.spice

.param lo_freq=400e6

xdut rf1 rf2 lo1_0 lo1_90 lo1_180 lo1_270 lo2_0 lo2_90 lo2_180 lo2_270
+ out_ip out_in out_qp out_qn bf_ip bf_in bf_qp bf_qn bias_en ota_on hold vdda vddd 0 slice_analog
xlo lo1_0 lo1_90 lo1_180 lo1_270 lo2_0 lo2_90 lo2_180 lo2_270 0 lo_fixture
+ lo_freq={lo_freq} lo_start=1n lo2_lag=0
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbias_en bias_en 0 {vddd}
vota_on ota_on 0 {vddd}
vhold hold 0 0
rrf1 rf1 cpl1 50
crf1 cpl1 0 1n
rrf2 rf2 cpl2 50
crf2 cpl2 0 1n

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
  wrdata duty_{$frequency}.txt v(xdut.g1_0) v(xdut.g1_90) v(xdut.g1_180) v(xdut.g1_270) v(xdut.g2_0) v(xdut.g2_90) v(xdut.g2_180) v(xdut.g2_270) v(xdut.vcm)
  * run time for the CPU table
  rusage all
end
.endc
.end
