model bench reference: notch steered by element 2's LO 90 and 135 degrees late, on transistors at 400 MHz LO
.param lo_freq=400e6
.control
set lags = ( 90 135 )
.endc
.include corner.spice
.include root/spice/wire_loads.spice
.include root/spice/slice.spice
.include root/benches/slice_fixture.spice
.include root/benches/steer_runs.spice
.end
