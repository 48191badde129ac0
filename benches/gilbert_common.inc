* Gilbert bench drive, load and figures
* The cell under test is instance xg, with the ports of the gilbert cell on the nodes rfgp rfgn lop lon outp outn
* iref tg vref ib vdd 0. IBIAS takes one cell's 25 uA, half the block's reference, and the tail mirror's gate line
* TG stays on its own node. The cell's inner nets are probed as xg.sa, xg.tail and xg.bias, which the schematic and
* the RC-extracted cell both carry. On the extracted cell each is one point of its net, and xg.tail lies at the tail
* mirror's end of a TAIL route that drops about 95 mV from the pair's sources.
* IB, IBIAS, VREF and the references of the RF and LO common-mode replicas are ideal and stand for the block's
* bias generator. They hang on a supply of their own, so that supply_current_ma is the cell's current from VDD.
* The LO stands for the polyphase output: two opposite phases of lo_gate_amplitude each behind source_resistance,
* which puts 0.50 V peak differential on the quad gates. The LO pins of the figures are those gates.
* The transient starts from the operating point, where the loop is solved with the LO at its crossing. Starting
* the LO pulls the common mode down by about 60 mV. On the schematic and on the separate extracted cells the loop
* restores it within 15 ns, so the figures come from the second IF period and their common mode sits within 3 mV of
* its settled value. On the RC-extracted gilbert cell the loop takes 30 ns at tt and over 60 ns at ss_cold, so
* if_cm_error_mv reads low there.

.param ib = 6u
.param vref = 0.79
.param ibias = 25u
.param tail_ratio = 90
.param pair_fingers = 32
.param tail_target = 0.28
.param source_target = 0.55
.param quad_current = 0.145m
.param lo_gate_amplitude = 0.25
.csparam if_frequency = {if_frequency}
.csparam rf_frequency = {rf_frequency}
.csparam lo_frequency = {lo_frequency}
.csparam target_cm = {vref}

* Supplies
vdd vdd 0 {vdd}
vbias supply_bias 0 {vdd}

* Bias currents and the common-mode target
iref supply_bias iref {ibias}
iib supply_bias ib {ib}
vvref vref 0 {vref}

* RF common mode from one pair finger at the pair's current density, its source on the tail target
* The tail node is inside the cell, so the finger takes IBIAS times the drawn tail ratio over the pair's fingers.
* tail_ratio must equal the tail mirror's drawn ratio, output * fingers / (reference * reference_fingers), and
* pair_fingers the pair's 3 um fingers.
* The mirror delivers within 1 % of the drawn ratio at the tail target, so this moved the RF common mode by less
* than 1 mV against a replica of the measured tail current.
irfcm supply_bias rfcm_diode {ibias * tail_ratio / pair_fingers}
xbench_rf rfcm_diode rfcm_diode rfcm_source 0 sg13_lv_nmos w=3u l=0.13u ng=1
vrfcm rfcm_source 0 {tail_target}
erfcm rfcm 0 rfcm_diode 0 1

* LO common mode from one quad finger at the crossing's current density, its source on the source target
* quad_current is the quad current of one side with the loop holding VDD - VREF across 2 kohm
ilocm supply_bias locm_diode {quad_current / 8}
xbench_lo locm_diode locm_diode locm_source 0 sg13_lv_nmos w=3u l=0.13u ng=1
vlocm locm_source 0 {source_target}
elocm locm 0 locm_diode 0 1

* RF through the source resistance, AC-coupled and biased through rppd
vrfp rf_open_p 0 dc 0 sin(0 {rf_amplitude} {rf_frequency})
vrfn rf_open_n 0 dc 0 sin(0 {-rf_amplitude} {rf_frequency})
rrfp rf_open_p rfp {source_resistance}
rrfn rf_open_n rfn {source_resistance}
xcouple_p rfp rfgp cap_cmim w=40u l=40u
xcouple_n rfn rfgn cap_cmim w=40u l=40u
xbias_p rfcm rfgp 0 rppd w=1u l=40u b=0
xbias_n rfcm rfgn 0 rppd w=1u l=40u b=0

