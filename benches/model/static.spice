* the slice biased with its OTAs on, the hold open and the LO held low, loaded as in the
* slice benches; the model bench's decks inject into it
.include corner.spice
.include root/spice/wire_loads.spice
.include root/spice/slice.spice

xdut rf1 rf2 lo1_0 lo1_90 lo1_180 lo1_270 lo2_0 lo2_90 lo2_180 lo2_270
+ out_ip out_in out_qp out_qn bf_ip bf_in bf_qp bf_qn bias_en ota_on hold vdda vddd 0 slice_analog
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbias_en bias_en 0 {vddd}
vota_on ota_on 0 {vddd}
vhold hold 0 0

* LO inputs; lo_held raises element 1's 0 degree phase
.param lo_held=0
vlo1_0 lo1_0 0 {lo_held*vddd}
vlo1_90 lo1_90 0 0
vlo1_180 lo1_180 0 0
vlo1_270 lo1_270 0 0
vlo2_0 lo2_0 0 0
vlo2_90 lo2_90 0 0
vlo2_180 lo2_180 0 0
vlo2_270 lo2_270 0 0

* port 2 as in the benches; port 1 is the deck's
rrf2 rf2 cpl2 50
crf2 cpl2 0 1n

* ADC inputs and BF routing of a tiled array
cout_ip out_ip 0 0.5p
cout_in out_in 0 0.5p
cout_qp out_qp 0 0.5p
cout_qn out_qn 0 0.5p
cbf_ip bf_ip 0 1p
cbf_in bf_in 0 1p
cbf_qp bf_qp 0 1p
cbf_qn bf_qn 0 1p
