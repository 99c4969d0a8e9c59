* helquad bias

.subckt helquad_bias vdd vss iref vco_tail buf_tail buf_vg ppf_ref

* self-biased cascode reference
* The reference current drops across xrset, so the iref pin is the reference's cascode gate and every
* bottom device runs at about iref * Rset (0.15 V), just above its Vdsat at ss and -40 C. No start-up circuit is
* needed because iref forces every branch and no loop can hold a zero-current state.
xrset iref gate vss sky130_fd_pr__res_high_po w=1 l=10 $ 3.6k, bottom Vds
xmrc gate iref ref_mid vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ unit, 2.5 uA/um
xmrb ref_mid gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ unit, 2.5 uA/um


* VCO tail, 40 units
xmvc vco_tail casc_gate vco_mid vss sky130_fd_pr__nfet_01v8 w=800 l=0.25 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8 $ Vdsat 60 mV at ss_cold
xmvb vco_mid gate vss vss sky130_fd_pr__nfet_01v8 w=800 l=0.25 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8 $ Vdsat 60 mV at ss_cold

* buffer tail, 60 units
* This mirror has no cascode, because buf_vg holds its drain near the reference's bottom Vds.
xmbb buf_tail gate vss vss sky130_fd_pr__nfet_01v8 w=1200 l=0.25 nf=120 ad=174 as=176.9 pd=1235 ps=1255 $ 1:60

* PMOS mirror
xmsc pmos_gate iref sink_mid vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ unit
xmsb sink_mid gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ unit
xmpd pmos_gate pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ low Vdsat at 0.37 V of Vsd
xmpo buf_vg pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matches xmpd
xmpc casc_gate pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=13.05 pd=82.32 ps=92.61 $ 4x xmpd, 200 uA for a low-impedance gate

* VCO cascode gate
* A diode at twelve times the tail's current density sets the gate, so the bottom device's Vds
* follows its Vdsat over process and temperature. A resistor's drop did not, and left 36 mV over
* Vdsat at ss, 125 C and 1.62 V with low passives. 2.5 pF holds the gate against the tail's 2nd harmonic.
xmcd casc_gate casc_gate vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.25 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ bottom Vds at Vdsat + 75 mV or more
xccas1 casc_gate vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 2.5 pF in all
xccas2 casc_gate vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* buffer gate bias
* xmrep runs near the current density of the buffer's input devices. xrrep carries thirty times
* their degeneration drop plus the wanted tail voltage.
xmrep buf_vg buf_vg rep_src vss sky130_fd_pr__nfet_01v8_lvt w=0.54 l=0.15 nf=1 ad=0.1566 as=0.1566 pd=1.66 ps=1.66 $ 1/30 of the pair
xrrep rep_src vss vss sky130_fd_pr__res_high_po w=1 l=10 $ tail near 0.16 V
xcvg buf_vg vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ quiet gate bias

* filter reference
* xrppf is thirty buffer loads at one thirtieth of their current, so ppf_ref sits at the buffer's
* output common mode.
xrppf vdd ppf_ref vss sky130_fd_pr__res_high_po w=1 l=26.5 $ 9k
xmfc ppf_ref iref ppf_mid vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ unit
xmfb ppf_mid gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ unit
xcppf1 ppf_ref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 3.8 pF in all, 17 Ohm at 2.44 GHz
xcppf2 ppf_ref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcppf3 ppf_ref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* estimated wire load
cwbuf buf_tail vss 10f

.ends helquad_bias
