bosun-notch endfire1g bench: end-fire gain, s11 and notch depth at 1 GHz LO, the top of the LO range
.param lo_freq=1e9
.control
set lags = ( 0 )
.endc
.include $ROOT/benches/steer.spice
.end
