Direct image rejection of two Gilbert cells with ideal IF recombination
* Cross-check of the error-sequence analysis. Two gilbert cells share the RF input and the tail reference. The I
* cell takes the LO at 0 and 180 degrees and the Q cell at 90 and 270 degrees plus lo_phase_error, from ideal
* sources at the drive and common mode of the gilbert bench, so that the IRR is finite. The deck runs the RF tone
* and then the image tone at the same amplitude, and prints the recombined IF amplitude of each and their ratio as
* irr_direct_db. The I and Q phasors of the RF run go to benches/irr_direct_post.py, which prints the computed IRR.
* The recombination delays IFQP - IFQN by a quarter IF period on an ideal lossless line, driven by an ideal
* source and terminated in its own impedance, and subtracts it from IFIP - IFIN. The line delays every frequency
* by the same time without loss or reflection, so at the IF it turns Q by exactly -90 degrees. With I leading Q by
* 90 degrees, as the project requires for RF above LO, the RF adds and the image cancels.
* The delayed Q in the window left the cell a quarter period before the I, so the transient runs three IF
* periods to keep the loops' start-up out of both. With two periods the delayed Q was 0.6 degree off its source.

.param ib = 6u
.param vref = 0.79
.param ibias = 25u
.param tail_ratio = 90
.param pair_fingers = 32
.param tail_target = 0.28
.param source_target = 0.55
.param quad_current = 0.145m
.param lo_gate_amplitude = 0.25
.param lo_phase_error = 3
.param q_lop_amplitude = {lo_gate_amplitude}
.param q_lon_amplitude = {-lo_gate_amplitude}
.param q_delay = {(270 - lo_phase_error) / 360 / lo_frequency}
.param line_delay = {0.25 / if_frequency}
.csparam if_frequency = {if_frequency}
.csparam lo_frequency = {lo_frequency}
.csparam rf_frequency = {rf_frequency}
.csparam rf_amplitude = {rf_amplitude}

* Cells
xi rfgp rfgn loip loin ifip ifin iref tg vref ibi vdd 0 gilbert
xq rfgp rfgn loqp loqn ifqp ifqn iref tg vref ibq vdd 0 gilbert

* Supplies
vdd vdd 0 {vdd}
vbias supply_bias 0 {vdd}

* Bias currents and the common-mode target. The two cells join their IBIAS and TG, as the block does, so that
* their four tail reference units take one source of both cells' share.
iref supply_bias iref {2 * ibias}
iibi supply_bias ibi {ib}
iibq supply_bias ibq {ib}
vvref vref 0 {vref}

* RF common mode from one pair finger at the pair's current density, as in the gilbert bench
irfcm supply_bias rfcm_diode {ibias * tail_ratio / pair_fingers}
xbench_rf rfcm_diode rfcm_diode rfcm_source 0 sg13_lv_nmos w=3u l=0.13u ng=1
vrfcm rfcm_source 0 {tail_target}
erfcm rfcm 0 rfcm_diode 0 1

* LO common mode from one quad finger at the crossing's current density, as in the gilbert bench
ilocm supply_bias locm_diode {quad_current / 8}
xbench_lo locm_diode locm_diode locm_source 0 sg13_lv_nmos w=3u l=0.13u ng=1
vlocm locm_source 0 {source_target}
elocm locm 0 locm_diode 0 1

* RF through the source resistance, AC-coupled and biased through rppd, moved to the image by the second run
vrfp rf_open_p 0 dc 0 sin(0 {rf_amplitude} {rf_frequency})
vrfn rf_open_n 0 dc 0 sin(0 {-rf_amplitude} {rf_frequency})
rrfp rf_open_p rfp {source_resistance}
rrfn rf_open_n rfn {source_resistance}
xcouple_p rfp rfgp cap_cmim w=40u l=40u
xcouple_n rfn rfgn cap_cmim w=40u l=40u
xbias_p rfcm rfgp 0 rppd w=1u l=40u b=0
xbias_n rfcm rfgn 0 rppd w=1u l=40u b=0

* Four LO phases on the LO common mode, Q ahead of I
* The Q phases start from their crossing after q_delay, 270 degrees less the error, rather than at t = 0 with
* a phase of their own. Every quad then starts from the operating point at its LO crossing, so that the I and Q
* cells settle alike, where Q starting near its peak left 0.1 degree of drift between the second and third
* IF periods.
vloip lo_open_ip locm dc 0 sin(0 {lo_gate_amplitude} {lo_frequency})
vloin lo_open_in locm dc 0 sin(0 {-lo_gate_amplitude} {lo_frequency})
vloqp lo_open_qp locm dc 0 sin(0 {q_lop_amplitude} {lo_frequency} {q_delay})
vloqn lo_open_qn locm dc 0 sin(0 {q_lon_amplitude} {lo_frequency} {q_delay})
rloip lo_open_ip loip {source_resistance}
rloin lo_open_in loin {source_resistance}
rloqp lo_open_qp loqp {source_resistance}
rloqn lo_open_qn loqn {source_resistance}

