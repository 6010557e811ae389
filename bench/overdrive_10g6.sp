* Nunap overdrive at 10.6 GHz
.param carrier_freq = 10.6g
.include overdrive_body.sp
.end