* LO phases on the LO common mode
vlop lo_open_p locm dc 0 sin(0 {lo_gate_amplitude} {lo_frequency})
vlon lo_open_n locm dc 0 sin(0 {-lo_gate_amplitude} {lo_frequency})
rlop lo_open_p lop {source_resistance}
rlon lo_open_n lon {source_resistance}

* IF load of the specification
rif outp outn {if_load_resistance}
cifp outp 0 {if_load_capacitance}
cifn outn 0 {if_load_capacitance}

* Start the tail mirror's reference inside the supply
.nodeset v(iref)=0.6

.control
set num_threads=1

* Use KLU, because the sparse solver takes over 10 minutes on the RC-extracted tail mirror, and both gave the same
* figures. KLU finds no operating point at ss_cold there unless every node has 1 Tohm to ground, which moves BIAS by 0.1 mV.
option klu
option rshunt=1e12

* Solve the operating point and keep every device's bias for the headroom script
op
show n : ids gm gmb gds vds vgs cdd css cgg cjd cjs cgdol cgsol > gilbert_devices.txt
let bias_v = v(xg.bias)
let tail_v = v(xg.tail)
let source_v = v(xg.sa)
let lo_cm_v = v(lop)
let rf_cm_v = v(rfgp)
echo bias_v = $&bias_v
echo tail_v = $&tail_v
echo source_v = $&source_v
echo lo_cm_v = $&lo_cm_v
echo rf_cm_v = $&rf_cm_v

* Run two IF periods and keep the last on a 4 ps grid
let start = 1 / if_frequency
let stop = 2 / if_frequency
tran 4p $&stop $&start 4p
linearize
let period = 1 / if_frequency
let t = time
let last = length(t) - 1
let span = t[last] - t[0]
if abs(span - period) > 1p
  echo error: the window is not one IF period
  quit 1
end

* Take one Fourier sum for each tone over the window
let if_diff = v(outp) - v(outn)
let rf_diff = v(rfp) - v(rfn)
let lo_diff = v(lop) - v(lon)
let w_if = 2 * pi * if_frequency
let w_rf = 2 * pi * rf_frequency
let w_lo = 2 * pi * lo_frequency
let c_if = integ(if_diff * cos(w_if * t))
let s_if = integ(if_diff * sin(w_if * t))
let c_rf = integ(rf_diff * cos(w_rf * t))
let s_rf = integ(rf_diff * sin(w_rf * t))
let c_lo = integ(lo_diff * cos(w_lo * t))
let s_lo = integ(lo_diff * sin(w_lo * t))
let c_leak = integ(if_diff * cos(w_lo * t))
let s_leak = integ(if_diff * sin(w_lo * t))
let if_amplitude = 2 / period * sqrt(c_if[last]^2 + s_if[last]^2)
let rf_pin_amplitude = 2 / period * sqrt(c_rf[last]^2 + s_rf[last]^2)
let lo_pin_amplitude = 2 / period * sqrt(c_lo[last]^2 + s_lo[last]^2)
let lo_leak = 2 / period * sqrt(c_leak[last]^2 + s_leak[last]^2)
let if_phase_deg = 180 / pi * ph(c_if[last] - j(s_if[last]))
if rf_pin_amplitude < 1e-6 | lo_pin_amplitude < 1e-3
  echo error: no RF or LO tone at the pins
  quit 1
end

* Take the means over the window
let supply = integ(-i(vdd))
let common = integ((v(outp) + v(outn)) / 2)
let supply_current_ma = 1e3 * supply[last] / period
let if_cm_error_mv = 1e3 * (common[last] / period - target_cm)

* Report the figures; a leak below 1 fV counts as 1 fV
let conversion_gain_db = 20 * log10(if_amplitude / rf_pin_amplitude)
let lo_if_isolation_db = 20 * log10(lo_pin_amplitude / max(lo_leak, 1e-15))
let lo_gate_vpd = lo_pin_amplitude
let rf_pin_vpd = rf_pin_amplitude
echo conversion_gain_db = $&conversion_gain_db
echo lo_if_isolation_db = $&lo_if_isolation_db
echo supply_current_ma = $&supply_current_ma
echo if_cm_error_mv = $&if_cm_error_mv
echo lo_gate_vpd = $&lo_gate_vpd
echo rf_pin_vpd = $&rf_pin_vpd
echo if_phase_deg = $&if_phase_deg
.endc
