# Mismatch at the slow corners

The project's own goal is the specification's mismatch limit, a mean -/+ 3 sigma of the signed phase error within 5 degrees, held at ss_cold and ss_hot as well as at tt, on the extracted core with 30 fixed-seed samples (`make mismatch-slow`). Before these attempts the same 30 samples gave a sigma of 1.84 degrees at ss_cold (mean + 3 sigma 6.17 degrees) and 2.19 degrees at ss_hot (7.27 degrees).

The per-block split (doc/mismatch_split.md, and the design notes) puts the whole spread in the limiter chains, and at ss_hot in inverters 2 and 3 (sigma 1.94 and 1.76 degrees alone), whose trip points meet at the DC-coupled node o2. Each attempt below was first judged with the mismatch bench at ss_hot, 14 samples with seeds 1 to 14 (`signoff sim signoff/helquad.toml mismatch --corner ss_hot --samples 14`), against the same 14 seeds of the design before the attempt (sigma 2.40 degrees, mean 0.70 degree, filter output 44.2 mV a phase). Only the limiter change alters the number of devices, so the first two attempts are paired sample by sample and the third is not.

## Attempt 1: larger buffer coupling capacitor

The buffer's input coupling MIM grew from 7.6 to 8.4 um (finding B5 of the design review), which raises the buffer's gate swing with no added current. The filter output rose from 44.2 to 49.3 mV a phase, and the sigma fell from 2.40 to 2.05 degrees (ratio 0.855). A sigma near 1.4 degrees is needed at ss_hot, so the attempt falls short.

## Attempt 2: buffer load resistors as well

With the 8.4 um MIM, the buffer's load resistors grew from 300 to 360 ohm (res_high_po, l = 1.91 um), again with no added current. The filter output reached 54.2 mV and the sigma 1.84 degrees (ratio 0.766). A further step to 400 ohm gave 56.2 mV and 1.77 degrees (ratio 0.737), so the buffer's gain alone gives diminishing returns. The sigma falls only as about the 1.3rd power of the amplitude, because the limiter's delay through the slow o2 edge sets the conversion from offset to time. The 360 ohm step is kept with the MIM because it costs no current and its 3rd harmonic stays low (the function bench at ff_cold read buffer_hd3_pct 4.5 % against the tank's 4.9 %, so the buffer adds almost none).

## Attempt 3: inverter 3 AC-coupled

Inverter 3 was AC-coupled through its own 7 um MIM (102 fF) and self-biased through its own 50 kohm, like inverters 1 and 2, so that the offsets of inverters 2 and 3 would be absorbed and the first DC-coupled interface would move to o3, where the edge is faster. The buffer of attempt 2 was kept. On the schematic at ss_hot (14 samples, both with the attempt 2 buffer) the sigma fell from 1.16 to 0.72 degree and the mean from 1.07 to 0.52 degree, and the supply current moved from 8.69 to 8.71 mA. The limiter was redrawn with the new MIM and resistors (DRC and LVS clean, signoff/helquad_core.toml SIGNOFF PASS), and the design review of the revision found the second coupling ratio at 3.84 at ff_cold, so the second MIM grew from 8.2 to 8.6 um (4.23). The 30-sample records on the extracted core (`make mismatch-slow`, 2026-12-24) gave:

| Second MIM | ss_cold mean / sigma / mean + 3 sigma (deg) | ss_hot mean / sigma / mean + 3 sigma (deg) |
|---|---|---|
| 8.2 um | 2.04 / 1.55 / 6.68 | 1.44 / 1.15 / 4.90 |
| 8.6 um | 1.93 / 1.83 / 7.42 | 1.38 / 1.45 / 5.74 (21 of 30 samples, the run was stopped) |

The mean at ss_cold rose from 0.65 to about 2 degrees. The nominal phase error there went from 1.02 to 1.66 degrees (function bench), because the drawn chain's delay at ss_cold grew from 365 to 378 ps against a period of 409 ps, where the chain turns the drawn filter's imbalance into phase steeply (design notes, section Mismatch at the slow corners). The quadrature bench's worst error in band rose from 1.40 to 1.78 degrees. The extra stage would also have needed its park device on the other rail in the power-down mode, and would have hidden the mode's planned fault (findings S3 and S4 of the design review). The attempt was withdrawn and the limiter is as before.

## Attempt 4: redrawn core, re-centred filter and inverter 3 at 1.5 units

The core was redrawn for less wiring and re-centred on its extraction, and the o2 interface was sized again (design notes, section Redrawn core and the o2 interface). The limiter is one column at a 15 um pitch with each coupling MIM's plate on its driving side, both coupling MIMs grew (168 and 173 fF) to keep their ratios at 4 with the drawn gate wiring, the filter unit went from 1.875 to 1.81 um for the wiring in parallel with it, and inverter 3 went from one unit to 1.5 units. The limiter's gates now carry 3.0 to 3.2 fF of wiring to ground against 4.9 to 5.2 before, and the imbalance at ss_hot fell from 0.46 to 0.28 dB. Before the drawing, inverter 3 at 1.5 units was compared with the committed limiter on the schematic with the same draws for every device (30 samples, 3 fF of scratch wiring on each inner node): the sigma ratio was 0.957 at ss_cold and 0.980 at ss_hot, and the mean at ss_cold fell from 0.51 to 0.06 degree. The 30-sample record on the extracted core (`make mismatch-slow`, 2026-12-24 22:06 UTC, on the design committed as 2540164, doc/mismatch_slow.md) gives:

| Corner | Mean (deg) | Sigma (deg) | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|
| ss_cold | -0.84 | 1.90 | -6.53 | 4.84 |
| ss_hot | -0.40 | 1.74 | -5.61 | 4.80 |

Against the record before this attempt (sigma 2.26 and 2.48), the sigma fell by 16 and 30 percent. The extracted core's devices come in another order, so these samples are not paired with that record, and a 30-sample sigma is uncertain by about 13 percent. The goal is still missed, now on the negative side. The nominal phase error at ss_cold is -0.06 degree (function bench, one run), so the mean of -0.84 degree is mostly the samples' own spread (its standard error is 0.35 degree). The nominal targets of the drawing are missed as well (filter output 54.5 mV at ss_hot against 60, chain delay 368 ps at ss_cold against 310), and with inverters 2 and 3 free of mismatch the schematic still reads a sigma of 1.26 degrees at ss_cold, so the next attempt has to take the rest of the chain (inverters 4 and 5, about 0.94 degree at ss_cold) and the limiter's drain wiring, within the 0.05 mA of supply current left.

## State

The design keeps attempt 4. Its record on the extracted core gives a mean -/+ 3 sigma of -6.53 to 4.84 degrees at ss_cold and -5.61 to 4.80 degrees at ss_hot, so the goal is missed at both corners after four attempts. The best figures recorded are 6.17 degrees at ss_cold (before the attempts) and 4.90 degrees at ss_hot (attempt 3, withdrawn); of the design as it stands, 6.53 and 5.61 degrees. The AC-coupled inverter 3 of attempt 3 was judged again with paired samples on the schematic (design notes): it lowered the sigma by 4 to 19 percent but raised the mean at ss_cold, so mean + 3 sigma there read 5.19 to 5.58 degrees against 4.82 for inverter 3 at 1.5 units, and it was not taken. The goal stays in signoff/pending with these figures.
