# Tolquad

Tolquad is a resistorless gm-C universal biquad, delivered as a hard macro for an ultrasonic proximity sensor chip on SKY130 at 1.8 V. It filters the transducer preamp's output ahead of the chip's ADC. One differential voltage current controlled conveyor transconductance amplifier (DVCCCTA) and two grounded 20 pF MIM capacitors set a pole at 61.24 kHz with Q = 1, and a 6-bit production trim holds the pole within 2% of that frequency. The topology is the three-input, single-output voltage-mode filter of "Universal Biquadratic Filter Employing Single Differential Voltage Current Controlled Conveyor Transconductance Amplifier" (S. Maiti and R. R. Pal, Section III, equation 3), built here in weak-inversion CMOS.

The DVCC's X stage is a translinear class-AB loop whose devices each have their body tied to their own source, so Rx = nUT/(2 IB1) holds over supply. The OTA gives gm = IB2/(2 nUT). Both bias currents come from one PTAT reference through one binary-weighted DAC, so f0 moves linearly with the trim code while Q, which rests on a current ratio, holds.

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

Every figure below is from the schematic (no layout is drawn yet), from one run of `signoff run signoff/tolquad.toml` on the sources of commit 40105f0, repeated with identical values by `.ci/run` on a clean clone of commit 2366f04, at the corners of the locked limits: tt (27 C, 1.8 V), ss_cold (ss, -20 C, 1.62 V, resistors and capacitors high) and ff_hot (ff, 85 C, 1.98 V, low). The rows marked missed stand in signoff/pending with their best figures and reasons, so the sign-off ends SIGNOFF OPEN, not PASS. The response plot is doc/responses.png, from `make plots` (the ac bench at tt).

| Specification row | Limit | tt | Worst over corners | Status |
|---|---|---|---|---|
| f0 after trim (f0_trimmed) | within 2% | -0.28% (code 33) | -0.58% at ss_cold (code 50) | met |
| f0 with the code held (f0_held) | within 5% | -4.63 to +3.61% | +16.64% at ff_hot, 85 C, 1.98 V | missed |
| f0 with the code held, stretch | within 3% | -4.63 to +3.61% | +16.64% at ff_hot | missed (stretch) |
| f0 at code 0 (trim_low) | at most 46 kHz | 45.82 kHz | tt only | met |
| f0 at code 63 (trim_high) | at least 77 kHz | 74.46 kHz | tt only | missed |
| largest step (trim_step) | at most 1.1% | 1.028% | 1.028% at tt | met |
| smallest step, 30 samples (trim_monotonic) | at least 0 | 0.314% | 0.314% | met |
| Q | 0.9 to 1.1 | 1.006 | 1.187 at ff_hot | missed |
| Q, 3 sigma of 30 samples (q_mismatch) | 0.9 to 1.1 | 0.888 to 1.134 | tt only | missed |
| LP offset, 3 sigma of 30 samples | within 8 mV | -9.34 to 11.91 mV | tt only | missed |
| LP noise, 1 to 200 kHz | at most 200 uVrms | 81.3 uVrms | 101.0 uVrms at ff_hot | met |
| LP THD, 30 mVpp at 15 kHz | at most -40 dB | -61.2 dB | -51.8 dB at ss_cold | met |
| supply current | at most 25 uA | 19.76 uA | tt only | met |
| notch depth at f0 (function_typ) | at most -20 dB | -25.2 dB | tt only | met |
| LP gain at 500 kHz against 5 kHz (function) | at most -30 dB | -39.4 dB | -34.2 dB at ff_hot | met |
| buffer phase margin into 5 pF | at least 45 degrees | 75.9 degrees | 74.7 degrees at ff_hot | met |
| DVCC input loop phase margin | at least 45 degrees | 55.6 degrees | 43.9 degrees at ff_hot | missed |
| start-up to 2 mV after a 10 us ramp | at most 200 us | 136 us | 182 us at ss_cold | met |
| model BP centre against the transistors | within 3% | no model yet | | open |

