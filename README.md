# Tolquad

Tolquad is a resistorless gm-C universal biquad, delivered as a hard macro for an ultrasonic proximity sensor chip on SKY130 at 1.8 V. It filters the transducer preamp's output ahead of the chip's ADC. One differential voltage current controlled conveyor transconductance amplifier (DVCCCTA) and two grounded 20 pF MIM capacitors set a pole at 61.24 kHz with Q = 1, and a 6-bit production trim holds the pole within 2% of that frequency. The topology is the three-input, single-output voltage-mode filter of "Universal Biquadratic Filter Employing Single Differential Voltage Current Controlled Conveyor Transconductance Amplifier" (S. Maiti and R. R. Pal, Section III, equation 3), built here in weak-inversion CMOS.

The DVCC's X stage is a translinear class-AB loop whose devices each have their body tied to their own source, so Rx = nUT/(2 IB1) holds over supply. The OTA gives gm = IB2/(2 nUT). Both bias currents come from one PTAT reference through two binary-weighted DACs in cascade, so f0 moves as the product of two linear functions of the trim code while Q, which rests on a current ratio, holds. The X loop's slope factor falls with temperature (about 1.72 at -20 C and 1.49 at 85 C in the model fits of `make population` on commit e8ad520, doc/design_review.rst, P1), so IB1 passes a weak-inversion pair in the bias block that keeps a share of it falling against PTAT by about the same law, which holds both f0 and Q over temperature. A kit res_high_po string sets that share; it sits in the bias block, not in the filter's signal path.

```
  lp ──► y1 ┌─────────── dvcccta ────────────┐
vin2 ──► y2 │ dvcc: DDA ─► w=wf ─► X stage   │        C2
            │   x ─ vref        z(+) ──┐     │   lp ──┤├── vin1
            │ ota: in+ = z, in- = vref2│     │    │
            │   o1 ─► z (damping) ◄────┘     │    └─► buffer (follower) ─► vout ─► ADC 5 pF
            │   o2 ─► lp ───────────────────────►
            └────────────────────────────────┘   z ──┤├── vin3
 iref (PTAT 1 uA) ─► bias: trim DAC ─► ib1, ib2, ibd, ibuf, vref, vref2      C1
```

## Results

The DVCCCTA core (dvcc and ota) is drawn by layout/dvcccta.tcl, a table-driven Magic script that places the kit's device generators. `signoff run signoff/tolquad_core.toml` finds it DRC clean and LVS matched by netgen, extracts its capacitance and runs the core bench (core.q) on the extracted netlist with bias, buffer and capacitors as schematic. Every whole-filter bench of signoff/tolquad.toml, the trim bench included, simulates the extracted core in the same way, and the design phase offset in tolquad/design_phase.json is measured on that netlist by `make phase-offset`.

The filter's nA-level bias nodes carry up to 20 pF, and a cold operating point can fail Newton's method, after which ngspice would fall back on a short transient that ends unsettled. Every bench therefore deselects that fallback (`optran` with a step of 0), so a failed operating point fails the run. The benches that solve many operating points (sweep, qsweep, ac, loop, allpass) run through `python3 -m tolquad.seeded`, and the trim and mirrors benches do the same internally. Each run first solves its own part at the nominal codes and again with every trim and mode pin flipped (from a .nodeset of the first solution), and every later operating point starts from a .nodeset of the nodes that did not move between the two, leaving out the logic levels and the switched DAC cells. Each of those seed solutions is tried in a fixed order: a cold start with klu, then with the sparse solver, then from the part's own solution at 1.8 V; the flipped one starts from the nominal one, then is found at 1.8 V, then with the pins flipped one at a time. Where all of those fail, the solution starts from the end of a 500 us transient from every node at zero at the same setting, longer than the slowest start-up. The loop and all-pass benches run at one setting each and are seeded by the whole solution of that setting (`--one-setting`). A solve at 1.8 V sets the supply by a later `.param`, since ngspice's `reset` would draw the sample's mismatch again (doc/failures.rst). With those seeds the sweep bench solves all 64 codes of every sample directly.

