Design review
=============

The plan was reviewed before any design work by readers who had only the specification and the plan.
They worked concrete cases through it and reported faults that they could show. The table keeps each
finding, its severity, the fix taken and the bench or test that covers it. A finding marked *open* has
no covering run yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A hard-switched buffer sends 3rd and 5th harmonics through the filter in the wrong sequence,
       which moves the zero crossings by several degrees while a fundamental-only model reads 0.
     - Blocks
     - Linear buffer with source degeneration and an output pole near 4 GHz, 0.5 % or less of added
       3rd harmonic. Imbalance is taken from DFT fundamentals.
     - function and quadrature benches (buffer_hd3_pct is printed by function); tests of a known
       3rd harmonic in tests/test_measure.py; the model bench carries the 2nd to 5th harmonics
       through the filter and prints the buffer's 3rd (model_agreement row).
   * - R2
     - With the filter driven on all four inputs, its image becomes 2.2 degrees of phase error at
       every frequency and the mismatch row fails.
     - Blocks
     - The 90 and 270 degree inputs sit on the quiet node ppf_ref. The image then shows as about
       0.35 dB of imbalance.
     - quadrature bench (imbalance), mismatch bench
   * - R3
     - The limiter was planned for 150 to 250 mV, but a linear buffer and the loaded filter give
       30 to 60 mV at its first gate.
     - Risk
     - Amplitude plan derived stage by stage. Limiter sized for 40 mV at its first gate with 6 dB to
       spare.
     - limiter block bench at 40 mV (benches/blocks), output_swing row
   * - R4
     - The mismatch budget ignored the sampling spread of 30 samples and the mean, and narrow
       resistors with their heads gave too much sigma R.
     - Risk
     - True sigma held to 1.0 degree and mean to 1.0 degree. Filter resistors at w = 2.85 um.
     - mismatch row; the 30-sample runs at ss_cold and ss_hot (`make mismatch-slow`, outside CI),
       whose ss_cold result stands in signoff/pending.
   * - R5
     - A model with one R and one C a stage misses 0.1 to 0.34 degree from unmatched coupling in the
       drawn filter.
     - Risk
     - The model reads all eight R, eight C and the extracted net capacitances. The layout shields
       the output routes and draws each ring closure like the other paths.
     - tests/test_extracted_core.py (outputs within 0.1 fF on the extracted core); model_agreement
       row, whose model reads every filter part and wiring capacitor from the extracted netlist.
   * - R6
     - A varactor with its gate at the tank common mode inverts only when vtune is above vdd, so
       the tuning pin moves a small part of the span.
     - Blocks
     - Varactor gates AC-coupled and biased to vss through res_high_po.
     - tuning bench
   * - R7
     - With only a pull-up on the bank's switch nodes an on bit has Vgs = 0 and never turns on.
     - Blocks
     - One static inverter a bit drives the switch nodes' bias resistors low for an on bit.
     - tuning bench (f_low_ghz needs code 15)
   * - R8
     - At ss, -40 C and 1.62 V the lvt thresholds leave about 0.25 V for the cascode tail, which
       drops into triode.
     - Risk
     - Stack budgeted from the kit's thresholds at that corner. The tail node voltage is printed.
     - startup row, function_corners row (tail_vds_min_v printed by function and startup)
   * - R9
     - The startup measurement passed a dead tank and a slow start cut off by a short window.
     - Risk
     - At least 300 ns, final envelope as the mean of the last 20 ns, no figure unless it is 0.5 V
       or more and steady within 2 %, last upward 90 % crossing.
     - startup row; tests of growing, decaying, dead, short and cut-off traces
   * - R10
     - At 90 s a full-chain run the benches needed 5 to 10 CPU-hours.
     - Blocks
     - 120 CPU-minute budget, command benches loop in one ngspice session, benches start the tank
       near full amplitude.
     - doc/cpu_budget.md and the CI run's time. With the model bench CI took 153 CPU-minutes,
       above this budget, and stays inside the 120 minutes allowed on 2 cores.
   * - R11
     - Breaking the limiter loop at its feedback resistor removes the input's only DC path, so the
       inverter sits at a rail and the loop has no crossover.
     - Risk
     - The loop is broken with a DC-closed, AC-open probe. No figure is printed without a crossover.
     - limiter_loop row
   * - S1
     - Phase error and imbalance are signed, and the rows hold only a maximum. Q lagging I by 84
       degrees reads -6 degrees and passes, and an I 2 dB below Q reads -2 dB and passes.
     - Blocks
     - function, quadrature and model print magnitudes, taken before the worst is picked. Phase
       error is wrapped to +/-180 degrees first, so Q leading I reads 180. Only the mismatch figure
       stays signed.
     - tests/test_measure.py (signed errors, Q leading, worst of both orders)
   * - T1
     - At the crossings of ss or tt, -40 C and low passives, code 15 at vtune = vdd gave 2.406 to
       2.439 GHz.
     - Blocks
     - Bank unit 7.2 to 8.0 um with switches scaled, PMOS pair 480 to 400 um.
     - signoff/helquad_crossings.toml

