Design review
=============

The plan was reviewed before design work by reviewers who had the requirements and the plan only, and who worked concrete failing cases through it by hand. A second reading of the plan added case S1. Its other case, held-code drift seen only where supply and temperature errors cancel, did not hold: f0_held is run at all four combinations of -20 and 85 C with 1.62 and 1.98 V at each corner, and each of those runs trims at 27 C and 1.8 V before it holds the code. The table keeps each finding, its severity, the fix that went into the plan or the circuit, and the test or run that covers it. A run named here is a ``signoff sim`` or ``signoff run`` of signoff/tolquad.toml on the schematic, and its figure is the one recorded in README; where a run has not been made yet, the entry says so and names the part that will make it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - X-loop devices with bodies on the rails lose the translinear law: Iq goes as IB1 to the power 1/n with a supply term, f0 moves about 9% over the supply range, Q falls to 0.57 at ss_cold and no fixed DAC part meets the trim span.
     - high
     - Every X-loop device has its body tied to its own source (pfets in their own n-well, nfets in an isolated p-well). gX is taken as the Z current per volt of (y1 - y2) with x held at vref.
     - dvcc block bench at the four crossings of every corner (doc/crossings.rst); f0_held at every corner on the extracted core (whole run, see L1 and L8); LVS of the drawn wells in ``signoff run signoff/tolquad_core.toml``. model_agreement at every corner, whose bench takes gX as the Z current per volt of (y1 - y2) with x on vref.
   * - R2
     - A phase read with arctan2 wraps near 180 degrees when f0 lies above the tone, so the search reads every bit as low and ends at code 63.
     - high
     - The error is the angle of -Vout conj(Vin3) less the design phase offset, wrapped once to (-180, 180]. A reading over 90 degrees fails the measurement.
     - pytest: synthetic inverted band-pass records at f0/tone of 0.98, 0.99, 1.01, 1.02, 0.75 and 1.3 and start phases of 0, 90, 180 and 270 degrees, the branch case at 180.5 degrees, the whole search on synthetic parts from 0.80 to 1.20 of target; trim bench at every corner (f0_trimmed met).
   * - R3
     - Moderate inversion compresses the trim span, so code 0 and code 63 miss 46 and 77 kHz.
     - high
     - OTA pair and X loop at an inversion coefficient of at most 0.01 at code 63; fixed DAC part of 91 units; unit current tuned at tt.
     - trim_low and trim_high at tt on the extracted core (whole run); the compression table in doc/trim_dac.rst. See L4.
   * - R4
     - Mirror sizes that meet q_mismatch put mirror poles near 1 MHz and raise Q by about 17%, an error that moves with the cap corner.
     - high
     - Output, Z and bias mirrors sized from q_mismatch first, nfet where the polarity allows; systematic Q tuned at tt through ib1 against ib2 and the o1 to o2 ratio.
     - q and q_mismatch at every corner on the extracted core (whole run); core.q in ``signoff run signoff/tolquad_core.toml``, with the bias block, buffer and capacitors as schematic around the drawn core. See L1.
   * - R5
     - Offset and the trim's phase bias trade against each other: mirrors sized for offset lag 1.45 degrees, which moves the trimmed pole about 2%, and a sign-only search leaves up to one whole step.
     - high
     - The trim subtracts a design phase offset measured once at tt on the extracted core, with the target shift of P1 added (tolquad/design_phase.json, from ``make phase-offset``) and keeps the better of the two codes that bracket the crossing.
     - pytest of the neighbour comparison with unequal errors in both orders; f0_trimmed at every corner on the extracted core (whole run); offset at every corner (whole run).
   * - R6
     - A 12 uA buffer cannot reach 5 MHz with 45 degrees into 5 pF.
     - medium
     - Buffer aimed at about 3 MHz with at least 55 degrees at tt, with a nulling resistor in series with Cc; its lag enters the design phase offset.
     - buffer_pm at every corner and idd at tt (whole run); the design phase offset from ``make phase-offset`` on the extracted core (tolquad/design_phase.json).
   * - R7
     - The old offset budget leaves no room for a 30-sample estimate of 3 sigma.
     - medium
     - Total sigma at most 1.8 mV with at most 0.5 mV systematic.
     - offset at every corner (whole run) and ``make offset-300`` at tt (README). See L2.
   * - R8
     - The trim bench is about six whole-filter transients a run, so the sign-off is nearer 400 runs than 200.
     - low
     - The trim bench saves only vin3 and vout and starts from the operating point; CI prints its own wall time.
     - .ci/run prints its wall time at the end of every run (README names the last one). Since the lock runs the sweep and the trim at every corner with their seeds, the whole run is some 350 simulations.
   * - R9
     - Loop excess phase leaves a notch residue of about its angle, so the notch at f0 is only -10 to -15 dB.
     - high
     - lp drives y1 and vin2 drives y2, so the direct Z copy (one mirror level a half) gives the loop sign; o1 is made stronger than o2 to cancel the quadrature part of the residue.
     - function_typ at tt and q at every corner on the extracted core (whole run). The wiring of the drawn core adds excess phase, so the notch is shallower there than on the schematic (function_typ -22.3 dB at tt in the whole run). model_agreement at every corner: the model carries each transconductance's lag and droop at f0 as a fitted pole and zero, since one pole alone left the model 2.86% high at tt (doc/failures.rst).
   * - S1
     - Trimmed and held f0 are judged only on the schematic, while the specification sets both on extracted transistors: layout capacitance on the mirror gates adds lag that the stored phase offset lacks, and moves the trimmed pole by about 0.9% per degree while core_q still passes.
     - high
     - The trim bench is also to run on tolquad with the extracted dvcccta substituted (bias, buffer and capacitors as schematic), held to the same limits, with the design phase offset taken from that netlist.
     - the trim bench runs on the extracted core at every corner (f0_trimmed and f0_held, whole run), and ``make phase-offset`` refuses a run whose core netlist is not the extracted one.

