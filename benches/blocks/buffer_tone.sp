helquad buffer at 2.442 GHz, amplitude, harmonics, bandwidth and input capacitance

.param f0=2.442e9

* supplies and reference
vsup vdd 0 {vdd}
vbufsup vdd buf_vdd 0
vbiassup vdd bias_vdd 0
iin bias_vdd iref 50u

* tank stand-in, 0.8 V peak differential through 10 Ohm a side
vtp tank_src_p 0 dc 0.9 ac 0.5 sin(0.9 0.4 {f0} 0 0 0)
vtn tank_src_n 0 dc 0.9 ac 0.5 180 sin(0.9 -0.4 {f0} 0 0 0)
rtp tank_src_p tank_p 10
rtn tank_src_n tank_n 10

* bias, with the VCO tail held at its typical level
vvco vco_tail 0 0.5
vtail tail_mon buf_tail 0
xbias bias_vdd 0 iref vco_tail buf_tail buf_vg ppf_ref helquad_bias

* buffer
xbuf buf_vdd 0 tank_p tank_n tail_mon buf_vg out_p out_n helquad_buffer

* filter input stand-in on each output
xlrp out_p load_p 0 sky130_fd_pr__res_high_po w=2.85 l=4.6
xlcp load_p 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xlrn out_n load_n 0 sky130_fd_pr__res_high_po w=2.85 l=4.6
xlcn load_n 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

.save v(tank_p) v(tank_n) v(out_p) v(out_n) v(xbuf.gate_p) v(xbuf.gate_n) v(tail_mon)
.save v(buf_vg) v(ppf_ref) i(vbufsup) i(vbiassup) i(vtail) i(vtp)
.save @m.xbias.xmbb.msky130_fd_pr__nfet_01v8[vdsat]

.control
let f0 = 2.442e9
let period = 1/f0
let t0 = 5*period
let t1 = 15*period
let span = t1 - t0

* small signal, differential drive
ac dec 40 10meg 40g
let gain = (v(out_p)-v(out_n))/(v(tank_p)-v(tank_n))
let gain_db = db(gain)
let cin = imag(-i(vtp)/v(tank_p))/(2*pi*frequency)
meas ac gmax max gain_db
meas ac gband find gain_db at=2.442e9
let edge = gmax - 3
meas ac fhigh when gain_db=edge fall=last
meas ac gthird find gain_db at=7.326e9
meas ac cin_band find cin at=2.442e9
let buf_gain_db = gband
let buf_droop_db = gband - gmax
let buf_third_rel_db = gthird - gband
let buf_bw_ghz = fhigh/1e9
let buf_cin_ff = 1e15*cin_band
echo "buf_gain_db = $&buf_gain_db"
echo "buf_bw_ghz = $&buf_bw_ghz"
echo "buf_droop_db = $&buf_droop_db"
echo "buf_third_rel_db = $&buf_third_rel_db"
echo "buf_cin_ff = $&buf_cin_ff"

