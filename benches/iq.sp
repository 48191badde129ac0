I/Q down-converter conversion gain, I/Q balance, LO-to-IF isolation and core current
* The block is driven as the specification sets: the RF and the LO each as two opposite phases behind
* source_resistance on each pin, AC-coupled on chip, and if_load_resistance across each IF pair with
* if_load_capacitance from each IF pin to ground. The 50 uA IBIAS reference comes from an ideal source on a supply
* of its own, so that the current from VDD is the core current.
* The transient starts from the operating point with the RF and the LO at their crossings and runs `periods` IF
* periods at an 8 ps step. Every tone is a multiple of the IF, so each IF period holds whole cycles of all of them.
* The figures come from Fourier sums over the last IF period, and the same sums over the period before it are
* printed as well, so that benches/iq_post.py can show that the window has settled.
* benches/iq_post.py turns the I and Q phasors into the phase error, the gain error and the image rejection, and
* gives the least headroom of the bias network and of each tail mirror from the operating point.

.param ibias = 50u
.param periods = 4
.csparam if_frequency = {if_frequency}
.csparam rf_frequency = {rf_frequency}
.csparam lo_frequency = {lo_frequency}
.csparam periods = {periods}

* Block
xdut rfp rfn lop lon ifip ifin ifqp ifqn ibias vdd 0 iq_downconverter

* Supplies and the reference current
vdd vdd 0 {vdd}
vbias supply_bias 0 {vdd}
iibias supply_bias ibias {ibias}

* RF and LO through the source resistance, each pin in opposite phase
vrfp rf_open_p 0 dc 0 sin(0 {rf_amplitude} {rf_frequency})
vrfn rf_open_n 0 dc 0 sin(0 {-rf_amplitude} {rf_frequency})
rrfp rf_open_p rfp {source_resistance}
rrfn rf_open_n rfn {source_resistance}
vlop lo_open_p 0 dc 0 sin(0 {lo_amplitude} {lo_frequency})
vlon lo_open_n 0 dc 0 sin(0 {-lo_amplitude} {lo_frequency})
rlop lo_open_p lop {source_resistance}
rlon lo_open_n lon {source_resistance}

* IF load of the specification on each output pair
rifi ifip ifin {if_load_resistance}
cifip ifip 0 {if_load_capacitance}
cifin ifin 0 {if_load_capacitance}
rifq ifqp ifqn {if_load_resistance}
cifqp ifqp 0 {if_load_capacitance}
cifqn ifqn 0 {if_load_capacitance}

* Start the tail reference inside the supply
.nodeset v(ibias)=0.6

.control
set num_threads=1

* Use KLU with 1 Tohm on every node, as the gilbert bench does for the RC-extracted tail mirrors
option klu
option rshunt=1e12

* Report the bias network's levels at the operating point, and keep every device's bias for the headroom
op
show n : ids gm gds vds vgs > iq_devices.txt
let vref_v = v(xdut.vref)
let rf_cm_v = v(xdut.rfcm)
let lo_cm_v = v(xdut.locm)
let tail_v = v(xdut.xi.tail)
echo vref_v = $&vref_v
echo rf_cm_v = $&rf_cm_v
echo lo_cm_v = $&lo_cm_v
echo tail_v = $&tail_v

* Keep the last two IF periods on an 8 ps grid
let period = 1 / if_frequency
let stop = periods * period
let start = stop - 2 * period
tran 8p $&stop $&start 8p
linearize
let period = 1 / if_frequency
let t = time
let last = length(t) - 1
let middle = last / 2
if abs(t[last] - t[0] - 2 * period) > 1p | abs(t[middle] - t[0] - period) > 1p
  echo error: the window is not two IF periods split at its middle sample
  quit 1
end

* Take each Fourier sum as a running integral, so that one vector gives both periods
let w_if = 2 * pi * if_frequency
let w_rf = 2 * pi * rf_frequency
let w_lo = 2 * pi * lo_frequency
let i_diff = v(ifip) - v(ifin)
let q_diff = v(ifqp) - v(ifqn)
let rf_diff = v(rfp) - v(rfn)
let lo_diff = v(lop) - v(lon)
let c_i = integ(i_diff * cos(w_if * t))
let s_i = integ(i_diff * sin(w_if * t))
let c_q = integ(q_diff * cos(w_if * t))
let s_q = integ(q_diff * sin(w_if * t))
let c_rf = integ(rf_diff * cos(w_rf * t))
let s_rf = integ(rf_diff * sin(w_rf * t))
let c_lo = integ(lo_diff * cos(w_lo * t))
let s_lo = integ(lo_diff * sin(w_lo * t))
let c_i_leak = integ(i_diff * cos(w_lo * t))
let s_i_leak = integ(i_diff * sin(w_lo * t))
let c_q_leak = integ(q_diff * cos(w_lo * t))
let s_q_leak = integ(q_diff * sin(w_lo * t))
let i_gate_diff = v(xdut.loip) - v(xdut.loin)
let q_gate_diff = v(xdut.loqp) - v(xdut.loqn)
let c_i_gate = integ(i_gate_diff * cos(w_lo * t))
let s_i_gate = integ(i_gate_diff * sin(w_lo * t))
let c_q_gate = integ(q_gate_diff * cos(w_lo * t))
let s_q_gate = integ(q_gate_diff * sin(w_lo * t))
let supply = integ(-i(vdd))
let cm_i = integ((v(ifip) + v(ifin)) / 2 - v(xdut.vref))
let cm_q = integ((v(ifqp) + v(ifqn)) / 2 - v(xdut.vref))