Review of the first landing
---------------------------

The whole filter at tt, on the schematic, was read a second time after it first landed, with three benches rerun on a copy: the offset at every corner with no mismatch, the sweep with its 30 seeds, and per-device sensitivities from a 2 mV source in series with one gate. Its findings L1 to L8 are below. Where a cell says "whole run", the figure is in the README results table, which names that run; the others name their own run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The X loop's lvt pfet pair carried most of the Q and offset spread (Q sigma 4.1%), and its diode ran at a VSG of 0.02 V at ff_hot, so f0 held +16.6%, Q 1.19 and offset 13.8 mV there.
     - high
     - Regular pfet pair over lvt cascode diodes at an eighth of the loop current, regular nfet pair, x moved to a 5/8 tap of the vref divider for the pfets' headroom. The loop runs at twice IB1 with a 1:2 Z copy built from separate unit devices, which doubles the pairs' area at the same node poles. DDA and OTA tails and the ib1 diode are enlarged. Per-device shares are in doc/mismatch.rst.
     - mismatch budget (``make mismatch``, doc/mismatch.rst); q, q_mismatch and offset at every corner on the extracted core (whole run); x_loop_saturation at every corner (whole run); dvcc block bench at the crossings (doc/crossings.rst).
   * - L2
     - Offset was judged at tt only. With no mismatch it read 13.8 mV at ff_hot, and 1.21 mV at tt against a 0.5 mV systematic budget.
     - high
     - The lock runs the offset rows with 30 seeds at every corner. The ff_hot part went with the X loop of L1. The DDA load (72 um2) and the buffer pair (160 um2) were enlarged for the random part.
     - offset and offset_stretch at every corner (whole run); ``make offset-300`` (README). The systematic part is still over its budget on the extracted core (+1.00 to +1.34 mV with no mismatch, README), see doc/failures.rst.
   * - L3
     - trim_step was met only without mismatch: units of 8 um2 at 1.2 nA gave about 4% current sigma, and 30 seeds reached 1.34%.
     - high
     - Two DACs in cascade with separate 48 um2 units, whose fixed parts and banks come from the reference at a higher current, so their errors are common to every code (doc/trim_dac.rst).
     - trim_step and trim_monotonic with 30 seeds at every corner (whole run).
   * - L4
     - With a linear DAC, the specification's step limit and span (77/46) together needed f0 to follow the DAC current to a power of at least 0.975; the filter gave 0.92, and trim_high read 74.46 kHz.
     - high
     - The compression table in doc/trim_dac.rst; the cascaded DAC gives a product of two linear functions of the code, so the span grows faster than the largest step. N1 is 178 and N2 192, set on the extracted core.
     - trim_low, trim_high and trim_step (whole run).
   * - L5
     - Start-up had 9% margin (182 us at ss_cold).
     - low
     - Rerun after each resize; the DAC gate buses are kicked up at start.
     - startup at every corner (whole run).
   * - L6
     - Saturation of the X loop's bias at ss_cold was not gated; one sink sat at 59 mV, under 4 UT.
     - medium
     - The project's own row x_loop_saturation on the xloop bench, which prints the smallest drain-to-source margin over 4 UT of the loop's devices, its diodes and the ib1 copies, at every corner.
     - x_loop_saturation (whole run).
   * - L7
     - A vout stuck at a level, a vout of noise alone, or a vout 60 dB below vin3 each gave a phase reading that decided a trim bit.
     - high
     - A reading is a failed measurement when the fit residual is over 10% of the tone's rms, or when the implied band-pass peak gain lies outside 0.5 to 2.
     - pytest cases in tests/test_phase.py: stuck at 0.9 V, noise alone, 60 dB down, 60 dB up, and a live off-centre record that must pass.
   * - L8
     - f0 held at the trimmed code moved about 3.1% from the supply alone at -20 C, as output devices followed vdd or vdd/2 while their diodes did not.
     - high
     - The X loop's outputs are held at their diodes' drain voltages by matched cascodes. The OTA's gm still rises 2.47% from 1.62 to 1.98 V at -20 C; lengthening its mirrors, tail or pair did not move it, and about 1% of it comes from the input common mode following vdd/2 (doc/failures.rst).
     - f0_held and f0_held_stretch at every corner (whole run); ota and dvcc block benches at the crossings (doc/crossings.rst). The 1% supply aim is not met.