Review of the revision after the first cut
------------------------------------------

The first cut's netlists, waveforms and block results were read at the typical corner and the plan
was revised: inverter 2 of each limiter AC-coupled and self-biased, a decoupled cascode gate for the
VCO tail, an AM-to-PM budget and a start-up kick put in as charge. The revision was checked against
the specification, the plan and the first cut's results by a reader who had no part in it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The drop from the filter outputs' phase to the limiter outputs' was read as AM-to-PM alone.
       Most of it is the tank's 3rd harmonic, which the limiter's front end removes, so a model that
       adds an amplitude-only delay to the filter crossings is about 1 degree off.
     - Blocks the model
     - The limiter bench prints its transfer from input to inverter 2's gate at f0, 3 f0 and 5 f0.
     - limiter_drive at four corners (transfer_f0, _3f0 and _5f0, in dB and degrees);
       model_agreement row. The small-signal transfer overstates the harmonics' weight (M1 below),
       so the model measures it at the operating amplitude.
   * - R13
     - AM-to-PM times the filter's imbalance was budgeted at 0.3 degree but gives up to 0.7 degree.
     - Risk
     - The term is budgeted as each corner's imbalance times its AM-to-PM, at most 0.8 degree inside
       the 1.5 degree total, with no current added for it.
     - The design notes' split of phase error by term at each corner; quadrature row.
   * - R14
     - With inverter 2 AC-coupled, the offset moves to inverter 3, the smallest device pair.
     - Risk
     - Inverter 3 grown to one unit, the size of the first cut's first DC-coupled receiver. The
       reconciliation of chain delay with the whole IP is in the record of attempts on the mismatch row.
       The split by limiter stage later showed inverters 2 and 3 giving most of the sigma at ss_hot,
       so inverter 3 is now AC-coupled and self-biased as well (finding S1).
     - limiter_mismatch block bench (outside CI, now on inverter 4); mismatch row; the 30-sample
       runs at the slow corners (`make mismatch-slow`, outside CI).
   * - R15
     - A 45 fF coupling capacitor is only 2 to 2.5 times inverter 2's gate.
     - Minor
     - 8.2 um MIM (about 140 fF), at least 4.1 times the gate with Miller at every corner.
     - limiter_drive prints both coupling ratios at every corner.
   * - R16
     - The limiter's AM-to-PM used falling edges only, so a duty-cycle change entered the figure
       though it cancels in a differential crossing.
     - Risk
     - AM-to-PM is the mean of the rising and falling edge shifts, with the duty part printed apart,
       and checked against the core.
     - limiter_drive and core_edges at four corners (they agree within 5 %); model_agreement row,
       whose model keeps both edges apart (M2 below).
   * - R17
     - The VCO tail's cascode gate was the iref pin, which the tail's 2nd harmonic moved by 46 mV
       with an 8 ns time constant, so frequency drifted for 30 ns.
     - Risk
     - Cascode gate on its own diode branch with 2.5 pF of MIM.
     - The design notes' settling record; run lengths of the whole-chain benches; doc/cpu_budget.md.
       The frequency settles within 1.6 MHz by 10 ns, not within 5 ns of full amplitude, so this
       finding stays *partly open*. The phase error's 7 ns time constant at ss_cold is not the
       limiters' self-bias RC: with every feedback resistor halved, two 60 ns schematic runs at
       ss_cold fitted 6.3 to 7.7 ns and 7.1 to 8.3 ns. Its cause is still not found. The redrawn
       core leaves it as it was: one 60 ns run at ss_cold on the extracted core fitted 6.3 to
       6.5 ns before the redraw and 6.1 to 6.3 ns after it (design notes, Redrawn core and the o2
       interface).
   * - R18
     - The startup bench held the tank nodes 1 mV apart during the operating point, which leaves
       0.33 mA in the coil.
     - Minor
     - A balanced operating point, then 2.1 fC of differential charge.
     - startup row.

