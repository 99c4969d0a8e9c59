helquad limiter alone, 40 mV and 20 mV at the first gate
.param freq=2.442e9

* supplies, one a limiter so each current can be read
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}
vdde vdde 0 {vdd}

* Each source sits behind the filter's output impedance at 2.442 GHz,
* 1.83 kohm in parallel with 37 fF. Amplitudes are set from an AC run.
vsa sa 0 sin(0 0.05 {freq}) ac 1
vsb sb 0 sin(0 0.05 {freq})
vsc sc 0 sin(0 0.025 {freq})
rsa sa ina 1.83k
csa ina 0 37f
rsb sb inb 1.83k
csb inb 0 37f
rsc sc inc 1.83k
csc inc 0 37f
rsd sa ind 1.83k
csd ind 0 37f

* Signoff inlines only the listed cells that a deck instantiates, so an
* unpowered core is placed to bring in the limiter's subcircuits.
xcore 0 0 0 0 0 0 0 0 0 helquad_core

* 40 mV, 40 mV + 1 dB and 20 mV at the gate
xa vdda 0 ina outa helquad_limiter
xb vddb 0 inb outb helquad_limiter
xc vddc 0 inc outc helquad_limiter

* 40 mV with 1 mV at the first DC-coupled interface (inverter 2 to 3)
xdf vddd 0 ind dd dd helquad_limiter_front
xds vddd 0 dd o2d o2d helquad_limiter_second
voff o2d o2do dc 1m
xdc vddd 0 o2do outd helquad_limiter_chain

* Undriven copy for the gate capacitances and idle current. The sense
* source reads the current through the second coupling capacitor.
vse ine 0 dc 0 ac 1
xef vdde 0 ine de de helquad_limiter_front
vsense de dse dc 0
xes vdde 0 dse o2e o2e helquad_limiter_second
xec vdde 0 o2e oute helquad_limiter_chain

* Drawn gate wiring, the worst of the four limiters in doc/core_wiring.md
* (section Limiter gates), and the power-down park nfet's 0.5 fF on gate 2
.param g1_ground=3.174f g1_miller=0.633f g1_parallel=0.383f
.param g2_ground=3.079f g2_miller=0.595f g2_parallel=0.351f park=0.5f
cg1 xef.gate 0 {g1_ground}
cg1m xef.gate de {g1_miller}
cg1p ine xef.gate {g1_parallel}
cg2 xes.gate 0 {g2_ground + park}
cg2m xes.gate o2e {g2_miller}
cg2p dse xes.gate {g2_parallel}

cla outa 0 30f
clb outb 0 30f
clc outc 0 30f
cld outd 0 30f
cle oute 0 30f

.save v(sa) v(sc) v(ina) v(inb) v(inc) v(outa) v(outb) v(outc) v(outd)
+ v(xa.xfront.gate) v(xc.xfront.gate) v(xa.xsecond.gate) v(xc.xsecond.gate)
+ v(xa.xchain.o4) v(xc.xchain.o4) v(ine) v(xef.gate) v(dse) v(xes.gate)
+ i(vdda) i(vdde) i(vse) i(vsense)
* The second loop sets the duty cycle within about 9 ns at ss_cold, so
* edges are read over 12 whole cycles from 12 ns.
.tran 1p 17.5n 0 1p

.control
let f = 2.442e9
let w = 2*pi*f

* small signal at f0, 3 f0 and 5 f0
ac lin 5 2.442e9 12.21e9

* set the source amplitudes from the gain to the first gate
let gain = mag(v(xa.xfront.gate)[0])
let amp40 = 0.04/gain
let amp45 = amp40*10^(1/20)
let amp20 = amp40/2

* transfer from the limiter input to inverter 2's gate
let transfer = v(xa.xsecond.gate)/v(ina)
let transfer_f0_db = db(transfer[0])
let transfer_3f0_db = db(transfer[2])
let transfer_5f0_db = db(transfer[4])
let transfer_f0_deg = 180/pi*ph(transfer[0])
let transfer_3f0_deg = 180/pi*ph(transfer[2])
let transfer_5f0_deg = 180/pi*ph(transfer[4])

