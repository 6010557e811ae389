* Nunap high-range output P1dB
.param carrier = 6.5g
.include p1db_drive.sp

* RANGE held high
Vrange range_drive 0 {vdd}
.end
