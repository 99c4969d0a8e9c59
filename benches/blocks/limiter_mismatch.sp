helquad limiter trip-point offset at the first DC-coupled interface
vdd vdd 0 {vdd}

* Signoff inlines only the listed cells that a deck instantiates, so an
* unpowered core is placed to bring in the limiter's subcircuits.
xcore 0 0 0 0 0 0 0 0 0 helquad_core

* Each pair holds a self-biased driver, whose output sits at its own trip
* point, and the receiver with its input servoed to its own output, which
* puts that input at the receiver's trip point. Their difference is the
* interface offset, and every device instance draws its own mismatch.
* The groups are xd (drawn), xf (first cut) and xh (half unit).

* inverter 2 into inverter 3, as drawn
.subckt pair_drawn vdd
xdriver vdd 0 0 drive drive helquad_limiter_second
xreceiver vdd 0 trip out helquad_limiter_chain
bservo trip 0 v=v(xreceiver.o3)
cout out 0 30f
.ends pair_drawn

* first cut's interface, inverter 1 into a one-unit inverter 2
.subckt pair_first_cut vdd
xdriver vdd 0 0 drive drive helquad_limiter_front
xreceiver vdd 0 trip out helquad_limiter_chain
bservo trip 0 v=v(xreceiver.o3)
cout out 0 30f
.ends pair_first_cut

* inverter 2 into the half-unit inverter 3 of the first cut
.subckt pair_half_unit vdd
xdriver vdd 0 0 drive drive helquad_limiter_second
xn3 o3 trip 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 o3 trip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
bservo trip 0 v=v(o3)
.ends pair_half_unit

* five pairs of each kind a group
.subckt group vdd
xd1 vdd pair_drawn
xd2 vdd pair_drawn
xd3 vdd pair_drawn
xd4 vdd pair_drawn
xd5 vdd pair_drawn
xf1 vdd pair_first_cut
xf2 vdd pair_first_cut
xf3 vdd pair_first_cut
xf4 vdd pair_first_cut
xf5 vdd pair_first_cut
xh1 vdd pair_half_unit
xh2 vdd pair_half_unit
xh3 vdd pair_half_unit
xh4 vdd pair_half_unit
xh5 vdd pair_half_unit
.ends group

* 30 pairs of each kind a run
xg1 vdd group
xg2 vdd group
xg3 vdd group
xg4 vdd group
xg5 vdd group
xg6 vdd group

.control
op
let groups = 6
let pairs = 5
let count = groups*pairs
let scale = count/(count - 1)

* collect driver levels and receiver trip points in mV
foreach kind d f h
  let drive_$kind = vector(count)
  let trip_$kind = vector(count)
end
let index = 0
let g = 1
while g <= groups
  let p = 1
  while p <= pairs
    foreach kind d f h
      let drive_{$kind}[index] = 1000*v(xg{$&g}.x{$kind}{$&p}.drive)
      let trip_{$kind}[index] = 1000*v(xg{$&g}.x{$kind}{$&p}.trip)
    end
    let index = index + 1
    let p = p + 1
  end
  let g = g + 1
end

* mean and sample sigma of the offset, driver and receiver of each kind
foreach kind d f h
  let offset_$kind = drive_$kind - trip_$kind
  let offset_mean_$kind = mean(offset_$kind)
  let offset_sigma_$kind = sqrt(scale*mean((offset_$kind - offset_mean_$kind)^2))
  let drive_sigma_$kind = sqrt(scale*mean((drive_$kind - mean(drive_$kind))^2))
  let trip_sigma_$kind = sqrt(scale*mean((trip_$kind - mean(trip_$kind))^2))
end
let drive_mv = mean(drive_d)
let trip_mv = mean(trip_d)
echo "progress: $&count pairs of each kind"

* Print nothing without mismatch. A run without samples has every pair
* equal and would read a sigma of zero.
if offset_sigma_d > 1e-6
  echo "drive_mv = $&drive_mv"
  echo "trip_mv = $&trip_mv"
  echo "drawn_mean_mv = $&offset_mean_d"
  echo "drawn_sigma_mv = $&offset_sigma_d"
  echo "drawn_driver_sigma_mv = $&drive_sigma_d"
  echo "drawn_receiver_sigma_mv = $&trip_sigma_d"
  echo "first_cut_mean_mv = $&offset_mean_f"
  echo "first_cut_sigma_mv = $&offset_sigma_f"
  echo "first_cut_driver_sigma_mv = $&drive_sigma_f"
  echo "first_cut_receiver_sigma_mv = $&trip_sigma_f"
  echo "half_unit_mean_mv = $&offset_mean_h"
  echo "half_unit_sigma_mv = $&offset_sigma_h"
  echo "half_unit_receiver_sigma_mv = $&trip_sigma_h"
else
  echo "no mismatch in this run, so no figure is printed"
end
.endc
.end
