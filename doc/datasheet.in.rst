Tolquad
=======

Tolquad is a resistorless gm-C universal biquad, delivered as a hard macro for SKY130 at 1.8 V. One differential voltage current controlled conveyor transconductance amplifier (DVCCCTA) and two grounded 20 pF MIM capacitors set a pole at 61.24 kHz with Q = 1. The filter is the three-input, single-output voltage-mode biquad of "Universal Biquadratic Filter Employing Single Differential Voltage Current Controlled Conveyor Transconductance Amplifier" (Section III, equation 3), built here in weak-inversion CMOS. A bias block derives every current of the DVCCCTA from a 1 uA PTAT reference through a 6-bit trim DAC, which moves the pole from below 46 kHz to above 77 kHz, and a unity-gain buffer drives the output into the ADC's 5 pF sampling load. The trim code is chosen once at production test and then held, which keeps the pole within 2% of 61.24 kHz at the trim condition and within 5% over supply and temperature.

Block diagram
-------------

::

      lp ──► y1 ┌─────────── dvcccta ────────────┐
    vin2 ──► y2 │ dvcc: DDA ─► w=wf ─► X stage   │        C2
                │   x ─ vref        z(+) ──┐     │   lp ──┤├── vin1
                │ ota: in+ = z, in- = vref2│     │    │
                │   o1 ─► z (damping) ◄────┘     │    └─► buffer (follower) ─► vout ─► ADC 5 pF
                │   o2 ─► lp ───────────────────────►
                └────────────────────────────────┘   z ──┤├── vin3
     iref (PTAT 1 uA) ─► bias: trim DAC ─► ib1, ib2, ibd, ibuf, vref, vref2      C1

The X stage of the DVCC is a translinear class-AB loop whose devices each have their body tied to their own source, so its resistance Rx = nUT/(2 IB1) holds over supply. The OTA gives gm = IB2/(2 nUT). IB1 and IB2 come from the same trim DAC, so the code moves gX and gm together and f0 with them, while Q rests on the ratio of the two currents and holds.

Each Z mirror closes its diode side through a source follower, which holds the mirror node where its cascodes need it at ss_cold. The nfet mirror's follower carries a 1.8 pF MIM capacitor from its gate to its source, which keeps that loop's phase margin near 60 degrees. The follower holds both plates together at the filter's frequencies, so the capacitor adds no lag at f0. Rows zsink_pm and zdrain_pm hold both loops to 45 degrees.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Function
   * - vin1, vin2, vin3
     - input
     - filter inputs at a common mode of vdd/2; the mode is set by which inputs carry the signal
   * - vout
     - output
     - buffered filter output into the ADC's 5 pF sampling load
   * - iref
     - input
     - 1 uA PTAT reference at 27 C, flowing into the pin
   * - trim0 to trim5
     - input
     - static f0 trim code, trim0 the LSB, CMOS levels
   * - qtrim0 to qtrim3
     - input
     - static Q trim code, qtrim0 the LSB, CMOS levels; code 8 is the untrimmed Q
   * - ap
     - input
     - static CMOS level, high for the all-pass mode and low in every other mode
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

Modes
-----

An input that carries no signal is held at the common mode. In the all-pass mode (condition (v) of the reference paper, Section III) ap switches off a half unit of the OTA's o1 output equal to half of o2, so o1 falls from 1.223 to 0.723 of o2 and the numerator becomes about the mirror image of the denominator. o1 sits above the ideal half of o2 because the loop's excess phase weighs more in the denominator's s-term than in the numerator's. The pole Q is then about 2.

.. list-table::
   :header-rows: 1
   :widths: 18 13 13 13 7 36

   * - Mode
     - vin1
     - vin2
     - vin3
     - ap
     - Response at vout
   * - low-pass
     - common mode
     - signal
     - common mode
     - low
     - non-inverting low-pass
   * - inverted band-pass
     - common mode
     - common mode
     - signal
     - low
     - band-pass, 180 degrees at f0
   * - high-pass
     - signal
     - common mode
     - signal
     - low
     - high-pass
   * - notch
     - signal
     - signal
     - signal
     - low
     - notch at f0
   * - all-pass
     - signal
     - signal
     - signal
     - high
     - all-pass, pole and zero at f0 with Q = 2

Operating point
---------------

The table gives the operating point at tt, 27 C and 1.8 V with the trim code at 31, the middle of its range. Each figure names the run that printed it. gX, gm1 and gm2 are the block measurements of the model bench on the extracted core. gm1 includes the output conductances at z, and o1 is drawn larger than o2 to cancel the quadrature part of the loop's excess phase, so Q rests on gX against gm1 and f0 on gX with gm2.

{{operating_point}}

Start-up
--------