* Split each sum into the earlier and the last period
let norm = 2 / period
let c_i_last = c_i[last] - c_i[middle]
let s_i_last = s_i[last] - s_i[middle]
let c_q_last = c_q[last] - c_q[middle]
let s_q_last = s_q[last] - s_q[middle]
let i_amplitude = norm * sqrt(c_i_last^2 + s_i_last^2)
let q_amplitude = norm * sqrt(c_q_last^2 + s_q_last^2)
let i_phase_deg = 180 / pi * ph(c_i_last - j(s_i_last))
let q_phase_deg = 180 / pi * ph(c_q_last - j(s_q_last))
let i_amplitude_before = norm * sqrt(c_i[middle]^2 + s_i[middle]^2)
let q_amplitude_before = norm * sqrt(c_q[middle]^2 + s_q[middle]^2)
let i_phase_deg_before = 180 / pi * ph(c_i[middle] - j(s_i[middle]))
let q_phase_deg_before = 180 / pi * ph(c_q[middle] - j(s_q[middle]))
let rf_pin_amplitude = norm * sqrt((c_rf[last] - c_rf[middle])^2 + (s_rf[last] - s_rf[middle])^2)
let lo_pin_amplitude = norm * sqrt((c_lo[last] - c_lo[middle])^2 + (s_lo[last] - s_lo[middle])^2)
let rf_pin_amplitude_before = norm * sqrt(c_rf[middle]^2 + s_rf[middle]^2)
let i_gate_vpd = norm * sqrt((c_i_gate[last] - c_i_gate[middle])^2 + (s_i_gate[last] - s_i_gate[middle])^2)
let q_gate_vpd = norm * sqrt((c_q_gate[last] - c_q_gate[middle])^2 + (s_q_gate[last] - s_q_gate[middle])^2)
let i_leak = norm * sqrt((c_i_leak[last] - c_i_leak[middle])^2 + (s_i_leak[last] - s_i_leak[middle])^2)
let q_leak = norm * sqrt((c_q_leak[last] - c_q_leak[middle])^2 + (s_q_leak[last] - s_q_leak[middle])^2)
if rf_pin_amplitude < 1e-6 | lo_pin_amplitude < 1e-3
  echo error: no RF or LO tone at the pins
  quit 1
end
if i_amplitude < 1e-6 | q_amplitude < 1e-6
  echo error: no IF tone on the I or Q output
  quit 1
end

* Take the lower channel's gain and the worse pair's leak; a leak below 1 fV counts as 1 fV
let gain_i_db = 20 * log10(i_amplitude / rf_pin_amplitude)
let gain_q_db = 20 * log10(q_amplitude / rf_pin_amplitude)
let conversion_gain_db = min(gain_i_db, gain_q_db)
let gain_i_db_before = 20 * log10(i_amplitude_before / rf_pin_amplitude_before)
let gain_q_db_before = 20 * log10(q_amplitude_before / rf_pin_amplitude_before)
let conversion_gain_db_before = min(gain_i_db_before, gain_q_db_before)
let leak = max(i_leak, q_leak)
let lo_if_isolation_db = 20 * log10(lo_pin_amplitude / max(leak, 1e-15))
let lo_if_isolation_i_db = 20 * log10(lo_pin_amplitude / max(i_leak, 1e-15))
let lo_if_isolation_q_db = 20 * log10(lo_pin_amplitude / max(q_leak, 1e-15))
let core_current_ma = 1e3 * (supply[last] - supply[middle]) / period
let i_cm_error_mv = 1e3 * (cm_i[last] - cm_i[middle]) / period
let q_cm_error_mv = 1e3 * (cm_q[last] - cm_q[middle]) / period

* Report the figures of the last period, then those of the period before it
echo conversion_gain_db = $&conversion_gain_db
echo gain_i_db = $&gain_i_db
echo gain_q_db = $&gain_q_db
echo lo_if_isolation_db = $&lo_if_isolation_db
echo lo_if_isolation_i_db = $&lo_if_isolation_i_db
echo lo_if_isolation_q_db = $&lo_if_isolation_q_db
echo core_current_ma = $&core_current_ma
echo lo_pin_vpd = $&lo_pin_amplitude
echo rf_pin_vpd = $&rf_pin_amplitude
echo i_gate_vpd = $&i_gate_vpd
echo q_gate_vpd = $&q_gate_vpd
echo i_amplitude = $&i_amplitude
echo i_phase_deg = $&i_phase_deg
echo q_amplitude = $&q_amplitude
echo q_phase_deg = $&q_phase_deg
echo conversion_gain_db_before = $&conversion_gain_db_before
echo i_amplitude_before = $&i_amplitude_before
echo i_phase_deg_before = $&i_phase_deg_before
echo q_amplitude_before = $&q_amplitude_before
echo q_phase_deg_before = $&q_phase_deg_before
echo i_cm_error_mv = $&i_cm_error_mv
echo q_cm_error_mv = $&q_cm_error_mv
.endc

.end