* coupling capacitors over the gates that they drive, Miller included
let current1 = -i(vse)[0]
let current2 = i(vsense)[0]
let coupling1 = imag(current1/(v(ine)[0] - v(xef.gate)[0]))/w
let gate1 = imag(current1/v(xef.gate)[0])/w
let coupling2 = imag(current2/(v(dse)[0] - v(xes.gate)[0]))/w
let gate2 = imag(current2/v(xes.gate)[0])/w
let coupling1_ff = 1e15*coupling1
let coupling2_ff = 1e15*coupling2
let gate1_ff = 1e15*gate1
let gate2_ff = 1e15*gate2
let coupling1_ratio = coupling1/gate1
let coupling2_ratio = coupling2/gate2
let coupling_ratio_least = coupling1_ratio
if coupling2_ratio < coupling1_ratio
  let coupling_ratio_least = coupling2_ratio
end

echo "transfer_f0_db = $&transfer_f0_db"
echo "transfer_f0_deg = $&transfer_f0_deg"
echo "transfer_3f0_db = $&transfer_3f0_db"
echo "transfer_3f0_deg = $&transfer_3f0_deg"
echo "transfer_5f0_db = $&transfer_5f0_db"
echo "transfer_5f0_deg = $&transfer_5f0_deg"
echo "coupling1_ff = $&coupling1_ff"
echo "coupling2_ff = $&coupling2_ff"
echo "gate1_ff = $&gate1_ff"
echo "gate2_ff = $&gate2_ff"
echo "coupling1_ratio = $&coupling1_ratio"
echo "coupling2_ratio = $&coupling2_ratio"
echo "coupling_ratio_least = $&coupling_ratio_least"
echo "progress: source amplitude $&amp40 V for 40 mV at the first gate"
alter @vsa[sin] = [ 0 $&amp40 2.442e9 ]
alter @vsb[sin] = [ 0 $&amp45 2.442e9 ]
alter @vsc[sin] = [ 0 $&amp20 2.442e9 ]
run
let vsup = @vdda[dc]
let half = vsup/2
let period = 1/f
let cycles = 12
let tstart = 12e-9
let tstop = tstart + cycles*period
echo "progress: tran done, reading $&cycles cycles from $&tstart"

* gate amplitudes and stage swings
meas tran front_pp pp v(xa.xfront.gate) from=$&tstart to=$&tstop
meas tran front_20_pp pp v(xc.xfront.gate) from=$&tstart to=$&tstop
meas tran second_pp pp v(xa.xsecond.gate) from=$&tstart to=$&tstop
meas tran second_20_pp pp v(xc.xsecond.gate) from=$&tstart to=$&tstop
meas tran stage4_pp pp v(xa.xchain.o4) from=$&tstart to=$&tstop
meas tran stage4_20_pp pp v(xc.xchain.o4) from=$&tstart to=$&tstop
meas tran out_pp pp v(outa) from=$&tstart to=$&tstop
let gate_mv = 500*front_pp
let gate_20_mv = 500*front_20_pp
let gate2_mv = 500*second_pp
let gate2_20_mv = 500*second_20_pp
let stage4_swing_pct = 100*stage4_pp/vsup
let stage4_swing_20_pct = 100*stage4_20_pp/vsup
let out_swing_pct = 100*out_pp/vsup

* Edge shifts for 1 dB more input and for 1 mV of offset. Each output edge
* is taken against its own input's crossing, as the core bench takes it.
let sum_rise_db = 0
let sum_fall_db = 0
let sum_rise_mv = 0
let sum_fall_mv = 0
let k = 1
while k <= cycles
  meas tran rise_base when v(outa)=half rise=$&k from=$&tstart
  meas tran fall_base when v(outa)=half fall=$&k from=$&tstart
  let near_rise = rise_base - period/4
  let near_fall = fall_base - period/4
  meas tran rise_loud when v(outb)=half rise=1 from=$&near_rise
  meas tran fall_loud when v(outb)=half fall=1 from=$&near_fall
  meas tran rise_offset when v(outd)=half rise=1 from=$&near_rise
  meas tran fall_offset when v(outd)=half fall=1 from=$&near_fall
  let early_rise = rise_base - 0.75*period
  let early_fall = fall_base - 0.75*period
  meas tran input_fall_base when v(ina)=0 fall=1 from=$&early_rise
  meas tran input_rise_base when v(ina)=0 rise=1 from=$&early_fall
  let near_input_fall = input_fall_base - period/4
  let near_input_rise = input_rise_base - period/4
  meas tran input_fall_loud when v(inb)=0 fall=1 from=$&near_input_fall
  meas tran input_rise_loud when v(inb)=0 rise=1 from=$&near_input_rise
  let sum_rise_db = sum_rise_db + (rise_base - input_fall_base) - (rise_loud - input_fall_loud)
  let sum_fall_db = sum_fall_db + (fall_base - input_rise_base) - (fall_loud - input_rise_loud)
  let sum_rise_mv = sum_rise_mv + (rise_offset - rise_base)
  let sum_fall_mv = sum_fall_mv + (fall_offset - fall_base)
  unlet rise_base fall_base rise_loud fall_loud rise_offset fall_offset
  unlet input_fall_base input_rise_base input_fall_loud input_rise_loud
  let k = k + 1
