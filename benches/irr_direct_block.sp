Direct image rejection of the I/Q down-converter with ideal IF recombination
* Cross-check of the iq bench's computed image rejection on the block itself. The block is driven as in the iq
* bench, through its own polyphase and bias network. The deck runs the RF tone and then the image tone at the same
* amplitude, and prints the recombined IF amplitude of each and their ratio as irr_direct_db. The I and Q phasors
* of the RF run go to benches/irr_direct_post.py, which prints the computed IRR beside it.
* The recombination delays IFQP - IFQN by a quarter IF period on an ideal lossless line and subtracts it from
* IFIP - IFIN, as benches/irr_direct.sp does. With I leading Q by 90 degrees the RF adds and the image cancels.

.param ibias = 50u
.param periods = 4
.param line_delay = {0.25 / if_frequency}
.csparam if_frequency = {if_frequency}
.csparam rf_frequency = {rf_frequency}
.csparam lo_frequency = {lo_frequency}
.csparam rf_amplitude = {rf_amplitude}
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

* Ideal IF recombination: Q delayed by a quarter IF period, subtracted from I
eqline qline 0 ifqp ifqn 1
tqline qline 0 qdelayed 0 z0=50 td={line_delay}
rqline qdelayed 0 50
bsum ifsum 0 v = v(ifip) - v(ifin) - v(qdelayed)

* Start the tail reference inside the supply
.nodeset v(ibias)=0.6

.control
set num_threads=1
option klu
option rshunt=1e12

let period = 1 / if_frequency
let stop = periods * period
let start = stop - period
let image_frequency = lo_frequency - if_frequency
let rf_negative = -rf_amplitude

* Run the RF tone and keep the last IF period on an 8 ps grid
tran 8p $&stop $&start 8p
linearize
let period = 1 / if_frequency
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
tran 8p $&stop $&start 8p
linearize
let period = 1 / if_frequency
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
