* Nunap high-range two-tone
.include driver.sp

* supply and bias
Vsup sup 0 {vdd}
Xbonds sup vcc vss bonds
Iref 0 iref dc 200u
Rref iref 0 100k
Vrange range_drive 0 {vdd}
Rrange range_drive range 1k

* two tones 100 MHz apart, -28 dBm available each
Vtone1 source middle sin(0 25.18m 6.45g)
Vtone2 middle 0 sin(0 25.18m 6.55g)
Rsource source rfin 50
Rload rfout 0 50
Xdut rfin rfout vcc vss iref range nunap

* settle 30 ns, then read two beat periods
.save v(source) v(rfout)
.option reltol=1e-4
.tran 1p 50n 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vsrc = v(source)
let vout = v(rfout)
wrdata two_tone.txt vsrc vout
echo "waveforms written"
.endc
.end
