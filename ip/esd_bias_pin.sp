* Nunap bias pin protection
.subckt esd_bias_pin pad die vcc vss

* primary pair at the pad
XDvcc vcc pad vss diodevdd_2kv $ the kit's 2 kV cell, pad to VCC
XDvss vcc pad vss diodevss_2kv $ the kit's 2 kV cell, GND to pad

* series resistor
* The devices behind the pin carry at most the reference current, so this resistor limits mainly what the secondary pair takes.
XRseries pad die vss rppd w=2u l=2u $ 290 ohm drops 58 mV at 200 uA, inside the IREF headroom, and 2 um wide to carry the secondary current

* secondary pair on the die side
XDvcc2 vcc die vss diodevdd_2kv $ the kit's cell again, since its forward model conducts where the kit's antenna diodes do not
XDvss2 vcc die vss diodevss_2kv $ as XDvcc2
.ends esd_bias_pin
