* LO inputs held low; lo_held raises element 1's 0 degree phase
.param lo_held=0
vlo1_0 lo1_0 0 {lo_held*vddd}
vlo1_90 lo1_90 0 0
vlo1_180 lo1_180 0 0
vlo1_270 lo1_270 0 0
vlo2_0 lo2_0 0 0
vlo2_90 lo2_90 0 0
vlo2_180 lo2_180 0 0
vlo2_270 lo2_270 0 0
