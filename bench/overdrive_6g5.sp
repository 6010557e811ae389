* Nunap overdrive at 6.5 GHz
.param carrier_freq = 6.5g
.include overdrive_body.sp
.end