* IF load of the specification on each output pair
rifi ifip ifin {if_load_resistance}
cifip ifip 0 {if_load_capacitance}
cifin ifin 0 {if_load_capacitance}
rifq ifqp ifqn {if_load_resistance}
cifqp ifqp 0 {if_load_capacitance}
cifqn ifqn 0 {if_load_capacitance}

* Ideal IF recombination: Q delayed by a quarter IF period, subtracted from I
eqline qline 0 ifqp ifqn 1
tqline qline 0 qdelayed 0 z0=50 td={line_delay}
rqline qdelayed 0 50
bsum ifsum 0 v = v(ifip) - v(ifin) - v(qdelayed)

* Start the tail mirrors' joined reference inside the supply
.nodeset v(iref)=0.6

.control
set num_threads=1

* Use KLU with 1 Tohm on every node, as the gilbert bench does
option klu
option rshunt=1e12

let period = 1 / if_frequency
let start = 2 * period
let stop = 3 * period
let image_frequency = lo_frequency - if_frequency
let rf_negative = -rf_amplitude

* Run the RF tone and keep the last IF period on a 4 ps grid
tran 4p $&stop $&start 4p
linearize
let t = time
let last = length(t) - 1
if abs(t[last] - t[0] - period) > 1p
  echo error: the window is not one IF period
  quit 1
end

* Take one Fourier sum at the IF for I, Q and their recombination
let w_if = 2 * pi * if_frequency
let c_i = integ((v(ifip) - v(ifin)) * cos(w_if * t))
let s_i = integ((v(ifip) - v(ifin)) * sin(w_if * t))
let c_q = integ((v(ifqp) - v(ifqn)) * cos(w_if * t))
let s_q = integ((v(ifqp) - v(ifqn)) * sin(w_if * t))
let c_sum = integ(v(ifsum) * cos(w_if * t))
let s_sum = integ(v(ifsum) * sin(w_if * t))
let i_amplitude = 2 / period * sqrt(c_i[last]^2 + s_i[last]^2)
let q_amplitude = 2 / period * sqrt(c_q[last]^2 + s_q[last]^2)
let i_phase_deg = 180 / pi * ph(c_i[last] - j(s_i[last]))
let q_phase_deg = 180 / pi * ph(c_q[last] - j(s_q[last]))
let rf_sum_amplitude = 2 / period * sqrt(c_sum[last]^2 + s_sum[last]^2)
if i_amplitude < 1e-6 | q_amplitude < 1e-6
  echo error: no IF tone on the I or Q output in the RF run
  quit 1
end
echo i_amplitude = $&i_amplitude
echo i_phase_deg = $&i_phase_deg
echo q_amplitude = $&q_amplitude
echo q_phase_deg = $&q_phase_deg
echo rf_sum_amplitude = $&rf_sum_amplitude
set rf_sum = $&rf_sum_amplitude

* Move both RF sources to the image at the same amplitude and run again
alter @vrfp[sin] = [ 0 $&rf_amplitude $&image_frequency ]
alter @vrfn[sin] = [ 0 $&rf_negative $&image_frequency ]
tran 4p $&stop $&start 4p
linearize
let t = time
let last = length(t) - 1
if abs(t[last] - t[0] - period) > 1p
  echo error: the window of the image run is not one IF period
  quit 1
end
let w_if = 2 * pi * if_frequency
let c_i = integ((v(ifip) - v(ifin)) * cos(w_if * t))
let s_i = integ((v(ifip) - v(ifin)) * sin(w_if * t))
let c_sum = integ(v(ifsum) * cos(w_if * t))
let s_sum = integ(v(ifsum) * sin(w_if * t))
let image_i_amplitude = 2 / period * sqrt(c_i[last]^2 + s_i[last]^2)
let image_sum_amplitude = 2 / period * sqrt(c_sum[last]^2 + s_sum[last]^2)
if image_i_amplitude < 1e-6
  echo error: no IF tone on the I output in the image run
  quit 1
end

* Report the direct IRR, counting a residue below 1 fV as 1 fV
let irr_direct_db = 20 * log10($rf_sum / max(image_sum_amplitude, 1e-15))
echo image_i_amplitude = $&image_i_amplitude
echo image_sum_amplitude = $&image_sum_amplitude
echo irr_direct_db = $&irr_direct_db
.endc

.end