end

* Delay, modulo one period, at 40 mV and 20 mV. Five inversions put the
* falling output after the rising input.
meas tran source_rise when v(sa)=0 rise=1 from=$&tstart
meas tran output_fall when v(outa)=half fall=1 from=$&source_rise
meas tran source_20_rise when v(sc)=0 rise=1 from=$&tstart
meas tran output_20_fall when v(outc)=half fall=1 from=$&source_20_rise
let delay_ps = 1e12*(output_fall - source_rise)
let delay_20_ps = 1e12*(output_20_fall - source_20_rise)

* Positive AM-to-PM means that the larger input switches earlier. The
* duty part cancels in a differential crossing, so it is kept apart.
let ampm_deg_per_db = 360*f*(sum_rise_db + sum_fall_db)/(2*cycles)
let ampm_duty_deg_per_db = 360*f*(sum_rise_db - sum_fall_db)/(2*cycles)
let offset_ps_per_mv = 1e12*(sum_rise_mv - sum_fall_mv)/(2*cycles)
let offset_common_ps_per_mv = 1e12*(sum_rise_mv + sum_fall_mv)/(2*cycles)

* fundamental from the limiter input to inverter 2's gate at 40 mV, over whole cycles
linearize v(ina) v(xa.xsecond.gate)
let f = tran1.f
let tstart = tran1.tstart
let tstop = tran1.tstop
let window = (time ge tstart)*(time lt tstop)
let cosine = cos(2*pi*f*time)
let sine = sin(2*pi*f*time)
let input_re = mean(v(ina)*cosine*window)
let input_im = -mean(v(ina)*sine*window)
let second_re = mean(v(xa.xsecond.gate)*cosine*window)
let second_im = -mean(v(xa.xsecond.gate)*sine*window)
let transfer_large = (second_re + j(second_im))/(input_re + j(input_im))
let transfer_f0_large_db = db(transfer_large)
let transfer_f0_large_deg = 180/pi*ph(transfer_large)
echo "transfer_f0_large_db = $&transfer_f0_large_db"
echo "transfer_f0_large_deg = $&transfer_f0_large_deg"
setplot tran1

* supply current while running and idle
meas tran running_current avg i(vdda) from=$&tstart to=$&tstop
meas tran idle_current avg i(vdde) from=$&tstart to=$&tstop
let limiter_ma = -1000*running_current
let idle_ma = -1000*idle_current

echo "gate_mv = $&gate_mv"
echo "gate_20_mv = $&gate_20_mv"
echo "gate2_mv = $&gate2_mv"
echo "gate2_20_mv = $&gate2_20_mv"
echo "stage4_swing_pct = $&stage4_swing_pct"
echo "stage4_swing_20_pct = $&stage4_swing_20_pct"
echo "out_swing_pct = $&out_swing_pct"
echo "delay_ps = $&delay_ps"
echo "delay_20_ps = $&delay_20_ps"
echo "ampm_deg_per_db = $&ampm_deg_per_db"
echo "ampm_duty_deg_per_db = $&ampm_duty_deg_per_db"
echo "offset_ps_per_mv = $&offset_ps_per_mv"
echo "offset_common_ps_per_mv = $&offset_common_ps_per_mv"
echo "limiter_ma = $&limiter_ma"
echo "idle_ma = $&idle_ma"
.endc
.end
