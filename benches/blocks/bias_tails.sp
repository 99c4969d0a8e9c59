helquad bias tail currents, headroom and power-up

vsup vdd 0 dc {vdd} pwl(0 0 100n {vdd})
iin vdd iref dc 50u pwl(0 0 100n 50u)
vvco vco_tail 0 0.5
vbuf buf_tail 0 0.16
* probe for the filter reference impedance
iprobe 0 ppf_ref dc 0 ac 1
xbias vdd 0 iref vco_tail buf_tail buf_vg ppf_ref helquad_bias

.save i(vsup) i(vvco) i(vbuf) v(buf_vg) v(ppf_ref) v(iref) v(xbias.gate) v(xbias.vco_mid) v(vco_tail)
.save @m.xbias.xmvb.msky130_fd_pr__nfet_01v8[vdsat] @m.xbias.xmvc.msky130_fd_pr__nfet_01v8[vdsat]

.control
* power up from a supply ramp, idle currents at the end
tran 0.5n 600n 0 2n
meas tran ivco_end avg i(vvco) from=550n to=600n
meas tran ibuf_end avg i(vbuf) from=550n to=600n
meas tran isup_end avg i(vsup) from=550n to=600n
meas tran vg_end avg v(buf_vg) from=550n to=600n
meas tran ppf_end avg v(ppf_ref) from=550n to=600n
let ivco_level = 0.99*ivco_end
let ibuf_level = 0.99*ibuf_end
meas tran tvco when i(vvco)=ivco_level cross=last
meas tran tbuf when i(vbuf)=ibuf_level cross=last
let bias_idd_ua = -1e6*isup_end
let bias_settle_ns = 1e9*tvco
if tbuf > tvco
  let bias_settle_ns = 1e9*tbuf
end
let bias_buf_vg_v = vg_end
let bias_ppf_ref_v = ppf_end
echo "bias_idd_ua = $&bias_idd_ua"
echo "bias_settle_ns = $&bias_settle_ns"
echo "bias_buf_vg_v = $&bias_buf_vg_v"
echo "bias_ppf_ref_v = $&bias_ppf_ref_v"

* VCO tail against its voltage, full supply
dc vvco 0.1 0.9 0.005
let vds_bottom = v(xbias.vco_mid)
let vds_cascode = v(vco_tail) - v(xbias.vco_mid)
let margin_bottom = vds_bottom - @m.xbias.xmvb.msky130_fd_pr__nfet_01v8[vdsat]
let margin_cascode = vds_cascode - @m.xbias.xmvc.msky130_fd_pr__nfet_01v8[vdsat]
let margin = 0.5*(margin_bottom + margin_cascode - abs(margin_bottom - margin_cascode))
let margin_best = vecmax(margin)
meas dc ia find i(vvco) at=0.3
meas dc ib find i(vvco) at=0.5
meas dc ic find i(vvco) at=0.8
meas dc ibuf find i(vbuf) at=0.5
meas dc mb find margin_bottom at=0.3
meas dc mc find margin_cascode at=0.3
let bias_vco_ma_0v3 = -1e3*ia
let bias_vco_ma_0v5 = -1e3*ib
let bias_vco_ma_0v8 = -1e3*ic
let bias_buf_ma = -1e3*ibuf
let bias_bottom_margin_0v3_mv = 1e3*mb
let bias_cascode_margin_0v3_mv = 1e3*mc
echo "bias_vco_ma_0v3 = $&bias_vco_ma_0v3"
echo "bias_vco_ma_0v5 = $&bias_vco_ma_0v5"
echo "bias_vco_ma_0v8 = $&bias_vco_ma_0v8"
echo "bias_buf_ma = $&bias_buf_ma"
echo "bias_bottom_margin_0v3_mv = $&bias_bottom_margin_0v3_mv"
echo "bias_cascode_margin_0v3_mv = $&bias_cascode_margin_0v3_mv"
let bias_vco_margin_best_mv = 1e3*margin_best
echo "bias_vco_margin_best_mv = $&bias_vco_margin_best_mv"

* find the least tail voltage with 50 mV on both devices
* A hot, slow corner with low passives can leave the bottom device short of 50 mV at every tail
* voltage. The measure then runs only where the sweep reaches 50 mV, because a failed meas voids the
* run, and the missing figure marks that corner.
if margin_best > 0.05
  meas dc vmin when margin=0.05 rise=1
  let bias_vco_tail_min_v = vmin
  echo "bias_vco_tail_min_v = $&bias_vco_tail_min_v"
end

* filter reference impedance at the carrier
ac lin 1 2.442e9 2.442e9
let zppf = mag(v(ppf_ref))
let bias_ppf_ref_ohm = zppf
echo "bias_ppf_ref_ohm = $&bias_ppf_ref_ohm"
.endc
.end
