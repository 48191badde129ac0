IF load resistance and output impedance
* 1 mA is sunk from each output with VDD on the supply, then VDD is held at AC ground and a
* 1 A AC current into OUTP reads its impedance in ohm.

.param iside = 1m
.csparam iside = {iside}
.csparam supply = {vdd}

vdd vdd 0 {vdd}
ip outp 0 dc {iside}
in outn 0 dc {iside}
iac 0 outp dc 0 ac 1
xdut outp outn vdd 0 if_load

.control
set num_threads=1

* Resistance of each side and their mismatch
op
let r_p = (supply - v(outp)) / iside
let r_n = (supply - v(outn)) / iside
let mismatch_pct = 100 * (r_p - r_n) / (0.5 * (r_p + r_n))
if r_p <= 0 | r_n <= 0
  echo error: an output is above VDD, so the load carries no current
  quit 1
end
echo r_p = $&r_p
echo r_n = $&r_n
echo mismatch_pct = $&mismatch_pct

* Impedance of OUTP at the IF and at the LO
ac lin 1 100meg 100meg
let z_if = mag(v(outp))
echo z_if = $&z_if
ac lin 1 5.6g 5.6g
let z_lo = mag(v(outp))
echo z_lo = $&z_lo
.endc

.end
