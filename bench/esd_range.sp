* Nunap discharge into RANGE

* discharge into RANGE, GND as the return
Bdischarge 0 range i = discharge()

* every other pin open
.include esd_body.sp
.end
