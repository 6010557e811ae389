* Nunap model fit, amplifier stages as a block
.include $header
.include $netlist
.include $root/ip/stage1.sp
.include $root/ip/interstage.sp
.include $root/ip/stage2.sp
.include $root/ip/output_match.sp
.include $root/ip/output_network.sp
.include $root/ip/esd_pin.sp

* bias at the driver's operating point
Vcc vcc 0 dc $vcc
Vcas1 vcas1 0 dc $vcas1
Vline2 line2 0 dc $vline2
Vcas2 vcas2 0 dc $vcas2

* stepped 6.5 GHz drive on the stage-one base
Venvelope envelope 0 pwl($envelope)
Bbase base1 0 v = $vbase1 + v(envelope) * sin(2 * pi * 6.5e9 * time)

* stage one and the interstage
Xstage1 base1 out1 vcas1 vcc 0 stage1
Xinterstage out1 base2 line2 0 interstage

* stage two on the output network and 50 ohm
Vsense col_device col dc 0
Xstage2 base2 col_device vcas2 0 stage2
Xmatch col padside 0 output_match
Xout col padside vcc out 0 output_network
Xesd padside vcc 0 esd_pin
Rload out 0 50

.save v(base1) v(out) i(vsense)
.tran 2p $stop 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vdrive = v(base1)
let icol = i(vsense)
let vout = v(out)
wrdata block.txt vdrive vout icol
echo "block waveforms written"
.endc
.end
