* Nunap discharge into VCC

* discharge into VCC, GND as the return
Bdischarge 0 sup i = discharge()

* RANGE through its 1 kohm to 0, the other pins open
Rrange range 0 1k
.include esd_body.sp
.end