The second self-bias loop (inverter 2, 50 kohm on about 170 fF) is measured with the first in the
limiter_loop row, which prints both margins and is judged on the worse. The powerup row waits for
every self-biased gate of both loops to settle.

Drawn core
----------

Drawing the core changed the plan's matching, so the change is kept here with its case.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The plan's layout split each 1.5 kohm leg into three segments interleaved about a common
       centroid and spread the unit MIMs over a shared array with routing buses. Drawn that way, each
       filter net carried 100 to 166 fF of wiring and each segment joint 4 to 6.6 fF. The filter output
       fell from 52 to 11 mV and the core's phase error reached 3.76 degrees at ss_hot. In the
       schematic, 10 fF on each stage 2 joint alone moves ss_hot from 1.02 to 3.21 degrees.
     - Blocks
     - Each leg is one res_high_po segment (w = 2.85 um, l = 11.96 um), so it has no joint. The filter
       is drawn as four slices in the order 0, 90, 270, 180 with a dummy slice at each end, so each
       pair of opposite phases is symmetric about the centre. Each capacitor is one column of unit
       MIMs with its plates strapped directly, inside a ring of dummies. A gradient of 1 % a slice on
       R and C moves the phase error by 0.06 degree in this order (0.43 degree in cyclic order).
     - core_alone row of signoff/helquad_core.toml; tests/test_extracted_core.py (outputs within
       0.1 fF); every whole-chain bench on the extracted core.
   * - L2
     - The first drawing of the limiters put about 15 fF of wiring on each gate behind a coupling
       MIM and 12.8 fF on inverter 1's output. At ss_cold the whole IP's mismatch sigma read 4.16
       degrees on the extracted core against 1.25 degrees on the schematic.
     - Risk
     - MIMs reached at the plate's edge and placed beside their inverters, bias resistors with
       their heads at the nodes they serve. The gates now carry about 6 fF.
     - The 30-sample runs at the slow corners (`make mismatch-slow`, outside CI). The gap to the
       schematic is still *open*.

Model
-----

Building the error model against the extracted transistors found four faults in the way the plan
described the limiter and the drawn core. Each case below is from the model bench at code 8 and mid
tune (`signoff sim signoff/helquad.toml model`).

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Applying the limiter's small-signal transfer to each harmonic, as R12 planned, gives the 3rd
       harmonic a weight of 0.42 at 56 degrees at inverter 2's gate (schematic limiter, tt). The edge
       shifts of a limiter driven at its operating amplitude give 0.16 at about 150 degrees, and 0.06
       to 0.09 for the drawn limiter, so the model read -1.57 degrees against the whole IP's -0.30.
     - Blocks
     - The weight of the 2nd, 3rd and 5th harmonics at each edge's decision is measured from the
       edge shifts that a 4, 5 and 2 % harmonic at two phases gives at the operating amplitude.
     - model_agreement row; tests/test_model.py (fit of a known weight).
   * - M2
     - A differential output crosses where its two single-ended edges cross, and the limiter's
       rising output is slower than its falling one (43 against 62 V/ns at ff_cold). The mean of
       the two edge times, as R16 planned, reads 0.12 to 0.15 degree off at tt.
     - Risk
     - Delays and harmonic weights are kept for each edge, and the crossing is the slope-weighted
       time of the two edges.
     - model_agreement row; tests/test_model.py (one capacitor doubled, at two edge weights).
   * - M3
     - The drawn limiter is slower than its schematic (190 against 160 ps at ff_cold) and weighs the
       harmonics differently. With the schematic limiter the model was 0.87 degree off at ff_cold,
       and with the drawn one 0.30 degree, both before M4 was found.
     - Blocks
     - The model's limiter is the 0 degree limiter cut from the extracted core that the run
       simulates.
     - model_agreement row at four corners.
   * - M4
     - In the drawn core a limiter's first gate sees 0.11 fF of wiring to its neighbour's second
       gate (0 from 90, 90 from 270, 270 from 180). It moves the quadrature at the limiter inputs by
       +0.17 degree, which a model of equal limiter loads misses. An AC run of the extracted core at
       ff_cold gives -0.044 degree, the model -0.216 degree without this wiring and -0.044 degree
       with it.
     - Risk
     - The model reads these capacitors from the netlist and adds both the current that they inject
       into the filter output and their share at the limiter's decision. A shield between the
       neighbours' gates would remove them. The layout was not changed, because the effect is within
       the budget and of the opposite sign to the filter's own error.
     - model_agreement row; tests/test_model.py (the netlist reader).


