* Nunap RF pin protection
.subckt esd_pin pad vcc vss
XDvcc vcc pad vss diodevdd_2kv $ the kit's 2 kV cell, pad to VCC, about 20 fF reverse biased by VCC
XDvss vcc pad vss diodevss_2kv $ the kit's 2 kV cell, GND to pad, about 30 fF at 0 V
.ends esd_pin
