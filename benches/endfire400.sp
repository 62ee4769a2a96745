bosun-notch endfire400 bench: end-fire gain, s11 and notch depth at 400 MHz LO, the bottom of the LO range
.param lo_freq=400e6
.control
set lags = ( 0 )
.endc
.include $ROOT/benches/steer.spice
.end