The table below is written by `python3 -m tolquad.docs.results` from one whole run of `signoff run signoff/tolquad.toml`, named in its first line, at the corners of the locked limits: tt (27 C, 1.8 V), ss_cold (ss, -20 C, 1.62 V, resistors and capacitors high) and ff_hot (ff, 85 C, 1.98 V, low). Every row of the specification is met on the extracted core, with all 30 mismatch samples of the sweep bench measured at every corner, and so is every row that the project adds for the Q trim and the all-pass mode (q_trimmed, q_step, q_monotonic, q_f0_shift, ap_ripple, ap_q) but ap_ripple_mismatch, and every row that it adds for the Z mirrors' own loops (zsink_pm, zdrain_pm and their mismatch rows). ap_ripple_mismatch stands in signoff/pending, so signoff/tolquad.toml ends SIGNOFF OPEN and signoff/tolquad_core.toml SIGNOFF PASS. The startup row holds the worst of f0 code 31 and the two slowest settings of the start-up table (f0 code 0 with ap high, at Q code 15 and at Q code 0). Each Z mirror closes its diode side through a source follower (xmf for the nfet mirror at zsink, xmz3 for the pfet mirror at zdrain). The mirrors bench (`python3 -m tolquad.mirrors`) opens each of those loops between the mirror's drains and what its node drives, the follower's gate and every capacitance from the node to the follower's output, and reads its phase margin by Tian's two injections at f0 codes 0 and 63 and at the code that the trim picks for the corner's process (33, 48 and 19 at tt, ss_cold and ff_hot). Its mismatch rows run 12 samples at that code at every corner. A stretch row is printed and gates nothing. f0_held_stretch is met at every corner since IB1 carries its temperature term, and offset_stretch is missed (see below).

<!-- results: written by python3 -m tolquad.docs.results from the run named below -->

Run: signoff run signoff/tolquad.toml inside .ci/run on a clean clone of commit 7f7d426 (.ci/run wall time 68 min 02 s and CPU time 354 min 03 s, 8 cores shared with make population, make startup-table and make crossings outside CI). The DVCCCTA core ran as `dvcccta, extracted by Magic`; the bias block, buffer and capacitors ran as schematic. A mismatch row shows the mean less and plus 3 sigma of its 30 samples; a trim step row shows the range over every sample.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| f0_trimmed | at least -2, at most 2 | % | 0.908 | 1.055 | 1.081 | met |
| f0_held | at least -5, at most 5 | % | -1.587 to 1.599 | -1.688 to 1.489 | -1.167 to 1.707 | met |
| f0_held_stretch | at least -3, at most 3 | % | -1.587 to 1.599 | -1.688 to 1.489 | -1.167 to 1.707 | met (stretch) |
| trim_low | at most 46 | kHz | 45.45 |  |  | met |
| trim_high | at least 77 | kHz | 77.85 |  |  | met |
| trim_step | at most 1.1 | % | 1.007 to 1.085 | 0.991 to 1.08 | 1.025 to 1.094 | met |
| trim_monotonic | at least 0 | % | 0.6773 to 0.7315 | 0.6439 to 0.7111 | 0.6959 to 0.7428 | met |
| q | at least 0.9, at most 1.1 |  | 0.9891 | 1.012 | 0.9712 | met |
| q_mismatch | at least 0.9, at most 1.1 |  | 0.9474 to 1.043 | 0.9605 to 1.079 | 0.9363 to 1.016 | met |
| offset | at least -8, at most 8 | mV | -5.625 to 6.847 | -6.196 to 6.219 | -5.412 to 7.304 | met |
| offset_stretch | at least -4, at most 4 | mV | -5.625 to 6.847 | -6.196 to 6.219 | -5.412 to 7.304 | missed (stretch) |
| noise | at most 200 | uV | 74.93 | 65.5 | 86.54 | met |
| thd | at most -40 | dB | -57.99 | -48.96 | -72.03 | met |
| idd | at most 25 | uA | 23.87 |  |  | met |
| model_agreement | at least -3, at most 3 | % | 0.0531 | 0.2047 | 0.0521 | met |
| function_typ | at most -20 | dB | -26.71 |  |  | met |
| function | at most -30 | dB | -35.5 | -37.3 | -33.92 | met |
| buffer_pm | at least 45 | deg | 63.22 | 65.08 | 61.57 | met |
| dvcc_pm | at least 45 | deg | 50.32 | 48.55 | 54.76 | met |
| startup | at most 200 | us | 145 | 131.9 | 119.7 | met |
| q_trimmed | at least 0.98, at most 1.02 |  | 1.004 | 1.008 | 0.9888 | met |
| x_loop_saturation | at least 0 | mV | 23.07 | 20.58 | 22.82 | met |
| q_step | at most 1.6 | % | 1.44 | 1.469 | 1.427 | met |
| q_monotonic | at least 0 | % | 1.3 | 1.317 | 1.295 | met |
| q_f0_shift | at most 0.3 | % | 0.202 | 0.1527 | 0.2725 | met |
| zsink_pm | at least 45 | deg | 59.13 | 60.48 | 57.81 | met |
| zsink_pm_mismatch | at least 45 | deg | 58.44 to 60.68 | 59.28 to 61.54 | 57.62 to 59.84 | met |
| zdrain_pm | at least 45 | deg | 53.82 | 54.41 | 54.63 | met |
| zdrain_pm_mismatch | at least 45 | deg | 56.23 to 58.68 | 54.38 to 56.3 | 55.08 to 56.93 | met |
| ap_ripple | at most 1 | dB | 0.5372 | 0.5112 | 0.6218 | met |
| ap_ripple_mismatch | at most 1 | dB | 0.07114 to 1.216 |  |  | missed, listed in signoff/pending |
| ap_q | at least 1.8, at most 2.2 |  | 2.059 | 2.079 | 2.033 | met |

