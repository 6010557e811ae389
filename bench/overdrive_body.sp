* Nunap overdrive, shared by the carrier decks
.include driver.sp

* supply and bias
Vsup sup 0 {vdd}
Xbonds sup vcc vss bonds
Iref 0 iref dc 200u
Rref iref 0 100k
Vrange range_drive 0 {vdd}
Rrange range_drive range 1k

* nine drive levels from -3 to +13 dBm available in 2 dB steps, 5 ns each from 2 ns
* Each level ramps in over its first 0.5 ns, and the last 2 ns of each level are read.
* Hold the step to 2 ps, because with 4 ps the transient stopped on a time step too small at 10.6 GHz
* (in Q2b at +2 dBm at fast_hot, in Q1a at +1 dBm at slow_hot). The levels start at the row's -3 dBm
* and reach +13 dBm, since the damped gain keeps every npn13G2 under 1.6 V up to +5 dBm at four of the five corners.
Venvelope envelope 0 pwl(0 0 2n 0 2.5n 0.447744 7n 0.447744 7.5n 0.563677 12n 0.563677 12.5n 0.709627 17n 0.709627 17.5n 0.893367 22n 0.893367 22.5n 1.124683 27n 1.124683 27.5n 1.415892 32n 1.415892 32.5n 1.782502 37n 1.782502 37.5n 2.244037 42n 2.244037 42.5n 2.825075 47n 2.825075)
* The deck of each carrier sets carrier_freq and includes this body. Keep the carriers in decks of their own,
* since three drivers side by side in one transient took several times longer and stopped on a time step
* too small at 0 dBm at fast_hot, and separate decks let the sign-off run the carriers side by side.
Vcarrier carrier 0 sin(0 1 {carrier_freq})
Bsource source 0 v = v(envelope)*v(carrier)
Rsource source rfin 50
Rload rfout 0 50
Xdut rfin rfout vcc vss iref range nunap

* keep the nodes that the figures need
.save v(source) v(rfout) v(xdut.xcore.xbias_ref1) v(xdut.col) v(xdut.xcore.out1) v(xdut.xcore.xbias_ecopy) v(xdut.xcore.xbias_ek1) v(xdut.xcore.xbias_ek2a) v(xdut.xcore.xbias_ek2b) v(xdut.xcore.xbias_eref1) v(xdut.xcore.xbias_eref2) v(xdut.xcore.xbias_erefl) v(xdut.xcore.xbias_pcopy) v(xdut.xcore.xbias_ref2) v(xdut.xcore.xs1_col1) v(xdut.xcore.xs1_emit1) v(xdut.xcore.xs2_emit_1) v(xdut.xcore.xs2_emit_2) v(xdut.xcore.xs2_emit_3) v(xdut.xcore.xs2_emit_4) v(xdut.xcore.xs2_mid_1) v(xdut.xcore.xs2_mid_2) v(xdut.xcore.xs2_mid_3) v(xdut.xcore.xs2_mid_4) v(xdut.xcore.xbias_ck1) v(xdut.xcore.xbias_ck2a) v(xdut.xcore.xbias_ck2b)

.tran 2p 47n 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run and write every npn13G2
run
let vsrc = v(source)
let vout = v(rfout)
let vce_q1a = v(xdut.xcore.xs1_col1) - v(xdut.xcore.xs1_emit1)
let vce_q1b = v(xdut.xcore.out1) - v(xdut.xcore.xs1_col1)
let vce_q2a_1 = v(xdut.xcore.xs2_mid_1) - v(xdut.xcore.xs2_emit_1)
let vce_q2a_2 = v(xdut.xcore.xs2_mid_2) - v(xdut.xcore.xs2_emit_2)
let vce_q2a_3 = v(xdut.xcore.xs2_mid_3) - v(xdut.xcore.xs2_emit_3)
let vce_q2a_4 = v(xdut.xcore.xs2_mid_4) - v(xdut.xcore.xs2_emit_4)
let vce_q2b_1 = v(xdut.col) - v(xdut.xcore.xs2_mid_1)
let vce_q2b_2 = v(xdut.col) - v(xdut.xcore.xs2_mid_2)
let vce_q2b_3 = v(xdut.col) - v(xdut.xcore.xs2_mid_3)
let vce_q2b_4 = v(xdut.col) - v(xdut.xcore.xs2_mid_4)
let vce_qr1 = v(xdut.xcore.xbias_ref1) - v(xdut.xcore.xbias_eref1)
let vce_qc = v(xdut.xcore.xbias_pcopy) - v(xdut.xcore.xbias_ecopy)
let vce_qr2 = v(xdut.xcore.xbias_ref2) - v(xdut.xcore.xbias_eref2)
let vce_qr2l = v(xdut.xcore.xbias_ref2) - v(xdut.xcore.xbias_erefl)
let vce_qk1 = v(xdut.xcore.xbias_ck1) - v(xdut.xcore.xbias_ek1)
let vce_qk2a = v(xdut.xcore.xbias_ck2a) - v(xdut.xcore.xbias_ek2a)
let vce_qk2b = v(xdut.xcore.xbias_ck2b) - v(xdut.xcore.xbias_ek2b)
wrdata overdrive.txt vsrc vout vce_q1a vce_q1b vce_q2a_1 vce_q2a_2 vce_q2a_3 vce_q2a_4 vce_q2b_1 vce_q2b_2 vce_q2b_3 vce_q2b_4 vce_qr1 vce_qc vce_qr2 vce_qr2l vce_qk1 vce_qk2a vce_qk2b
echo "waveforms written to overdrive.txt"
.endc