Mismatch at the slow corners
----------------------------

The 30 fixed-seed samples gave a mismatch sigma three to five times larger at ss_cold and ss_hot
than at tt. A split by block and by limiter stage (doc/mismatch_split.md) found the cause. The
limiter was revised (inverter 3 AC-coupled and self-biased) together with more drive from the
buffer, and a reader who had no part in the revision checked it by reading, hand calculation and
two runs against the specification, the plan and the records. The limiter revision was then
withdrawn (S5), and only the buffer change stands.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At ss_hot inverters 2 and 3 alone give 1.94 and 1.76 degrees of phase sigma, against 2.40
       for every device. Their trip points meet at the DC-coupled node o2, whose edge is slow at
       the slow corners. Mean + 3 sigma reads 7.27 degrees at ss_hot and 6.17 at ss_cold.
     - Risk
     - Buffer input MIM 7.6 to 8.4 um and loads 300 to 360 ohm, for more filter drive at no
       current. Inverter 3 AC-coupled as well was tried and withdrawn (S5).
     - `make mismatch-split` and `make mismatch-slow` (outside CI). Still *open* in
       signoff/pending.
   * - S2
     - With inverter 3 AC-coupled, inverter 2 drives the third MIM in series with gate 3 instead of
       gate 3 alone, so its gain and its Miller capacitance rise. The second coupling ratio fell
       from 4.16 to 3.84 at ff_cold (limiter_drive, schematic).
     - Risk
     - Second MIM from 8.2 to 8.6 um (4.23 at ff_cold). Moot with the revision withdrawn.
     - limiter_drive block bench.
   * - S3
     - The power-down mode planned next parks each self-biased gate with a minimum nfet to vss. With
       an AC-coupled gate 3 at 0 V, o3 goes to vdd and every output sits at vdd, against the 0.1 V
       that the pd_outputs row allows.
     - Would block the mode's pd_outputs row
     - Park gate 3 with a minimum pfet to vdd. Moot with the revision withdrawn, and to be kept in
       mind if a third AC-coupled stage returns.
     - None needed now.
   * - S4
     - With gate 3 AC-coupled and parked by its own switch, o2's level no longer reaches the
       outputs, so the mode's planned fault (inverter 2's park switch on the wrong rail) changes
       neither pd_outputs nor pd_current.
     - Would block the mode's planted fault
     - Plant the fault on the last AC-coupled stage's park device. Moot with the revision
       withdrawn.
     - None needed now.
   * - S5
     - The drawn limiter with inverter 3 AC-coupled has a larger nominal phase error at the slow
       corners. At ss_cold the whole IP reads 1.66 degrees against 1.02 (function bench) and the
       core alone 1.37 against 1.09, while the imbalance and the schematic limiter did not move.
       The drawn chain's delay at ss_cold grew from 365 to 378 ps against a period of 409 ps. The
       mismatch mean at ss_cold rose from 0.65 to about 2 degrees, and mean + 3 sigma read 6.68 and
       7.42 degrees in two 30-sample records.
     - Blocks the ss_cold goal
     - The revision was withdrawn. Its records were compared with unpaired ones, and a later record
       of the committed limiter (7.27 and 8.27 degrees) suggests that it was better at ss_hot, so it
       is to be judged again with paired samples. The drawn chain's delay at ss_cold is to come back
       toward the schematic's 296 ps.
     - `make mismatch-slow`; signoff/pending (mismatch-slow).

