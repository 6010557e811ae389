* Nunap high-range output P1dB at 10.6 GHz
.param carrier = 10.6g
.include p1db_drive.sp

* RANGE held high
Vrange range_drive 0 {vdd}
.end
