helquad filter resistor and MIM unit mismatch

* Each unit holds one filter leg's resistor and one capacitor unit, each
* driven by a 1 A AC current, so the node voltage reads its impedance.
.subckt unit vss
ires vss res dc 0 ac 1
xres res vss vss sky130_fd_pr__res_high_po w=2.85 l=11.96 $ one filter leg, as helquad_ppf draws it
icap vss cap dc 0 ac 1
rcap cap vss 1e12 $ DC path for the floating plate only
xcap cap vss sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81 $ the filter's unit
.ends unit

* five units a group
.subckt group vss
xu1 vss unit
xu2 vss unit
xu3 vss unit
xu4 vss unit
xu5 vss unit
.ends group

* 30 units a run
xg1 0 group
xg2 0 group
xg3 0 group
xg4 0 group
xg5 0 group
xg6 0 group

.control
* 1 MHz keeps the substrate capacitance out of R and the 1 Tohm path out of C
ac lin 1 1e6 1e6
let groups = 6
let units = 5
let count = groups*units
let scale = count/(count - 1)
let omega = 2*pi*1e6

* collect every unit's R in ohms and C in fF
let resistance = vector(count)
let capacitance = vector(count)
let index = 0
let g = 1
while g <= groups
  let u = 1
  while u <= units
    let resistance[index] = mag(v(xg{$&g}.xu{$&u}.res))
    let capacitance[index] = 1e15/(omega*mag(v(xg{$&g}.xu{$&u}.cap)))
    let index = index + 1
    let u = u + 1
  end
  let g = g + 1
end

* mean and relative sample sigma of each kind
let resistor_ohms = mean(resistance)
let capacitor_ff = mean(capacitance)
let resistor_sigma_pct = 100*sqrt(scale*mean((resistance - resistor_ohms)^2))/resistor_ohms
let capacitor_sigma_pct = 100*sqrt(scale*mean((capacitance - capacitor_ff)^2))/capacitor_ff
echo "progress: $&count units of each kind"

* Print nothing without mismatch. A run without samples has every unit
* equal and would read a sigma of zero.
if resistor_sigma_pct > 1e-6
  echo "resistor_ohms = $&resistor_ohms"
  echo "resistor_sigma_pct = $&resistor_sigma_pct"
  echo "capacitor_ff = $&capacitor_ff"
  echo "capacitor_sigma_pct = $&capacitor_sigma_pct"
else
  echo "no mismatch in this run, so no figure is printed"
end
.endc
.end
