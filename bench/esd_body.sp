* Nunap discharge, shared by the pin decks
.include driver.sp

* The deck of each pin sets its terminations and the source Bdischarge into its pin, then includes this body.
* A 2 kV human-body discharge as a current, 1.33 A peak after a 10 ns linear rise, then decaying with 150 ns
.param polarity = 1
.func discharge() {polarity*1.33*min(time/10n, 1)*exp(-max(time - 10n, 0)/150n)}

* unpowered part, VCC pin open behind its bond wires
Xbonds sup vcc vss bonds
Xdut rfin rfout vcc vss iref range nunap

* keep the nodes that the figures need
.save v(vcc) v(vss) v(xdut.xcore.xbias_ref1) v(xdut.padin) v(xdut.padout) v(xdut.irefpad) v(xdut.rangepad) v(xdut.range_die) v(xdut.xcore.xclamp_gate) v(xdut.base1) v(xdut.col) v(xdut.iref_die) v(xdut.xcore.base2) v(xdut.xcore.out1) v(xdut.xcore.xbias_bcopy) v(xdut.xcore.xbias_bk1) v(xdut.xcore.xbias_bk2a) v(xdut.xcore.xbias_bk2b) v(xdut.xcore.xbias_bref1) v(xdut.xcore.xbias_bref2) v(xdut.xcore.xbias_brefl) v(xdut.xcore.xbias_ck1) v(xdut.xcore.xbias_ck2a) v(xdut.xcore.xbias_ck2b) v(xdut.xcore.xbias_ecopy) v(xdut.xcore.xbias_ek1) v(xdut.xcore.xbias_ek2a) v(xdut.xcore.xbias_ek2b) v(xdut.xcore.xbias_eref1) v(xdut.xcore.xbias_eref2) v(xdut.xcore.xbias_erefl) v(xdut.xcore.xbias_pcopy) v(xdut.xcore.xbias_ref2) v(xdut.xcore.xs1_bcas) v(xdut.xcore.xs1_col1) v(xdut.xcore.xs1_emit1) v(xdut.xcore.xs2_bcas_1) v(xdut.xcore.xs2_bcas_2) v(xdut.xcore.xs2_bcas_3) v(xdut.xcore.xs2_bcas_4) v(xdut.xcore.xs2_emit_1) v(xdut.xcore.xs2_emit_2) v(xdut.xcore.xs2_emit_3) v(xdut.xcore.xs2_emit_4) v(xdut.xcore.xs2_mid_1) v(xdut.xcore.xs2_mid_2) v(xdut.xcore.xs2_mid_3) v(xdut.xcore.xs2_mid_4)