The margin aims below are the project's own and gate nothing. Each figure comes from the same run: a sigma is a sixth of the row's 3 sigma span and a mean its centre.

| Row | Aim | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| q_mismatch | mean less and plus 3 sigma within 0.93 to 1.07 | 0.9474 to 1.043 | 0.9605 to 1.079 | 0.9363 to 1.016 | short of the aim at ss_cold |
| q_mismatch | sigma at most 1.8% of the mean | 1.596 | 1.934 | 1.354 | short of the aim at ss_cold |
| offset_stretch | sigma at most 1.0 mV | 2.079 | 2.069 | 2.119 | short of the aim at tt, ss_cold, ff_hot |
| offset_stretch | mean of the samples within 0.3 mV | 0.6112 | 0.01148 | 0.9458 | short of the aim at tt, ff_hot |
| dvcc_pm | at least 55 deg | 50.32 | 48.55 | 54.76 | short of the aim at tt, ss_cold, ff_hot |
| x_loop_saturation | at least 50 mV | 23.07 | 20.58 | 22.82 | short of the aim at tt, ss_cold, ff_hot |
| trim_low | at most 45.5 kHz | 45.45 |  |  | aim met |
| trim_high | at least 77.8 kHz | 77.85 |  |  | aim met |

<!-- end of results -->

`make seeds-120` on commit a4a4026 (run folders build/seeds-120, extracted core) gives the two rows with least margin with 120 seeds at their worst corner. Q at ss_cold has a mean of 1.010 and a sigma of 2.59%, so the mean less and plus 3 sigma spans 0.933 to 1.088: within the specification's 0.9 to 1.1, and outside the project's aim of 0.93 to 1.07 with a sigma of 1.8%. The LP offset at ff_hot has a mean of +0.84 mV and a sigma of 1.97 mV, so it spans -5.07 to +6.75 mV: within the specification's 8 mV, and the 4 mV stretch is missed. The dc bench splits the offset at the buffer (sigma 0.45 mV) and at the OTA's o2 input (1.45 mV). With no mismatch the offset is +0.43, -0.16 and +0.75 mV at tt, ss_cold and ff_hot on the extracted core, over the project's 0.3 mV aim at tt and ff_hot, and the buffer gives +0.30, +0.20 and +0.59 mV of it (doc/mismatch.rst). The 30-seed rows of the whole run, whose redrawn core draws its mismatch afresh, read an offset sigma of 2.07 to 2.12 mV, near that estimate. doc/mismatch.rst (`make mismatch` on commit 4225c84, schematic, tt) gives each device's share and the systematic offset of each corner. Three devices, the two o2 source units among them, could not be measured and are left out of its totals, so its offset total of 1.89 mV is low. doc/failures.rst gives the attempts at the offset stretch and at the margins. The offset stretch needs about half of the random offset of the DVCC, the OTA and the buffer at once. Their largest shares are the DDA's pfet load, whose mismatch reaches the input at 1.3 mV/mV because it runs in weak inversion, and the OTA's o1 and o2 mirrors; at ss_cold, 1.62 V and -20 C neither load has the headroom to run in strong inversion, larger loads or a larger Miller capacitor cost dvcc_pm or the all-pass ripple, and the best DDA load found (commit 8082b80, offset sigma 1.79 against 2.33 mV at tt with 30 samples on each commit) left some ac samples at ss_cold without an operating point.