Population trim
---------------

``make population`` on commit e8ad520 trimmed 1,000 model parts at each corner with the design phase offset then stored (the band-pass peak alone). It found one case, P1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - With the code held, f0 falls 4.82% at -20 C and 1.62 V for every part and rises 2.4 to 2.9% at 85 C and 1.98 V. A part trimmed onto 61.24 kHz keeps only what its quantisation leaves of the 5% held limit, and 465 of 1,000 parts at tt, 968 at ss_cold and 16 at ff_hot read beyond it. The sign-off's one part a corner passed at -4.88% because its trim landed 0.1% low.
     - high
     - The trim aims 0.9% above 61.24 kHz, a shift of 1.035 degrees in the design phase offset at the measured Q, which splits the drift. The drift itself is the X loop's: nx = 2 IB1/(gX VT) moves from 1.72 at -20 C to 1.49 at 85 C, while the OTA's n2 moves only from 1.40 to 1.36 (model fits at tt in the nominal block runs of ``make population`` on commit e8ad520). A bias term of about -660 ppm/K against PTAT would centre it within the 3% stretch. It is built as a weak-inversion lvt pfet pair in IB1's tap that keeps a share of IB1 falling against PTAT, set by a PTAT diode against one fed through a res_high_po string (doc/failures.rst, held f0 with the IB1 temperature term), and the trim still aims 0.9% high.
     - f0_trimmed and f0_held at every corner (whole run); ``make population`` (doc/population.rst), which on commit 336afcb, with the target shift, put no part beyond 5% held or 2% trimmed at any corner (worst held -4.93% at ss_cold and +4.71% at ff_hot); pytest of the target shift. On commit 9e72be3, with both trims, ``make population`` put 10 of the 1,000 parts at ss_cold beyond 5% held (worst -5.12%, all at -20 C and 1.62 V), because the filter lags 0.4 degree less at ss_cold than at tt and its trim lands nearer the tone (doc/failures.rst). With the term, ``make population`` on commit 07dce07 put no part beyond 2% trimmed, 5% held or the 3% held stretch at any corner (worst held -2.80% at ss_cold and +2.59% at ff_hot, trimmed error up to +1.92% at ff_hot).

