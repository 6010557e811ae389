* Nunap model stepped drive
.include $card

* supply
Vsup vcc 0 $vdd

* stepped drive from 50 ohm
Venvelope envelope 0 pwl($envelope)
Vcarrier carrier 0 sin(0 1 $freq)
Bsource source 0 v = v(envelope) * v(carrier)
Rsource source rfin 50
Rload rfout 0 50
Ndut rfin rfout vcc 0 $model

.save v(source) v(rfout)
.tran $step $stop 0 $step

.control
pre_osdi $osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vsrc = v(source)
let vout = v(rfout)
wrdata $waves vsrc vout
echo "waveforms written"
.endc
.end