The reader also checked and found holding, for the revision: the supply current at tt (10.29 mA
against 10.23 mA before), the three loops' phase margins (78.9, 84.3 and 96.7 degrees at ss_cold,
schematic), the self-bias start-up, power-up (139.5 ns at ss_cold), the first and third coupling
ratios at ff_cold (4.58 and 5.34), the four outputs' capacitance, the coupling between
neighbouring limiters (31 aF onto gate 3, about 0.01 degree) and model agreement (0.159 degree at
ss_cold). For the buffer change, which stands, the 3rd harmonic at the buffer output stays below
the tank's (3.02 against 3.28 % at ss_cold and 4.52 against 4.88 % at ff_cold, function bench with
the committed limiter), so the buffer adds almost none, and the imbalance did not move with the
load resistor. The replaced bias branch (a diode-connected
device for the cascode gate) was checked as well.

Drawn-core re-centring
----------------------

A draw of 30 samples run once on the extracted core and once on its schematic put the drawn core
1.8 times worse in sigma at ss_hot. The plan gained a redraw of the core re-centred on its
extraction and a second look at the o2 interface, and a reader who had no part in it checked the
plan by reading, hand calculation and a phasor solve of the idealised filter. Figures below are
from the redrawn core unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The limiter was drawn at a 23.4 um pitch and a filter slice at 5.0 um, so each filter
       output ran a long bus to its limiter and the stage-2 links were drawn as long as the
       longest. Neither a 6 fF output nor a 9 fF middle-node budget could hold.
     - Blocks the wiring budgets
     - The limiter narrowed to one column at a 15.0 um pitch, each output's route 12.4 um
       across. Middle nodes now carry 10.1 to 10.5 fF and outputs 9.4 to 9.9 fF (2.6 of it the
       input MIM's plate), so both budgets are still missed. What each node reaches and why is
       in the design notes (Redrawn core and the o2 interface). *Partly open.*
     - doc/core_wiring.md (`make core-wiring`) and its tests (tests/test_core_wiring.py).
   * - C2
     - Each coupling MIM's met3 bottom plate sat on the gate that it drives, which the kit's MIM
       model leaves out, and with the drawn gate wiring and the park device the second coupling
       ratio falls below 4 at ff_cold.
     - Blocks the coupling ratio of 4 at ff_cold
     - Both plates on the driving side (filter output and d). The limiter bench takes the drawn
       gate wiring and 0.5 fF for the park device. The committed MIMs then gave 3.83 and 3.39 at
       ff_cold, so they grew to 168 and 173 fF, which read 4.18 and 4.50 there.
     - limiter_drive of benches/blocks/core.toml at four corners; tests/test_limiter_drive_wiring.py
       holds its gate wiring to the record.
   * - C3
     - Wiring in parallel with the filter MIMs (6.6 percent on either stage) lowers both poles off
       the stagger's centre, while re-centring for the shunt would lift the imbalance at ff_cold.
     - Risks the imbalance and phase error
     - The unit MIM went from 1.875 to 1.81 um for the parallel wiring alone, so MIM and wiring
       give 57.8 and 33.0 fF a leg again. Parallel wiring stays equal within 0.12 fF on every leg.
     - quadrature and function rows at every corner; doc/core_wiring.md.
   * - C4
     - Two unpaired 30-sample sigmas can't judge a drawing.
     - Risks a false verdict
     - Nominal targets judge it. At ss_hot the filter output reads 54.5 mV (target 60) and the
       imbalance 0.28 dB (target 0.25, 0.46 before); at ss_cold the drawn chain's delay reads
       368 ps (target 310). All three are missed, and the design notes give the causes.
       *Open.*
     - function bench at ss_hot and core_edges of benches/blocks/core_drawn.toml at ss_cold, one
       run each, recorded in the design notes.
   * - C5
     - The o2 sizing rule took inverter 3 alone, and the schematic alone misses the goal at
       ss_cold.
     - Blocks the goal at ss_cold
     - Trip-point sigmas measured for each size. The rule's optimum (inverter 3 smaller) read
       worse on paired draws, because at the slow corners inverter 3 does not clip and o3 is slow
       too. Inverter 3 went to 1.5 units (paired sigma ratio 0.96 at ss_cold and 0.98 at ss_hot,
       0.22 mA more at tt). The AC-coupled inverter 3, judged again on paired draws, cut the
       sigma more but raised the mean at ss_cold, and was not taken.
     - `make mismatch-slow`; doc/attempts/mismatch_slow.md; signoff/pending (mismatch-slow).
