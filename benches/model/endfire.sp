model bench reference: end-fire gain on transistors at 500 MHz LO
.param lo_freq=500e6
.control
set lags = ( 0 )
.endc
.include corner.spice
.include root/spice/wire_loads.spice
.include root/spice/slice.spice
.include root/benches/slice_fixture.spice
.include root/benches/steer_runs.spice
.end
