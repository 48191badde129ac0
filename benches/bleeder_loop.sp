Common-mode loop gain of one Gilbert cell
* The loop is broken at the replica gate by a series source between bleeder_loop's BIAS and the bleeder's BIAS,
* which is Middlebrook's voltage injection. It holds there because BIAS is driven by the diode-connected replica,
* about 1.7 kohm, while the bleeder gates are about 65 fF, some 35 times more impedance at the 40 MHz unity-gain
* frequency. The source carries no DC, so the loop stays closed at its operating point.
* The LO and the RF sit at their DC common modes. Every quad half passes its common-mode current to the load
* whichever switch is on, so the LO does not change the loop's path.
* IB, IBIAS, VREF and the references of the common-mode replicas are ideal, as in the gilbert bench. IBIAS takes
* one cell's 25 uA, and the tail mirror's gate line stays on its own node.

.param ib = 6u
.param vref = 0.79
.param ibias = 25u
.param tail_target = 0.28
.param source_target = 0.55
.param quad_current = 0.145m
.csparam target_cm = {vref}

* Supplies
vdd vdd 0 {vdd}
vbias supply_bias 0 {vdd}

* Cell, broken at the replica gate
xload outp outn vdd 0 if_load
xquad outp outn lop lon sa sb 0 switching_quad
xpair sa sb rfgp rfgn tail 0 diff_pair
xtail iref tg tail_out 0 tail_mirror
vtail tail tail_out 0
xbleeder sa sb bias_load vdd bleeder
xloop outp outn vref ib bias vdd 0 bleeder_loop
vinject bias_load bias dc 0 ac 1

* Routing the cell layout will add on each common-source node
csa sa 0 25f
csb sb 0 25f

* Bias currents and the common-mode target
iref supply_bias iref {ibias}
iib supply_bias ib {ib}
vvref vref 0 {vref}

* RF and LO common modes from the replicas of the gilbert bench
frfcm supply_bias rfcm_diode vtail 0.03125
xbench_rf rfcm_diode rfcm_diode rfcm_source 0 sg13_lv_nmos w=3u l=0.13u ng=1
vrfcm rfcm_source 0 {tail_target}
erfcm rfcm 0 rfcm_diode 0 1
ilocm supply_bias locm_diode {quad_current / 8}
xbench_lo locm_diode locm_diode locm_source 0 sg13_lv_nmos w=3u l=0.13u ng=1
vlocm locm_source 0 {source_target}
elocm locm 0 locm_diode 0 1

* RF pins on their source resistance, AC-coupled, and LO pins on theirs
rrfp rfp 0 {source_resistance}
rrfn rfn 0 {source_resistance}
xcouple_p rfp rfgp cap_cmim w=40u l=40u
xcouple_n rfn rfgn cap_cmim w=40u l=40u
xbias_p rfcm rfgp 0 rppd w=1u l=40u b=0
xbias_n rfcm rfgn 0 rppd w=1u l=40u b=0
rlop locm lop {source_resistance}
rlon locm lon {source_resistance}

* IF load of the specification
rif outp outn {if_load_resistance}
cifp outp 0 {if_load_capacitance}
cifn outn 0 {if_load_capacitance}

* Start the tail mirror's reference inside the supply, BIAS between its corner values and the IF outputs on VREF
.nodeset v(iref)=0.6 v(bias)=0.3 v(outp)=0.79 v(outn)=0.79

.control
set num_threads=1

* Use KLU with 1 Tohm from every node to ground, as in the gilbert bench. The sparse solver takes minutes to find
* the operating point of the RC-extracted cell at ss_cold again for the AC sweep.
option klu
option rshunt=1e12

* Find the operating point by a 2 us transient from the start above alone. Newton's iteration failed on some
* mismatch samples at ss_cold, and gmin and source stepping then settled on states 0.17 to 0.73 V off VREF, which
* the start-up runs from either rail do not reach. The transient adds about 8 s to a schematic run and 30 s to an
* extracted one.
optran 0 0 0 1n 2u 0

* Report the common mode the loop holds at the operating point, and keep every device's bias for the headroom script
op
show n : ids gm gmb gds vds vgs cdd cgg cjd cgdol > loop_devices.txt
let if_cm_error_mv = 1e3 * ((v(outp) + v(outn)) / 2 - target_cm)
let bias_v = v(bias)
echo if_cm_error_mv = $&if_cm_error_mv
echo bias_v = $&bias_v

* Sweep the loop gain and find its unity crossing
ac dec 40 10k 10g
let loop = -v(bias) / v(bias_load)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let dc_gain_db = loop_db[0]
let dc_loop = real(loop[0])
if dc_loop <= 1
  echo error: the loop gain at 10 kHz is not above one with the sign of negative feedback
  quit 1
end
meas ac unity_gain_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity_gain_hz
let unity_gain_mhz = unity_gain_hz / 1e6
let phase_margin_deg = 180 + phase_at_unity
echo dc_gain_db = $&dc_gain_db
echo unity_gain_mhz = $&unity_gain_mhz
echo phase_margin_deg = $&phase_margin_deg
.endc

.end
