LO polyphase amplitude and I/Q balance at the quad gates
* The LO drives the first stage IN1 = IN2 = LOP and IN3 = IN4 = LON through source_resistance on each pin. Both
* sources stand on the LO common mode, so the quad gates are biased through the source resistors and the polyphase
* resistors, which carry no DC current.
* Each output drives one quad's gates, as in the down-converter: the I quad from OUT1 (LOP) and OUT3 (LON), and
* the Q quad from OUT4 (LOP) and OUT2 (LON). The polyphase passes the sequence in which OUT2 lags OUT1, so the Q
* gates lead the I gates by 90 degrees, which makes IFIP-IFIN lead IFQP-IFQN for RF above LO.
* The quad drains and sources sit on ideal sources at the Gilbert cell's operating point, and route stands for
* the block's wiring from the polyphase to each quad gate pair: 17.2 fF measured on the extracted block (each LO
* net's 32.6 fF at most, less the polyphase's 6.2 fF and the Gilbert cell's 9.2 fF), rounded up to 18 fF.
* The quad gate load depends on its bias, so the AC analysis runs at the DC operating point.

.param lo_cm = 1.0
.param drain_v = 0.79
.param source_v = 0.53
.param route = 18f
.csparam lo_frequency = {lo_frequency}
.csparam lo_cm = {lo_cm}

* LO through the source resistance, on the LO common mode
vlop lo_open_p 0 dc {lo_cm} ac {lo_amplitude}
vlon lo_open_n 0 dc {lo_cm} ac {lo_amplitude} 180
rlop lo_open_p lop {source_resistance}
rlon lo_open_n lon {source_resistance}

* Polyphase
xdut lop lop lon lon out1 out2 out3 out4 0 polyphase

* Quad gate loads at the Gilbert cell's operating point
vdrain drain 0 {drain_v}
vsource source 0 {source_v}
xquad_i drain drain out1 out3 source source 0 switching_quad
xquad_q drain drain out4 out2 source source 0 switching_quad
croute1 out1 0 {route}
croute2 out2 0 {route}
croute3 out3 0 {route}
croute4 out4 0 {route}

.control
set num_threads=1

* Check the gate bias
op
let gate_cm_error_mv = 1e3 * (mean(v(out1) + v(out2) + v(out3) + v(out4)) / 4 - lo_cm)
echo gate_cm_error_mv = $&gate_cm_error_mv

* Take the gate phasors at the LO frequency, and refuse an output without LO
ac lin 1 $&lo_frequency $&lo_frequency
let out1_vp = mag(v(out1))
let out2_vp = mag(v(out2))
let out3_vp = mag(v(out3))
let out4_vp = mag(v(out4))
compose outputs_vp values $&out1_vp $&out2_vp $&out3_vp $&out4_vp
if vecmin(outputs_vp) < vecmax(outputs_vp) / 4
  echo error: an output carries less than a quarter of the largest LO amplitude
  quit 1
end
let i_gate = v(out1) - v(out3)
let q_gate = v(out4) - v(out2)
let i_gate_vpd = mag(i_gate)
let q_gate_vpd = mag(q_gate)
if i_gate_vpd < 1e-3 | q_gate_vpd < 1e-3
  echo error: no LO at the quad gates
  quit 1
end

* Report the smaller pair, the ratio and the phase of Q against I less 90 degrees
let lo_gate_vpd = q_gate_vpd
if i_gate_vpd < q_gate_vpd
  let lo_gate_vpd = i_gate_vpd
end
let iq_gain_error_db = 20 * log10(i_gate_vpd / q_gate_vpd)
let iq_phase_error_deg = 180 / pi * ph(q_gate / i_gate) - 90
echo i_gate_vpd = $&i_gate_vpd
echo q_gate_vpd = $&q_gate_vpd
echo lo_gate_vpd = $&lo_gate_vpd
echo iq_gain_error_db = $&iq_gain_error_db
echo iq_phase_error_deg = $&iq_phase_error_deg
.endc

.end
