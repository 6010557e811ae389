* Nunap high-range output P1dB at 3.1 GHz
.param carrier = 3.1g
.include p1db_drive.sp

* RANGE held high
Vrange range_drive 0 {vdd}
.end