Q trim and all-pass mode
------------------------

The plan for the Q trim and the all-pass mode was reviewed against the landed design, with a small biquad model fitted to the extracted core. Its findings T1 to T5 are below. Where a cell says "whole run", the figure is in the README results table, which names that run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - o1 is made stronger than o2 to cancel the loop's excess phase, so an ap switch that halves o1 leaves the all-pass's s-terms unequal: a peak of about 2.7 dB at f0, pole Q 2.37 against zero Q 1.73.
     - high
     - ap switches off a half unit of o1 built from o2's own unit, exactly half of o2. On the extracted core the all-pass also needs o1 above the notch's ratio, so o1 is 1.223 of o2 (0.723 with ap high) and Q is centred again through IB1 and IB2 (doc/failures.rst).
     - ap_ripple and ap_q at every corner (whole run); ap_ripple_mismatch with 30 samples at tt, pending at 1.004 dB against the project's 1 dB after three attempts; the planted fault ap_halves_o1, which halves o1 in the schematic and the drawn core and reads 3.6 to 4.4 dB of ripple (signoff sim of the allpass bench on the patched copy, commit eb07a85).
   * - T2
     - A Q trim on IB1 alone moves f0 by half its step, so a slow part near f0 code 58 runs out of code at a low Q code.
     - medium
     - The Q code scales IB1 by (77 + q)/85 and IB2 by 100/(92 + q) from identical nfet cells, the IB2 cells switched on the diode side. Since Q and f0 do not follow the currents as ideal square roots, IB2's fixed part is larger than IB1's, which holds f0 within 0.25% over the codes. The f0 trim runs first at Q code 8.
     - q_step, q_monotonic and q_f0_shift on the qsweep bench at every corner; f0_trimmed, f0_held and q_trimmed on the trim bench at every corner (whole run).
   * - T3
     - Q tone offsets taken like the f0 trim's, with the peak moved onto each tone and the target shift carried in, leave about 2 degrees between the tones and read Q 3.6% high.
     - medium
     - Each tone's design phase offset is the measured phase less the ideal phase of the f0 and Q fitted to the AC sweep, on the extracted core at tt, f0 code 31 and Q code 8, without the target shift (``make phase-offset``). The Q tones are centred on the pole that the f0 trim aims at.
     - pytest in tests/test_qtrim.py: Q of 0.9 and 1.1 with the pole at the tone centre and 17% off, a lag that differs between the tones, each read within 0.5%; swapped offsets and a common offset must move Q by over 1%. q_trimmed against the AC sweep's Q at every corner (whole run).
   * - T4
     - The stretch aims for offset and held drift did not add up to their limits.
     - medium
     - IB1 passes a weak-inversion pair in the bias block that keeps a share of it falling against PTAT about as the X loop's slope factor falls, so held f0 and Q follow little of the temperature; the trim still aims 0.9% high. The offset budget was not reached: the DDA load, the OTA mirrors and the buffer each had attempts (doc/failures.rst), and only the buffer's larger pair was kept. Both stretch rows are printed and gate nothing.
     - f0_held_stretch met at every corner (whole run, README); ``make population`` on commit 7f7d426 put no part beyond the 3% held stretch. offset_stretch missed at every corner (whole run), with ``make seeds-120`` at ff_hot in the README.
   * - T5
     - Two separate Q tone transients for each trial would add about 12 transients a trim run, several minutes of CI.
     - low
     - Both Q tones run in one transient (r = sqrt(5/2), 7.5 mVpp each, gear integration), six or seven f0 readings and four or five Q readings a run, and the f0 tone transients also run with gear, which cut each from 18 to 7 s.
     - .ci/run's printed wall time (README).

Operating points, start-up and CI time
--------------------------------------