Untrimmed, the pole lies at 60.16 kHz at tt (-1.76%), 53.32 kHz at ss_cold (-12.9%) and 68.73 kHz at ff_hot (+12.2%), all at code 31, from the trim bench of the same run. At tt and code 31 the ac bench gives an LP gain of -0.01 dB at 1 kHz, an HP gain of +0.11 dB at 600 kHz and a phase of -4.14 degrees at vout against vin3 at the band-pass centre, which is the stored design phase offset.

## Ports

| Pin | Direction | Function |
|---|---|---|
| vin1, vin2, vin3 | input | filter inputs at a common mode of vdd/2; the mode is set by which inputs carry the signal |
| vout | output | buffered filter output into the ADC's 5 pF sampling load |
| iref | input | 1 uA PTAT reference at 27 C, flowing into the pin |
| trim0 to trim5 | input | static trim code, trim0 the LSB, CMOS levels |
| vdd, vss | supply | 1.62 to 1.98 V |

| Mode | vin1 | vin2 | vin3 | Response at vout |
|---|---|---|---|---|
| low-pass | common mode | signal | common mode | non-inverting low-pass |
| inverted band-pass | common mode | common mode | signal | band-pass, 180 degrees at f0 |
| high-pass | signal | common mode | signal | high-pass |
| notch | signal | signal | signal | notch at f0 |

## Trim

The production trim applies a 61.24 kHz, 30 mVpp tone to vin3 in the inverted band-pass mode, fits a sine at the known frequency to vin3 and vout, and takes the phase error as the angle of -Vout conj(Vin3) less the design phase offset, wrapped to (-180, 180]. A positive error means the pole lies above the tone. The six bits are searched from the MSB on the sign of the error, and the better of the two codes that bracket the crossing is kept, so the quantisation error stays within half a step. A reading is a failed measurement, never a decision, when the error is over 90 degrees, when the fit leaves a residual over 10% of the tone's rms at vin3 or vout, or when the amplitude ratio at vout against vin3 is not one that a live band-pass gives at that phase. A second-order band-pass gives G cos(error), and the implied peak gain G must lie between 0.5 and 2 (it is about 0.97). A vout stuck at a level, a vout of noise alone and a vout 60 dB down therefore stop the trim with an error. The design phase offset (buffer and loop lag at the pole) is measured once on the schematic at tt by `make phase-offset` and stored in tolquad/design_phase.json. The same code reads tester records (CSV with time, vin3 and vout) and ngspice output.

The procedure reports the untrimmed pole at code 31, the trimmed error, and the error with the code held. A run at the trim condition (27 C, 1.8 V) also holds the code at the four combinations of -20 and 85 C with 1.62 and 1.98 V and prints the signed error of largest magnitude as held_worst_pct, with its temperature and supply. f0 is always read as the band-pass centre of an AC sweep at vout, never from the trim's own phase criterion.

## Use

The project needs `signoff`, the sign-off command of this design flow, installed on the machine; only SIGNOFF PASS, its last line, is signed off. It also needs ngspice, the SKY130 kit under `$PDK_ROOT`, GNU make and Python 3 with numpy, scipy, matplotlib and pytest (`.ci/run` installs what is missing).

Two commands do the set-up:

- `make trim` runs the production trim at tt on the schematic and prints, for each supply and temperature at which the code is held, the chosen code, the untrimmed f0, the trimmed error and the held error, and the worst held drift.
- `make check` runs the tests and then `signoff run` on every configuration in signoff/, as CI does.

Every figure that is not yet met, and every part not yet built, is listed in signoff/pending with its best figure and reason; CI prints that list. `make blocks` runs the block benches used while sizing (add `CORNER=ss_cold` for another corner), `make plots` redraws doc/responses.png, and `make offset-300` runs the long offset estimate.

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file: dvcc, ota, bias (typed out by spice/bias.py), buffer, dvcccta, tolquad |
| bench/ | the filter benches, their fixture, and bench/blocks/ for the block benches |
| tolquad/ | trim procedure, waveform and sweep measurement, plots |
| tests/ | pytest cases; cases/ holds the project's own inputs, faults/ the planted-bug patches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, failure notes, plots |
