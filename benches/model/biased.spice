* the slice biased with its OTAs on and the hold open, loaded as in the slice benches; the
* model bench's decks drive its LO inputs and port 1
.include corner.spice
.include root/spice/wire_loads.spice
.include root/spice/slice.spice
.include root/benches/slice_fixture.spice

xdut rf1 rf2 lo1_0 lo1_90 lo1_180 lo1_270 lo2_0 lo2_90 lo2_180 lo2_270
+ out_ip out_in out_qp out_qn bf_ip bf_in bf_qp bf_qn bias_en ota_on hold vdda vddd 0 slice_analog
xloads out_ip out_in out_qp out_qn bf_ip bf_in bf_qp bf_qn 0 slice_loads
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbias_en bias_en 0 {vddd}
vota_on ota_on 0 {vddd}
vhold hold 0 0

* port 2 as in the benches: 50 ohm source behind 1 nF
rrf2 rf2 cpl2 50
crf2 cpl2 0 1n
