bosun-notch steer500 bench: steered notch depth and s11 at 500 MHz LO, element 2 late by 45, 90, 115 and 135 degrees
.param lo_freq=500e6
.control
set lags = ( 45 90 115 135 )
.endc
.include $ROOT/benches/steer.spice
.end