![DVCCCTA core layout](doc/dvcccta_layout.png)

doc/datasheet.rst is the datasheet, with every figure's limit, margin, corner, source and run, generated from the run named in the results table and from `make population`. The layout picture comes from `make layout-plot`. doc/mismatch.rst gives each device's share of the Q, f0 and offset sigma, doc/crossings.rst the block benches at the four supply and temperature crossings of every corner, doc/trim_dac.rst the trim DAC, doc/startup.rst the start-up time at both ends of each trim under both input conditions, doc/design_review.rst the review findings with the test or run that covers each, and doc/failures.rst every design failure with its cause and fix. The response plot is doc/responses.png, from `make plots` (the ac bench at tt on the extracted core, redrawn on commit 9393d44).

## Ports

| Pin | Direction | Function |
|---|---|---|
| vin1, vin2, vin3 | input | filter inputs at a common mode of vdd/2; the mode is set by which inputs carry the signal |
| vout | output | buffered filter output into the ADC's 5 pF sampling load |
| iref | input | 1 uA PTAT reference at 27 C, flowing into the pin |
| trim0 to trim5 | input | static f0 trim code, trim0 the LSB, CMOS levels |
| qtrim0 to qtrim3 | input | static Q trim code, qtrim0 the LSB, CMOS levels; code 8 is the untrimmed Q |
| ap | input | static CMOS level, high for the all-pass mode and low in every other mode |
| vdd, vss | supply | 1.62 to 1.98 V |

| Mode | vin1 | vin2 | vin3 | ap | Response at vout |
|---|---|---|---|---|---|
| low-pass | common mode | signal | common mode | low | non-inverting low-pass |
| inverted band-pass | common mode | common mode | signal | low | band-pass, 180 degrees at f0 |
| high-pass | signal | common mode | signal | low | high-pass |
| notch | signal | signal | signal | low | notch at f0 |
| all-pass | signal | signal | signal | high | all-pass, pole and zero at f0 with Q = 2 |

## Trim

The production trim applies a 61.24 kHz, 30 mVpp tone to vin3 in the inverted band-pass mode, fits a sine at the known frequency to vin3 and vout, and takes the phase error as the angle of -Vout conj(Vin3) less the design phase offset, wrapped to (-180, 180]. A positive error means the pole lies above the tone. The six bits are searched from the MSB on the sign of the error, and the better of the two codes that bracket the crossing is kept, so the quantisation error stays within half a step. A reading is a failed measurement, never a decision, when the error is over 90 degrees, when the fit leaves a residual over 10% of the tone's rms at vin3 or vout, or when the amplitude ratio at vout against vin3 is not one that a live band-pass gives at that phase. A second-order band-pass gives G cos(error), and the implied peak gain G must lie between 0.5 and 2 (it is about 0.97). A vout stuck at a level, a vout of noise alone and a vout 60 dB down therefore stop the trim with an error. The design phase offset has two parts, both written to tolquad/design_phase.json by `make phase-offset`. The first is the phase at vout at the band-pass peak (buffer and loop lag), measured once at tt on the extracted core. The second is the band-pass phase that puts the trimmed pole 0.9% above the tone. IB1 carries a temperature term that follows the X loop's slope factor, so f0 with the code held moves little with temperature, and most of what is left is the supply: in `make population` on commit 7f7d426 f0 falls 2.64% from its trimmed value at -20 C and 1.62 V at ss_cold and rises about 0.7% at 85 C and 1.98 V at tt and ff_hot. Aiming 0.9% high centres that drift between the held limits and leaves the trimmed error within 2% (doc/failures.rst). The same code reads tester records (CSV with time, vin3 and vout) and ngspice output.

