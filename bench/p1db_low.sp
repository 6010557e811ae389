* Nunap low-range output P1dB
.param carrier = 6.5g
.include p1db_drive.sp

* RANGE held low
Vrange range_drive 0 0
.end
