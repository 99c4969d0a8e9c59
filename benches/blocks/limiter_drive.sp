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

* 40 mV with 1 mV between inverters 1 and 2, for the offset sensitivity
xdf vddd 0 ind dd dd helquad_limiter_front
voff dd ddo dc 1m
xdc vddd 0 ddo outd helquad_limiter_chain

* undriven copy, for gate capacitance and idle current
vse ine 0 dc 0 ac 1
xe vdde 0 ine oute helquad_limiter

cla outa 0 30f
clb outb 0 30f
clc outc 0 30f
cld outd 0 30f
cle oute 0 30f

.save v(sa) v(outa) v(outb) v(outc) v(outd)
+ v(xa.xfront.gate) v(xb.xfront.gate) v(xc.xfront.gate) v(xe.xfront.gate) v(ine)
+ v(xa.xchain.o4) v(xc.xchain.o4) i(vdda) i(vdde) i(vse)
.tran 1p 9n 0 1p

.control
* set the source amplitudes from the small-signal gain to the gate
ac lin 1 2.442e9 2.442e9
let gain = mag(v(xa.xfront.gate))
let amp40 = 0.04/gain
let amp45 = amp40*10^(1/20)
let amp20 = amp40/2
let ratio = mag(v(xe.xfront.gate)/v(ine))
let cc_over_gate = ratio/(1 - ratio)
echo "cc_over_gate = $&cc_over_gate"
alter @vsa[sin] = [ 0 $&amp40 2.442e9 ]
alter @vsb[sin] = [ 0 $&amp45 2.442e9 ]
alter @vsc[sin] = [ 0 $&amp20 2.442e9 ]
echo "progress: source amplitude $&amp40 V for 40 mV"

run
let vsup = @vdda[dc]
let half = vsup/2
let tstart = 5e-9
let tstop = 9e-9
let f = 2.442e9

* gate amplitude and stage 4 swing
meas tran gpa pp v(xa.xfront.gate) from=$&tstart to=$&tstop
meas tran gpc pp v(xc.xfront.gate) from=$&tstart to=$&tstop
meas tran s4a pp v(xa.xchain.o4) from=$&tstart to=$&tstop
meas tran s4c pp v(xc.xchain.o4) from=$&tstart to=$&tstop
meas tran s5a pp v(outa) from=$&tstart to=$&tstop
let gate_mv = 500*gpa
let gate_20_mv = 500*gpc
let stage4_swing_pct = 100*s4a/vsup
let stage4_swing_20_pct = 100*s4c/vsup
let out_swing_pct = 100*s5a/vsup

* delay from source to output, its change for 1 dB and for 1 mV of offset
meas tran tsrc when v(sa)=0 rise=14
meas tran tfa when v(outa)=half fall=1 from=$&tsrc
meas tran tfb when v(outb)=half fall=1 from=$&tsrc
meas tran tfd when v(outd)=half fall=1 from=$&tsrc
meas tran tra when v(outa)=half rise=1 from=$&tfa
meas tran trd when v(outd)=half rise=1 from=$&tfd
let delay_ps = 1e12*(tfa - tsrc)
let ampm_deg_per_db = 360*f*(tfa - tfb)
let offset_ps_per_mv = 1e12*((trd - tra) - (tfd - tfa))/2

* supply current while running and idle
meas tran ia avg i(vdda) from=$&tstart to=$&tstop
meas tran ie avg i(vdde) from=$&tstart to=$&tstop
let limiter_ma = -1000*ia
let idle_ma = -1000*ie

echo "gate_mv = $&gate_mv"
echo "gate_20_mv = $&gate_20_mv"
echo "stage4_swing_pct = $&stage4_swing_pct"
echo "stage4_swing_20_pct = $&stage4_swing_20_pct"
echo "out_swing_pct = $&out_swing_pct"
echo "delay_ps = $&delay_ps"
echo "ampm_deg_per_db = $&ampm_deg_per_db"
echo "offset_ps_per_mv = $&offset_ps_per_mv"
echo "limiter_ma = $&limiter_ma"
echo "idle_ma = $&idle_ma"
.endc
.end
