* Nunap overdrive at 3.1 GHz
.param carrier_freq = 3.1g
.include overdrive_body.sp
.end