Tolquad has no enable or reset pin and starts from the supply alone. The bias block derives every current from iref as the supply comes up, with start-up kicks on the DAC buses and the Q trim levels, and the filter then settles on its own pole. The start-up time is taken from the start of a 10 us supply ramp until vout stays within 2 mV of its final level.

The specification's start-up limit of 200 us is held with the inputs rising with the supply at vdd/2, the condition of the startup bench that judges the row. The bench runs f0 code 31 with Q code 8 and ap low, and f0 code 0 with ap high at Q code 15 and at Q code 0, the two slowest settings of the start-up table, and holds the worst of the three. It reads 145.0, 131.9 and 119.7 us at tt, ss_cold and ff_hot in the whole run that the specification table names.

The start-up table of this reference manual ("Start-up at every trim setting") runs both ends of the f0 code, of the Q code and of ap at every corner of the startup row, under two input conditions (``make startup-table`` on commit 7f7d426, run folder build/startup-table). With the inputs rising with the supply, every setting starts within 200 us, and the slowest is f0 code 0 with Q code 15 and ap high at 145.0 us at tt. With the inputs already at their final common mode when the supply ramps, as from a preamp that is powered first, the specification's 200 us is not met. The slowest setting, f0 code 0 with Q code 15 and ap high, takes 281.3 us at ss_cold and 243.2 us at tt, and seven of the 24 held readings exceed 200 us. Most of the held time is spent after the bias currents are up, while the core slews lp and z from 0 V up to the held inputs' common mode, so a system that powers the preamp first must allow for the longer start-up.

Trim
----

The pole is trimmed at 27 C and 1.8 V in the inverted band-pass mode. A 61.24 kHz, 30 mVpp tone is applied to vin3 with vin1 and vin2 at the common mode, and the phase of vout against vin3 is read once the response has settled. A sine at the known frequency is fitted to vin3 and to vout, and the phase error is the angle of -Vout conj(Vin3) less the design phase offset, wrapped to (-180, 180]. The design phase offset is the lag of the buffer and the loop at the pole, measured on the extracted core at tt by ``make phase-offset``, plus the band-pass phase that puts the trimmed pole 0.9% above the tone. The trim aims high because f0, with the code held, falls 2.64% from its trimmed value at -20 C and 1.62 V at ss_cold and rises about 0.7% at 85 C and 1.98 V at tt and ff_hot (``make population`` on commit 7f7d426). Both parts are stored in tolquad/design_phase.json. A positive error means that the pole lies above the tone.

The six bits are searched from the MSB. A trial bit is kept when the error is negative and cleared when it is positive, and after the LSB the better of the two codes that bracket the crossing is kept, so the error left is within half a step. A search takes six or seven readings. A reading is a failed measurement, never a decision, when the error is over 90 degrees, when the fit leaves a residual over 10% of the tone's rms at vin3 or vout, or when the amplitude ratio of vout to vin3 implies a band-pass peak gain outside 0.5 to 2 (a live part gives about 0.97). A vout stuck at a level, a vout of noise alone or a vout 60 dB down therefore stops the trim with an error, and the part is rejected.

The Q trim follows the f0 trim at the chosen f0 code; the f0 code is searched with the Q code at 8. Two tones of 7.5 mVpp each are applied to vin3 together, at f_t/r and f_t r, where f_t = 61.24 kHz x 1.009 is the pole that the f0 trim aims at. Both are fitted together by least squares at both frequencies, with an offset and a drift, over four periods of the low tone after two periods of settling. Each tone's phase error is the angle of -Vout conj(Vin3) at that tone less that tone's design phase offset, wrapped to (-180, 180]. A band-pass gives tan(error) = -Q (f/f0 - f0/f) at each tone, so the tangents t1 and t2 at f1 and f2 give the pole and its Q together:

   f0^2 = (t2 f1 - t1 f2) / (t2/f1 - t1/f2),   Q = -t1 / (f1/f0 - f0/f1)

r is sqrt(5/2) = 1.581. The phase moves with Q most where x - 1/x = 1/Q, r = 1.618 at Q = 1, and r = 1.581 keeps 99.86% of that slope. Each tone then reads about 43.5 degrees at Q = 1, well inside 90. f2/f1 = 2.5 is not an integer, so no harmonic of the low tone falls on the high one, and two periods of the low tone are exactly five of the high one, so the fitted window holds whole periods of both. The four bits are searched from the MSB. Q rises with the code by about 1.5% a step, so a trial bit is cleared when Q reads over 1 and kept when under, and of the two codes that bracket Q = 1 the one with Q nearer to 1 is kept. A search takes four or five readings.

