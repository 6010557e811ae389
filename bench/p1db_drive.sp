* Nunap stepped drive for the P1dB benches
.include driver.sp
.include clamp_probe.sp

* supply and bias, RANGE from the deck that includes this one
Vsup sup 0 {vdd}
Xbonds sup vcc vss bonds
Iref 0 iref dc 200u
Rref iref 0 100k
Rrange range_drive range 1k

* eight drive levels available, -28 dBm for the gain, then -13 to -1 dBm in 2 dB steps, 12 ns each from 5 ns
* Each level ramps in over its first 0.5 ns, so that its read windows at the end stay clean.
* No level sits between -28 and -13 dBm, since no run compresses 1 dB at -13 dBm and each level costs about
* a tenth of the run. The top level of -1 dBm lets the 3.1 GHz carrier, which compresses later, reach 1 dB.
Venvelope envelope 0 pwl(0 0 5n 0 5.5n 0.0251785 17n 0.0251785 17.5n 0.141589 29n 0.141589 29.5n 0.17825 41n 0.17825 41.5n 0.224404 53n 0.224404 53.5n 0.282508 65n 0.282508 65.5n 0.355656 77n 0.355656 77.5n 0.447744 89n 0.447744 89.5n 0.563677 101n 0.563677)
Vcarrier carrier 0 sin(0 1 {carrier})
Bsource source 0 v = v(envelope)*v(carrier)
Rsource source rfin 50
Rload rfout 0 50
Xdut rfin rfout vcc vss iref range nunap
Xprobe xdut.xcore.xclamp_gate vcc vss clamp_probe

* keep the nodes that the figures need
.save i(v.xprobe.vsense) @d.xdut.xesdin.xdvcc.diodevdd_2kv[id] @d.xdut.xesdin.xdvss.diodevss_2kv[id] @d.xdut.xesdout.xdvcc.diodevdd_2kv[id] @d.xdut.xesdout.xdvss.diodevss_2kv[id] v(source) v(rfout) v(xdut.xcore.xbias_ref1) v(xdut.col) v(xdut.xcore.out1) v(xdut.xcore.xbias_ecopy) v(xdut.xcore.xbias_ek1) v(xdut.xcore.xbias_ek2a) v(xdut.xcore.xbias_ek2b) v(xdut.xcore.xbias_eref1) v(xdut.xcore.xbias_eref2) v(xdut.xcore.xbias_erefl) v(xdut.xcore.xbias_pcopy) v(xdut.xcore.xbias_ref2) v(xdut.xcore.xs1_col1) v(xdut.xcore.xs1_emit1) v(xdut.xcore.xs2_emit_1) v(xdut.xcore.xs2_emit_2) v(xdut.xcore.xs2_emit_3) v(xdut.xcore.xs2_emit_4) v(xdut.xcore.xs2_mid_1) v(xdut.xcore.xs2_mid_2) v(xdut.xcore.xs2_mid_3) v(xdut.xcore.xs2_mid_4) v(xdut.xcore.xbias_ck1) v(xdut.xcore.xbias_ck2a) v(xdut.xcore.xbias_ck2b)

.tran 4p 101n 0 4p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vsrc = v(source)
let vout = v(rfout)
let iclamp = i(v.xprobe.vsense)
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
let idiode_rfin_vcc = @d.xdut.xesdin.xdvcc.diodevdd_2kv[id]
let idiode_rfin_gnd = @d.xdut.xesdin.xdvss.diodevss_2kv[id]
let idiode_rfout_vcc = @d.xdut.xesdout.xdvcc.diodevdd_2kv[id]
let idiode_rfout_gnd = @d.xdut.xesdout.xdvss.diodevss_2kv[id]
wrdata p1db.txt vsrc vout iclamp vce_q1a vce_q1b vce_q2a_1 vce_q2a_2 vce_q2a_3 vce_q2a_4 vce_q2b_1 vce_q2b_2 vce_q2b_3 vce_q2b_4 vce_qr1 vce_qc vce_qr2 vce_qr2l vce_qk1 vce_qk2a vce_qk2b idiode_rfin_vcc idiode_rfin_gnd idiode_rfout_vcc idiode_rfout_gnd
echo "waveforms written"
.endc