* large signal, DFT over ten whole cycles after five
tran 1p $&t1 0 1p
let tank = v(tank_p)-v(tank_n)
let gate = v(xbuf.gate_p)-v(xbuf.gate_n)
let out = v(out_p)-v(out_n)
let wave_c1 = cos(2*pi*f0*time)
let wave_s1 = sin(2*pi*f0*time)
let wave_c3 = cos(6*pi*f0*time)
let wave_s3 = sin(6*pi*f0*time)
let tank_c1 = tank*wave_c1
let tank_s1 = tank*wave_s1
let tank_c3 = tank*wave_c3
let tank_s3 = tank*wave_s3
let gate_c1 = gate*wave_c1
let gate_s1 = gate*wave_s1
let gate_c3 = gate*wave_c3
let gate_s3 = gate*wave_s3
let out_c1 = out*wave_c1
let out_s1 = out*wave_s1
let out_c3 = out*wave_c3
let out_s3 = out*wave_s3
meas tran k_tc1 integ tank_c1 from=$&t0 to=$&t1
meas tran k_ts1 integ tank_s1 from=$&t0 to=$&t1
meas tran k_tc3 integ tank_c3 from=$&t0 to=$&t1
meas tran k_ts3 integ tank_s3 from=$&t0 to=$&t1
meas tran k_gc1 integ gate_c1 from=$&t0 to=$&t1
meas tran k_gs1 integ gate_s1 from=$&t0 to=$&t1
meas tran k_gc3 integ gate_c3 from=$&t0 to=$&t1
meas tran k_gs3 integ gate_s3 from=$&t0 to=$&t1
meas tran k_oc1 integ out_c1 from=$&t0 to=$&t1
meas tran k_os1 integ out_s1 from=$&t0 to=$&t1
meas tran k_oc3 integ out_c3 from=$&t0 to=$&t1
meas tran k_os3 integ out_s3 from=$&t0 to=$&t1
meas tran k_itail avg i(vtail) from=$&t0 to=$&t1
meas tran k_vtail avg v(tail_mon) from=$&t0 to=$&t1
meas tran k_vdsat avg @m.xbias.xmbb.msky130_fd_pr__nfet_01v8[vdsat] from=$&t0 to=$&t1
meas tran k_vtmin min v(tail_mon) from=$&t0 to=$&t1
meas tran k_outdc avg v(out_p) from=$&t0 to=$&t1
meas tran k_ibuf avg i(vbufsup) from=$&t0 to=$&t1
meas tran k_ibias avg i(vbiassup) from=$&t0 to=$&t1
meas tran k_vg avg v(buf_vg) from=$&t0 to=$&t1
meas tran k_ppf avg v(ppf_ref) from=$&t0 to=$&t1

* compute amplitudes, harmonics and phase
let tank_a1 = 2*sqrt(k_tc1^2 + k_ts1^2)/span
let tank_a3 = 2*sqrt(k_tc3^2 + k_ts3^2)/span
let gate_a1 = 2*sqrt(k_gc1^2 + k_gs1^2)/span
let gate_a3 = 2*sqrt(k_gc3^2 + k_gs3^2)/span
let out_a1 = 2*sqrt(k_oc1^2 + k_os1^2)/span
let out_a3 = 2*sqrt(k_oc3^2 + k_os3^2)/span
let buf_tank_mv = 1e3*tank_a1
let buf_gate_mv = 1e3*gate_a1
let buf_out_mv = 1e3*out_a1
let buf_hd3_tank_pct = 100*tank_a3/tank_a1
let buf_hd3_gate_pct = 100*gate_a3/gate_a1
let buf_hd3_out_pct = 100*out_a3/out_a1
let buf_hd3_added_pct = buf_hd3_out_pct - buf_hd3_tank_pct
let out_phasor = k_os1 + j(k_oc1)
let tank_phasor = k_ts1 + j(k_tc1)
let buf_phase_deg = real(180/pi*ph(out_phasor/tank_phasor))
let buf_tail_ma = 1e3*k_itail
let buf_tail_v = k_vtail
let buf_tail_margin_mv = 1e3*(k_vtmin - k_vdsat)
let buf_out_dc_v = k_outdc
let buf_idd_ma = 1e3*k_ibuf
let bias_idd_ua = 1e6*k_ibias
let buf_vg_v = k_vg
let buf_ppf_ref_v = k_ppf
echo "buf_tank_mv = $&buf_tank_mv"
echo "buf_gate_mv = $&buf_gate_mv"
echo "buf_out_mv = $&buf_out_mv"
echo "buf_hd3_tank_pct = $&buf_hd3_tank_pct"
echo "buf_hd3_gate_pct = $&buf_hd3_gate_pct"
echo "buf_hd3_out_pct = $&buf_hd3_out_pct"
echo "buf_hd3_added_pct = $&buf_hd3_added_pct"
echo "buf_phase_deg = $&buf_phase_deg"
echo "buf_tail_ma = $&buf_tail_ma"
echo "buf_tail_v = $&buf_tail_v"
let buf_tail_min_v = k_vtmin
echo "buf_tail_min_v = $&buf_tail_min_v"
echo "buf_tail_margin_mv = $&buf_tail_margin_mv"
echo "buf_out_dc_v = $&buf_out_dc_v"
echo "buf_idd_ma = $&buf_idd_ma"
echo "bias_idd_ua = $&bias_idd_ua"
echo "buf_vg_v = $&buf_vg_v"
echo "buf_ppf_ref_v = $&buf_ppf_ref_v"
.endc
.end
