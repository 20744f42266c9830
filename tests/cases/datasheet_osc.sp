* Busro whole oscillator after a supply ramp
.param vdd=3.3
vsup vsup 0 pwl(0 0 0.2u {vdd})
vcore vcore 0 pwl(0 0 0.2u {vdd_core})
ven enx 0 pwl(0 0 3u 0 3.002u {vdd_core})
ren enx en 1k
.end