* Run to 1.5 us, because the trigger lets the clamp go after about 0.5 us and VCC then peaks again
* near 0.7 us while the tail of the discharge still flows.
* Solve with gear, since the clamp's turn-on stops the default method on a time step too small.
* Tie every node to GND through 1 Tohm, because bias nodes of the unpowered part float and the
* positive discharge into IREF at slow_hot stopped on a time step too small without it.
.option method=gear reltol=1e-4 rshunt=1e12
.tran 0.5n 1.5u 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run both polarities, positive first
foreach sign 1 -1
  set side = positive
  if $sign < 0
    set side = negative
  end
  alterparam polarity = $sign
  reset

  * Stop the discharge once VCC at the die passes 7 V, well over its rating, because the models stop
  * converging a few volts above that and a run that stops on an error gives no figure at all.
  stop when v(vcc) > 7
  run
  let stopped_at = time[length(time) - 1]
  if stopped_at < 1.49e-6
    echo "the $side discharge stopped where VCC passed 7 V"
  end
  let vcc_die = v(vcc) - v(vss)
  let pad_vcc = v(vcc) - v(vss)
  let pad_rfin = v(xdut.padin) - v(vss)
  let pad_rfout = v(xdut.padout) - v(vss)
  let pad_iref = v(xdut.irefpad) - v(vss)
  let pad_range = v(xdut.rangepad) - v(vss)
  let iref_die = v(xdut.iref_die) - v(vss)
  let range_die = v(xdut.range_die) - v(vss)
  let across_c1 = v(xdut.padin) - v(xdut.base1)
  let across_cc = v(xdut.col) - v(xdut.padout)
  let clamp_gate = v(xdut.xcore.xclamp_gate) - v(vss)
  let vbc_q1a = v(xdut.xcore.xs1_col1) - v(xdut.base1)
  let veb_q1a = v(xdut.xcore.xs1_emit1) - v(xdut.base1)
  let vbc_q1b = v(xdut.xcore.out1) - v(xdut.xcore.xs1_bcas)
  let veb_q1b = v(xdut.xcore.xs1_col1) - v(xdut.xcore.xs1_bcas)
  let vbc_q2a_1 = v(xdut.xcore.xs2_mid_1) - v(xdut.xcore.base2)
  let veb_q2a_1 = v(xdut.xcore.xs2_emit_1) - v(xdut.xcore.base2)
  let vbc_q2a_2 = v(xdut.xcore.xs2_mid_2) - v(xdut.xcore.base2)
  let veb_q2a_2 = v(xdut.xcore.xs2_emit_2) - v(xdut.xcore.base2)
  let vbc_q2a_3 = v(xdut.xcore.xs2_mid_3) - v(xdut.xcore.base2)
  let veb_q2a_3 = v(xdut.xcore.xs2_emit_3) - v(xdut.xcore.base2)
  let vbc_q2a_4 = v(xdut.xcore.xs2_mid_4) - v(xdut.xcore.base2)
  let veb_q2a_4 = v(xdut.xcore.xs2_emit_4) - v(xdut.xcore.base2)
  let vbc_q2b_1 = v(xdut.col) - v(xdut.xcore.xs2_bcas_1)
  let veb_q2b_1 = v(xdut.xcore.xs2_mid_1) - v(xdut.xcore.xs2_bcas_1)
  let vbc_q2b_2 = v(xdut.col) - v(xdut.xcore.xs2_bcas_2)
  let veb_q2b_2 = v(xdut.xcore.xs2_mid_2) - v(xdut.xcore.xs2_bcas_2)
  let vbc_q2b_3 = v(xdut.col) - v(xdut.xcore.xs2_bcas_3)
  let veb_q2b_3 = v(xdut.xcore.xs2_mid_3) - v(xdut.xcore.xs2_bcas_3)
  let vbc_q2b_4 = v(xdut.col) - v(xdut.xcore.xs2_bcas_4)
  let veb_q2b_4 = v(xdut.xcore.xs2_mid_4) - v(xdut.xcore.xs2_bcas_4)
  let vbc_qr1 = v(xdut.xcore.xbias_ref1) - v(xdut.xcore.xbias_bref1)
  let veb_qr1 = v(xdut.xcore.xbias_eref1) - v(xdut.xcore.xbias_bref1)
  let vbc_qc = v(xdut.xcore.xbias_pcopy) - v(xdut.xcore.xbias_bcopy)
  let veb_qc = v(xdut.xcore.xbias_ecopy) - v(xdut.xcore.xbias_bcopy)
  let vbc_qr2 = v(xdut.xcore.xbias_ref2) - v(xdut.xcore.xbias_bref2)
  let veb_qr2 = v(xdut.xcore.xbias_eref2) - v(xdut.xcore.xbias_bref2)
  let vbc_qr2l = v(xdut.xcore.xbias_ref2) - v(xdut.xcore.xbias_brefl)
  let veb_qr2l = v(xdut.xcore.xbias_erefl) - v(xdut.xcore.xbias_brefl)
  let vbc_qk1 = v(xdut.xcore.xbias_ck1) - v(xdut.xcore.xbias_bk1)
  let veb_qk1 = v(xdut.xcore.xbias_ek1) - v(xdut.xcore.xbias_bk1)
  let vbc_qk2a = v(xdut.xcore.xbias_ck2a) - v(xdut.xcore.xbias_bk2a)
  let veb_qk2a = v(xdut.xcore.xbias_ek2a) - v(xdut.xcore.xbias_bk2a)
  let vbc_qk2b = v(xdut.xcore.xbias_ck2b) - v(xdut.xcore.xbias_bk2b)
  let veb_qk2b = v(xdut.xcore.xbias_ek2b) - v(xdut.xcore.xbias_bk2b)
  wrdata esd_{$side}.txt vcc_die pad_vcc pad_rfin pad_rfout pad_iref pad_range iref_die range_die across_c1 across_cc clamp_gate vbc_q1a veb_q1a vbc_q1b veb_q1b vbc_q2a_1 veb_q2a_1 vbc_q2a_2 veb_q2a_2 vbc_q2a_3 veb_q2a_3 vbc_q2a_4 veb_q2a_4 vbc_q2b_1 veb_q2b_1 vbc_q2b_2 veb_q2b_2 vbc_q2b_3 veb_q2b_3 vbc_q2b_4 veb_q2b_4 vbc_qr1 veb_qr1 vbc_qc veb_qc vbc_qr2 veb_qr2 vbc_qr2l veb_qr2l vbc_qk1 veb_qk1 vbc_qk2a veb_qk2a vbc_qk2b veb_qk2b
  echo "$side discharge written"
end
.endc