Every rule of the f0 reading holds at each tone: an error over 90 degrees, a fit residual over 10% of the tone's rms, or a gain that no live band-pass gives is a failed measurement. A Q reading also fails when either tone at vin3 is under a quarter of the other (a tone is missing), when the low tone does not read positive and the high tone negative (the pole lies outside the tones, as when the tones are swapped), and when the pair solves to an f0 outside 0.7 to 1.43 times the tone centre or a Q outside 0.5 to 2. An output of the wrong sign reads near 180 degrees and fails at once.

Each tone's design phase offset is the phase of -vout against vin3 at that tone less the ideal band-pass phase of the f0 and Q fitted to the magnitude of the same AC sweep between its -3 dB points, at tt with f0 code 31 and Q code 8, and without the f0 trim's target shift. ``make phase-offset`` stores both offsets, the tones and the fitted pole in tolquad/design_phase.json. The tones are small because the offsets come from a small-signal sweep: on the schematic the transient phase stood within 0.07 degrees of the AC phase at 7.5 mVpp a tone, against 0.22 degrees at 15 mVpp.

The trim bench and a tester use the same measurement code. On a tester the procedure is as follows.

1. Power the part at 1.8 V and 27 C with 1 uA into iref, and hold vin1 and vin2 at 0.9 V.
2. Drive trim0 to trim5 to the trial code at CMOS levels. The pins drive the trim DAC's switches directly and nothing latches them, so the code must stay applied.
3. Apply the tone to vin3 around 0.9 V. The trim bench starts each code from its operating point and lets six periods (98 us) pass before the fit. A tester must also let the bias settle after a code change, which the benches have not simulated.
4. Record vin3 and vout over the next four periods and store the record as a CSV file with the columns time, vin3 and vout, in seconds and volts. The trim bench takes 200 points a period. The fit needs no fixed rate, but no other rate has been run.
5. Read the record with ``tolquad.tester.record.read_tester_csv`` and take the phase error from ``tolquad.tester.phase.record_error_deg`` with the tone frequency, the design phase offset and four periods. A ``RecordError`` or ``MeasurementError`` rejects the part.
6. ``tolquad.tester.search.binary_search`` calls steps 2 to 5 for each trial code and returns the chosen code with every reading.
7. With trim0 to trim5 at the chosen code, drive qtrim0 to qtrim3 to each trial Q code, apply both Q tones to vin3 (``tolquad.tester.trim.q_design`` gives the tones and their offsets), record two periods of the low tone to settle and four to fit, and read Q with ``tolquad.tester.qphase.record_q``. ``tolquad.tester.search.q_search`` calls this for each trial Q code and returns the chosen Q code with every reading.
8. Program both chosen codes into the chip's trim store, which then drives trim0 to trim5 and qtrim0 to qtrim3 for as long as the part is powered.

The trim bench runs this procedure on ngspice transient output instead of a tester record, then reads f0 and Q at both chosen codes from an AC sweep at vout and holds both codes at the four combinations of -20 and 85 C with 1.62 and 1.98 V.

Model
-----

model/dvcccta.va describes the DVCCCTA for OpenVAF as the port equations of the reference paper (Section II, equations 1 and 2). X follows y1 - y2 through Rx = nx VT/(2 IB1) and Z copies IX. o1 and o2 sink gm (vz - vref2) with gm = IB2/(2 n VT) and their own slope factors. The bias currents enter through the model's own pins, so the model follows the trim code. Each transconductance has one pole, one zero and a first-order all-pass for its delay, fitted over 1 kHz, both Q tones and 61.24 kHz, and the node capacitances and two input-referred offsets complete the model. The model bench fits every parameter at each corner from block simulations of the extracted core fed by the bias block, then compares the band-pass centre of the filter built around the model with the transistor filter's at code 31 (row model_agreement).

Specification
-------------

The table lists every row of the specification, the project's own rows of signoff/tolquad.toml and the core's row of signoff/tolquad_core.toml. The worst value is the one nearest a limit over every corner, condition and sample of the row, and the margin is its distance to that limit in the row's unit, positive when the limit is met. A mismatch row with a 3 sigma statistic holds the mean less and plus 3 sigma at each corner. A stretch row gates nothing. The capacitors are kit MIM devices in every bench, with no drawn layout, so their source is the schematic.

{{specification}}

Plots
-----

{{plots}}

{{population}}

The population run above is ``make population`` on commit 7f7d426, with the f0 trim and then the Q trim on every part. No part exceeds the 2% trimmed limit, the 5% held limit or the 3% held stretch, since IB1 carries a temperature term that follows the X loop's slope factor. Its Q after both trims lies within 0.988 to 1.013 at every corner. The q_trimmed row of the specification table gives Q after the trim on the transistor filter.

Verification scope
------------------

Tolquad has no logic that acts during a run (the trim code is a static pin driving transistor switches), so there is no logic bench, reset test or OpenROAD flow.