The Q trim follows at the chosen f0 code, with the f0 code searched at Q code 8. Two tones of 7.5 mVpp each, at f_t/r and f_t r about the pole that the f0 trim aims at (f_t = 61.24 kHz x 1.009, r = sqrt(5/2)), are applied to vin3 in one transient and fitted together. Each tone's phase error is taken as in the f0 trim, less that tone's own design phase offset, and with t1 and t2 the tangents of the two errors a band-pass gives f0^2 = (t2 f1 - t1 f2)/(t2/f1 - t1/f2) and Q = -t1/(f1/f0 - f0/f1). r keeps 99.86% of the largest phase slope against Q, puts each tone near 43.5 degrees at Q = 1, and makes two periods of the low tone exactly five of the high one. The four Q bits are searched from the MSB on the sign of Q - 1, and of the two codes that bracket Q = 1 the nearer is kept. Every failure rule of the f0 reading holds at both tones, and a reading also fails when a tone is missing, when the pole lies outside the tones (as with the tones swapped), or when the pair solves to an f0 or Q that no live part gives. The tones' design phase offsets are the measured phase less the ideal phase of the f0 and Q fitted to the AC sweep on the extracted core at tt, f0 code 31 and Q code 8, without the target shift; `make phase-offset` writes them beside the f0 offset. The datasheet gives the procedure step by step.

The Q code scales IB1 by (77 + q)/85 and IB2 by 100/(92 + q) through levels of identical nfet cells in the bias block, IB2's cells switched on the diode side, so Q moves by about 1.45% of its code-8 value a step while f0 stays within 0.25%. Q code 8 gives the untrimmed filter, on which every other row is run.

The procedure reports the untrimmed pole at code 31, the trimmed error, the chosen Q code with the Q before and after the Q trim, and the error with both codes held. A run at the trim condition (27 C, 1.8 V) also holds the code at the four combinations of -20 and 85 C with 1.62 and 1.98 V and prints the signed error of largest magnitude as held_worst_pct, with its temperature and supply. f0 is always read as the band-pass centre of an AC sweep at vout, never from the trim's own phase criterion.

## Model

model/dvcccta.va is the DVCCCTA written as its port equations for OpenVAF, in the notation of the reference paper (Section II, equations 1 and 2, and the non-ideal gains of Section IV, equation 12). X follows alpha (y1 - y2) through Rx, and Z copies IX with gain beta. o1 and o2 sink gm1 (vz - vref2) and gm2 (vz - vref2) with their own gains. Rx = nx VT/(2 IB1) and gm = IB2/(2 n VT) follow the bias currents that flow into the model's ib1 and ib2 pins, so the model tracks the trim code through the transistor bias block. Each transconductance carries one pole and one zero for its droop and a first-order all-pass, (1 - s delay)/(1 + s delay), for the delay of its inner loop, so its excess phase holds across the band that the Q trim reads. The node capacitances at y1, y2, z and o2, the o2 output conductance and two input-referred offsets complete it. The model is continuous-time only.