The landing of the Q trim was reviewed on a clean clone of commit e9d925f, with the whole CI run, the failing sweep sample run again by hand, and supply-ramp transients at the ends of the trim codes. Its findings V1 to V5 are below, with W4 of the whole-macro review, which is the same case as V2, and M1 of a later review of the Z mirrors.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - trim_step and trim_monotonic, met in earlier runs, stood in signoff/pending because the sweep bench's tt sample 8 read no figure at code 0: its cold operating point failed every stepping method and ngspice's transient fallback ended unsettled.
     - high
     - Every bench that solves more than one operating point (sweep, qsweep, ac, loop and the trim bench) seeds each one from the nominal solution at its own corner, sample, temperature and supply, leaving out the nodes that follow the pins. Every deck deselects the transient fallback, and tolquad.seeded and the trim bench refuse a run whose log shows one (doc/failures.rst).
     - trim_step and trim_monotonic with 30 samples at every corner, every sample measured (whole run); tests/test_seeded.py.
   * - V2
     - The startup bench ran at f0 code 31, Q code 8 and ap low only, with the inputs rising with the supply. The slowest setting is f0 code 0, Q code 15 and ap high, and with the inputs held at their common mode from the start the nominal ss_cold part took 277 us.
     - medium
     - The startup bench runs code 31 and the slowest setting and holds the worse. The datasheet gives start-up at both input conditions for the eight combinations of the trim ends and ap.
     - startup at every corner (whole run); the start-up table of the datasheet, outside CI.
   * - V3
     - The population's yield figures came from before the Q trim.
     - medium
     - ``make population`` runs both trims on every part at every corner, and its report gives Q before and after the Q trim.
     - doc/population.rst, which names its run.
   * - V4
     - ap_ripple_mismatch reads 1.004 dB against the project's 1 dB after three recorded attempts (1.216 dB in the whole run of commit 7f7d426, README).
     - low
     - None in this step. The row stays in signoff/pending with its best figure, and the mirror matching of the margins work is judged against it.
     - ap_ripple_mismatch with 30 samples at tt (whole run).
   * - V5
     - .ci/run took 206 CPU-minutes, 69% of them in the sweep bench, whose 64 operating points a run were each solved afresh with gmin stepping.
     - medium
     - Seeded operating points solve each code by Newton's method directly, with no code, sample or corner dropped. .ci/run prints its CPU time beside its wall time.
     - .ci/run's printed wall and CPU time (README).
   * - W4
     - Start-up was to be judged at f0 code 0 with the least IB1, but the settling tail goes as 2Q/w0, so the all-pass mode at f0 code 0 and Q code 15 settles last.
     - medium
     - As V2.
     - As V2.
   * - M1
     - The nfet Z mirror's follower loop had no phase margin near 5 MHz, so zsink oscillated after a supply step.
     - high
     - A 1.8 pF MIM capacitor across the follower.
     - zsink_pm, zdrain_pm and their 12-sample rows (whole run).

Whole macro
-----------

The plan for drawing the rest of the macro was reviewed against the landed design. Its findings W1 to W5 belong to the drawing of the buffer, the capacitor array and the bias block, which is not built yet, so each row names the work that will cover it. W4 is in the table above.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 45

   * - Case
     - Failing case
     - Severity
     - Covered by
   * - W1
     - An extracted bias block, about 981 drawn devices, in every whole-filter bench would take CI past 40 minutes.
     - high
     - The macro's drawing work: the bias block stays schematic in the whole-filter benches unless a drawn block with fewer devices fits the CI budget, and the README gives the measured reason. Not built yet; listed in signoff/pending.
   * - W2
     - buffer_miller_plates patches the buffer's schematic only, which moves nothing once the buffer is simulated drawn.
     - high
     - The macro's drawing work: a fault on a drawn cell patches its layout table too and rebuilds the layout. Not built yet; listed in signoff/pending.
   * - W3
     - The bias block drawn in the core's style needs at least 0.129 mm2.
     - medium
     - The macro's drawing work: dense arrays, with each cell's area a goal of its configuration. Not built yet; listed in signoff/pending.
   * - W5
     - LVS accepts one unit missing from the 100-cell IB2 output group.
     - low
     - The macro's drawing work: the bias block's own row holds IB2/IB1 within 0.3%, and a planted layout slip that drops the unit must be caught by it. Not built yet; listed in signoff/pending.
