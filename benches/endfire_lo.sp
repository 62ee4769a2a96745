bosun-notch endfire_lo bench: end-fire gain, s11 and notch depth at the LO frequency set by --at lo_freq
* no default frequency, so that a run without --at stops on the undefined parameter
.control
set lags = ( 0 )
.endc
.include $ROOT/benches/steer.spice
.end