The model bench (`python3 -m tolquad.model.fit`, bench model of signoff/tolquad.toml) fits the model at each corner from block simulations on the same netlist as the other benches, the extracted core fed by the bias block. The core's signal pins are held through ammeters with x on vref and z at the dc level of vref2. z does not follow vref2 at AC, because in the filter vref2 moves with z by about 1% through the OTA's input pair and the OTA sees only the difference. An operating point gives the bias currents and the offsets. AC runs at 1 kHz, at both Q tones and at 61.24 kHz, driving y1, y2, z and lp in turn, give the Z current per volt of (y1 - y2) (gX, never the conductance seen at X), the damping at z (gm1 with the output conductances), the o2 current per volt of z (gm2), and the node admittances. Gain, pole, zero and delay come from the four frequencies by least squares, o1 takes o2's pole, zero and delay, since they share the OTA's mirror nodes, and o1's gain and cz are solved over the same four. The bench then runs spice/tolquad.spice with the model in place of the core (the kit's C1 and C2, the bias block and the buffer as in the filter) and the transistor filter, both at code 31 as an AC sweep at vout from vin3. It prints each fitted parameter, model_f0_khz, transistor_f0_khz and bp_f0_error_pct, the model's band-pass centre against the transistors'. `make model` builds build/model/dvcccta.osdi, and CI stops if openvaf is missing.

## Planted faults

Each planted fault is a patch under tests/faults/ that signoff applies to a copy of the project, never to the product. The sign-off fails if the row or check named beside it still passes with the fault in place.

| Fault | Slip | Caught by |
|---|---|---|
| buffer_miller_plates | the buffer's Miller plates drawn at 6 um instead of 16 um | buffer_pm (loop bench) |
| ib2_unit_dropped | the bias block copies IB2 through three mirror units instead of four, so the model's gm1 and gm2 fall by a quarter | q (ac bench) |
| ap_halves_o1 | the all-pass switch halves o1 instead of removing half of o2, in the schematic and the drawn core | ap_ripple (allpass bench) |
| dda_drain_swapped | one DDA input device drawn with its drain on the wrong side of the load | LVS of the drawn core (signoff/tolquad_core.toml) |

## Population trim

`make population` runs the production trim on 1,000 model parts at each of tt, ss_cold and ff_hot, outside CI. The block benches of tolquad.model.fit are run on the extracted core with 30 mismatch samples at the corner and without mismatch at the trim condition and the four held crossings. Each part is the Verilog-A model with its parameters drawn from the spread of the samples, fed by the bias currents of its f0 and Q codes, with C1 and C2 as measured and a one-pole follower fitted to the transistor buffer. The parts are trimmed by the same searches and readings as the transistor filter, the f0 trim first and then the Q trim, many parts to one ngspice deck, and f0 and Q are read from AC sweeps at code 31, after the f0 trim, after both trims and with both codes held. The Q code's effect on IB1 and IB2 comes from a dc sweep of the nominal bias block over the Q codes. The nominal part is checked against the model filter and the transistor filter for f0, Q, the angle at f0 and the Q reading.

`make population` on commit 7f7d426 (run folder build/population, about 100 min at -j 2 beside a CI run) trimmed all 3,000 parts with both trims, and no reading failed. No part lay beyond the specification's 2% trimmed limit (trimmed error -0.15% to +1.89% over the three corners, the top at ff_hot), and no part lay beyond its 5% held limit or the 3% held stretch. The worst held error spans -2.21% to +2.19% at tt, -2.82% to -1.58% at ss_cold and -1.52% to +2.57% at ff_hot. The trim still aims 0.9% above the tone: at ss_cold every part's worst held error falls at -20 C and 1.62 V and at ff_hot at 85 C and 1.98 V, so a lower aim would take ss_cold towards 3% and a higher one would take the trimmed error at ff_hot past 2%. The Q trim chose Q codes 2 to 14. Q at code 31 spans 0.919 to 1.084, Q after the f0 trim 0.930 to 1.093 and Q after both trims 0.988 to 1.013, so every part lies within the project's 0.98 to 1.02. doc/population.rst gives every corner and the checks of the nominal part against the model filter and the transistor filter. The Q trim of ideal parts is also covered by pytest (tests/test_population.py).

## Use

The project needs `signoff`, the sign-off command of this design flow, installed on the machine; only SIGNOFF PASS, its last line, is signed off. It also needs ngspice, OpenVAF, Magic and netgen, the SKY130 kit under `$PDK_ROOT`, GNU make and Python 3 with numpy, scipy, matplotlib and pytest (`.ci/run` installs what is missing). `make layout-plot` also needs KLayout.

Two commands serve most uses:

