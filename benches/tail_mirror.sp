Tail mirror output sweep
* IREF comes from an ideal 25 uA source on VDD, one cell's half of the block's IBIAS, which stands for the
* chip's bias generator. B stays on the cell's own node.
* drawn must equal output * fingers / (reference * reference_fingers) of the tail_mirror cell in
* design/iq_downconverter.toml.

.param ireference = 25u
.csparam ireference = {ireference}
.csparam supply = {vdd}

vdd vdd 0 {vdd}
iref vdd iref {ireference}
vout out 0 0
xdut iref b out 0 tail_mirror

* Start the operating point with IREF inside the supply; from zero the rppd model can settle on a solution of -1e15 V
.nodeset v(iref)=0.6

.control
set num_threads=1
let drawn = 90

* Sweep OUT in 2.5 mV steps, so that 0.4 V and 0.6 V are points 160 and 240
dc vout 0 $&supply 2.5m
let sweep = v(out)
let iout = -i(vout)
let miss = abs(sweep[160] - 0.4) + abs(sweep[240] - 0.6)
if miss > 1u
  echo error: the sweep does not pass through 0.4 V and 0.6 V at points 160 and 240
  quit 1
end
let i04 = iout[160]
let i06 = iout[240]

* Refuse an operating point off the rails or a current that is not sunk
let gate = v(iref)
if gate[160] < 0 | gate[160] > supply | gate[240] < 0 | gate[240] > supply | i04 <= 0 | i06 <= 0
  echo error: the operating point is off the rails or OUT sinks no current
  quit 1
end

* Report the ratio at 0.4 V against the drawn ratio
let ratio = i04 / ireference
let ratio_error_pct = 100 * (ratio / drawn - 1)
echo ratio = $&ratio
echo ratio_error_pct = $&ratio_error_pct

* Find the lowest OUT from which IOUT stays within 2 % of its value at 0.6 V. A current that never
* leaves that band below 0.6 V fails the measure, which prints no figure rather than 0.
let band = 0.02 * i06 - abs(iout - i06)
meas dc least_vout when band=0 rise=last from=0 to=0.6
.endc

.end
