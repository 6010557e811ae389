* Nunap model fit, transistor stepped drive
.include $header
.include $netlist
.include $root/ip/output_network.sp
.include $root/ip/nunap.sp
.include $root/bench/fixture.sp

* supply and bias, high range
Vsup sup 0 {vdd}
Xbonds sup vcc vss bonds
Iref 0 iref dc 200u
Rref iref 0 100k
Vrange range_drive 0 {vdd}
Rrange range_drive range 1k

* stepped 6.5 GHz drive from 50 ohm
Venvelope envelope 0 pwl($envelope)
Vcarrier carrier 0 sin(0 1 6.5g)
Bsource source 0 v = v(envelope) * v(carrier)
Rsource source rfin 50
Rload rfout 0 50
Xdut rfin rfout vcc vss iref range nunap

.save v(source) v(rfout)
.tran 4p $stop 0 4p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vsrc = v(source)
let vout = v(rfout)
wrdata drive.txt vsrc vout
echo "waveforms written"
.endc
.end