- `make trim` draws the core if it is not drawn yet, runs the production trim (f0, then Q) at tt on the extracted core and prints, for each supply and temperature at which the codes are held, the chosen f0 and Q codes, the untrimmed f0, the trimmed error, the Q before and after the Q trim, the held error, and the worst held drift.
- `make check` builds the model, runs the tests, draws the layout and then runs `signoff run` on every configuration in signoff/, as CI does.

Every figure that is not yet met, and every part not yet built, is listed in signoff/pending with its best figure and reason, and CI prints that list. It holds the project's own ap_ripple_mismatch (1.216 dB against 1 dB) and the cells and layout faults of the macro that are not drawn yet (the buffer, the capacitor array, the bias block and the top cell). The whole of .ci/run took 47 min 11 s on 8 cores and 357 min 38 s of CPU time on a clean clone of commit d43c354 with nothing else running, and prints both at its end. That misses the specification's 30-minute aim and stands in signoff/pending (ci_wall_time). The benches of commit a06c8e4, whose run took 16 min 28 s on an earlier machine, take as long a run on this one as today's, and the mirrors benches add about 13 CPU-minutes.

| Target | What it does |
|---|---|
| `make model` | compiles model/dvcccta.va with OpenVAF into build/model/dvcccta.osdi |
| `make layout` | draws the DVCCCTA core with Magic into build/layout/dvcccta.gds (CI runs it before the sign-off) |
| `make layout-plot` | redraws doc/dvcccta_layout.png from that layout |
| `make phase-offset` | measures the design phase offsets of the f0 tone and both Q tones on the extracted core at tt and writes tolquad/design_phase.json |
| `make blocks` | runs the block benches used while sizing (add `CORNER=ss_cold` for another corner); the bias block bench also steps the Q code |
| `make crossings` | runs every block bench at the four supply and temperature crossings of every corner and writes doc/crossings.rst |
| `make mismatch` | writes the per-device mismatch budget, doc/mismatch.rst, on the schematic |
| `make population` | trims 1,000 model parts at each corner and writes doc/population.rst and doc/population.png |
| `make offset-300` | runs the offset bench with 300 seeds at tt into build/offset-300.log |
| `make seeds-120` | runs the ac bench with 120 seeds at ss_cold (Q) and the dc bench with 120 seeds at ff_hot (offset) into build/seeds-120-ac.log and build/seeds-120-dc.log; `Q_CORNER` and `OFFSET_CORNER` choose other corners |
| `make startup-table` | runs the start-up bench at both ends of the f0 code, the Q code and ap, with the inputs rising with the supply and held at their common mode, at every corner, and writes doc/startup.rst |
| `make plots` | redraws doc/responses.png |
| `make datasheet-plots` | reruns the sweep, trim, held f0, noise density and operating point benches at tt on the extracted core, redraws doc/trim_f0.png, doc/held_f0.png and doc/noise_density.png and records the runs in doc/datasheet_runs.json |
| `make datasheet RUN="..."` | writes doc/datasheet.rst from doc/datasheet.in.rst and the last whole run in build/signoff, which RUN describes (`DATASHEET_OPTIONS` passes --core-run, --signoff-dir or --no-population) |

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file: dvcc, ota, bias (typed out by spice/bias.py), buffer, dvcccta, tolquad |
| bench/ | the filter benches, their fixture, and bench/blocks/ for the block benches |
| model/ | the Verilog-A model of the DVCCCTA |
| tolquad/ | the benches' own drivers: seeded operating points (seeded.py) and the Z mirror loops (mirrors.py) |
| tolquad/tester/ | what runs on the tester: the f0 and Q trim readings and searches, record readers, the trim bench and the design phase offsets |
| tolquad/model/ | the model fit and model bench, and the population's model parts and their trim |
| tolquad/docs/ | the generators of the README results, the datasheet, its plots, the mismatch, crossings and population tables |
| layout/ | the Magic script that draws the DVCCCTA core, and the script that plots it |
| tests/ | pytest cases; cases/ holds the project's own inputs, faults/ the planted-bug patches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet and its template, design review table, failure notes, plots |
