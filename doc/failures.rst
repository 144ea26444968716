Design failures
===============

Each entry is a failure met while the blocks and benches were built, with its cause and the fix that went in. Figures are from the schematic at the typical corner unless an entry says otherwise.

Circuits
--------

Regular pfet in the X loop at the slow corner
   With pfet_01v8 for MP1 and MP2, node b fell below vss at ss, -20 C and 1.62 V (a VSG of 0.88 V against w at 0.81 V). MP1 and MP2 are pfet_01v8_lvt, bodies still tied to their own sources.

Regular pfet Z diode at the slow corner
   A pfet_01v8 diode on MN2's drain needed a VSG of 1.24 V at ss_cold, which put MN2's drain below x. An nfet source follower (xmz3) now sits between MN2's drain and the Z pfet gates, lifting the drain by one VGS.

X loop output devices off their diodes' drain voltages
   MP2 sat at a VSD of 0.33 V while its diode partner MP1 sat at 0.19 V (tt), and the lvt pfet's DIBL at l 0.5 made MP2 carry about 25% more. This showed as a systematic LP offset of 6.6 mV in the whole filter and as an Iq/IB1 that moved from 0.84 to 1.07 over supply and temperature (f0 held at the code trimmed at 27 C moved -20% and +21%). Lengthening MP1 and MP2 to l 0.9 halved the offset but raised the excess phase at f0 from 3.3 to 4.1 degrees, so it was not kept. The fix holds each output device at its diode's drain voltage: an lvt nfet diode over MN1 with a matching lvt cascode over MN2, gated from a; a cascode under MP2 biased from a one-third replica of MP1 off w; lvt cascodes on both sides of the nfet Z mirror, whose input a pfet follower keeps low enough for them at ss_cold. The dvcc block bench's offset went from 6.26 to 0.14 mV at tt and from -1.72 to -0.21 mV at ss_cold, and Iq/IB1 is 0.997 at tt.

Cascode in series below b
   A cascode placed in series below b left MP1's current sink at 0.06 V at ss_cold, so MP1 ran 12% low. The cascode is biased from the separate replica branch instead.

Full-size replica on w
   A replica of MP1 at full size drew its current from w and cut the DDA loop margin to 58 degrees. It is one third of MP1, and the DDA's second stage was sized up to match. A capacitor to quiet the cascode gate raised the excess phase to 4.1 degrees and was dropped, since the gate has to follow w.

lvt pfet diode at the fast, hot corner
   At ff_hot, 85 C, MP1's VSG at 0.13 uA is only 0.02 V, so the diode sits in triode and no replica or cascode can hold MP2 within the millivolt it needs. The block's offset there is still 17.5 mV. It is listed in signoff/pending and needs a different pfet choice or an active level shift.

Bias currents following the supply
   ib1 moved 12% between 1.62 and 1.98 V at -20 C and 8% at 85 C, because every output drain followed vdd while the diodes' drains did not. Every mirror in the bias block now has an lvt cascode sharing its units' gate, on the diode side as on the outputs, and a common-gate lvt device under the DAC's sum node holds the unit drains near 0.15 V. The outputs move less than 0.22% over the supply range.

pfet width below 7 um
   After cascoding, ib2/ib1 still drifted 1.25% over temperature between 6 and 6.3 um units, from the pfet models' narrow-width terms. The ratioed pfet units are 12/12.

Kit model bins on total width
   An nf=16 device gave about 14% more current per finger than a separate nf=1 unit of the same finger width, so binary DAC weights built from fingers were not multiples of the unit (the 31 to 32 step was 2.5% at ss_cold). Every ratioed unit in the bias block is a separate identical instance, typed out by spice/bias.py. The same bins stop pfet_01v8_lvt at a total width of 100 um and nfet_01v8 at l 20 ('could not find a valid modelname'). The 2:1 Z mirrors of the X loop are separate units for the same reason: drawn as nf=2 devices, they gave 0.6% less Q and 0.2 mV less offset at ss_cold than two nf=1 instances.

Buffer load with regular pfets
   Regular pfets needed 0.9 to 1.4 V of gate drive at the sizes that matching asks for, leaving no headroom at 1.62 V. The load and output devices are pfet_01v8_lvt, with res_high_po source degeneration on the load to keep its share of the offset down.

Buffer systematic offset
   The output pfet's gate sat far from the mirror's level, which unbalanced the drain voltages of the pair and load and gave 0.85 to 2.3 mV of offset. Load and output pfets share l 1 at sizes that bring the two levels together (0.37 mV). The bias mirrors went to l 4, because the 8 times sink gave 9.5 uA at l 2.

DDA compensation
   A 0.25 pF Miller capacitor with a 1.2 uA second stage gave 50 degrees, and a longer nulling device (l 12) gave 12 degrees. The DDA uses 0.34 pF with an l 4 nulling device at 0.9 uA.

DDA loop margin in the filter
   The DDA loop had 63 degrees in the block bench, where x and the DDA reference were held by an ideal source, but 39 degrees in the filter. x returns its signal current into vref, whose follower has about 175 kOhm of output resistance, and vref is also the DDA's reference input. Four 3 pF MOS capacitors on vref hold it low near the DDA's unity-gain frequency and bring the margin to 56 degrees.

X loop at four times IB1
   Running the X loop at four times ib1, with every loop device and ib1 copy four times wider and 4:1 Z mirrors, kept gX within 1.5% and its phase unchanged in the dvcc block bench, but the whole filter moved to f0 = 56.8 kHz, Q = 1.08 and a notch of -20.6 dB at tt (-20.1 dB at ff_hot). x returns four times the signal current into vref, and the follower's impedance then enters Q and the notch: with a 10 uF capacitor on vref in a scratch copy the same netlist gave 61.7 kHz and Q = 0.97. Retuning the OTA tail brought the notch only to -22.3 dB at tt. The loop runs at twice ib1 with 2:1 Z mirrors (Q 1.02 and a notch of -26.0 dB before retuning).

Q across corners
   Q is 0.97 at ss_cold and 1.04 at ff_hot for 1.01 at tt. The slope factor of the X loop's pfet_01v8 is 2.02 at ss_cold, 1.68 at tt and 1.49 at ff_hot, while its nfet stays near 1.5 and the OTA's nfet pair moves from 1.48 to 1.40, so gX falls further than gm2 at the slow, cold corner. Single pfet_01v8 diodes at l 0.5 to 4 um show the same spread, so a longer pfet does not help. The excess phase at f0 adds about 1% at ff_hot. Q is centred at tt so that the 3 sigma margins at ss_cold and ff_hot are about equal.

Z nfet mirror at w/l 0.1
   Units of 2/20 halved the nfet Z mirror's share of Q sigma against 2.4/12, but start-up at ss_cold went from 110 to 333 us. The units are 2.4/12.

Stacked ib1 diode
   Two 17.28/8 devices in series, meant as one 17.28/16 device with four times the area, gave 8% less gX than the single 8.64/8 diode at tt and at ss_cold, so the models do not treat the stack as an exact device of twice the length. The stack is kept for its matching and its width set at 15.95 um per half.

Q and notch at the first integration
   The first whole filter gave f0 = 51.7 kHz, Q = 1.13 and a notch of only -15.8 dB at f0. The slope factors came out near 1.5 in both the X loop and the OTA pair, against the 1.3 assumed, and the loop's excess phase at f0 (DDA lag, X-stage nodes, OTA mirrors) is about 4 degrees. The DAC unit width was raised, ib1 set slightly above one ib2 unit, and o1 made 8% stronger than o2, which cancels the quadrature part of the notch residue and lowers Q (61.4 kHz, Q = 1.00, notch -24.6 dB).

o1 to o2 ratio applied twice while tuning
   The first retune after the DVCC and bias changes scaled o1 in a scratch copy of the OTA that already carried the earlier 8%, so the ratio written back (1.07) was the relative step, not the total. The filter then read Q = 1.10 and a notch of -21.6 dB. The ratio written into spice/ota.spice is the total, 1.156, checked with the ac bench on the project tree itself (Q 1.006, notch -25.2 dB at tt).

All-pass half unit built as series stacks
   The first cut of the all-pass switch built o2 and the switched part of o1 from half units whose sinks were two 0.75/20 nfets in series each, because the sink length was taken to end at 20 um. That tripled the gate area on the turnaround node (about 128 um2 against 43), the o2 mirror's lag at f0 went from 3.8 to 6.4 degrees, and the ac bench moved from a notch of -27.2 dB and a peak phase of -3.24 degrees to -19.0 dB and -5.65 degrees (tt, schematic). Every sink is now one 0.44/20 unit, a half of o2: xturn and o2 two units each, the switched part one, the fixed part of o1 one unit at a shorter length. Two units have about the w/l of the old 0.75/20 sink, the gate area on turn is 51 um2, the lag is 3.93 degrees and the notch -26.6 dB on the extracted core at tt. (The kit's model files do have nfet_01v8 bins from 20 to 100 um; the unit stays at 20 because a longer half unit only adds gate area.)

Half units in another model bin than their diode
   Splitting o2's 14 um pfet source into two 7 um halves against a 14 um xloadn put 4.6 mV of systematic offset on o2 in the first cut (offset_o2_mv on the ota block bench; -2.6 mV with the sinks mended). 7 um and 14 um fall in different bins of pfet_01v8 (the bin edge is at 7 um), so the halves' copy of the diode's current was off by about 20 nA of 0.29 uA. xloadn is now two 7 um units too, and offset_o2_mv reads 0.06 mV. The fixed part of o1 (a 10.21 um finger, in the other bin) is scaled by its source width and its sink length together, which leaves offset_o1_o2_mv at 0.13 mV. The drawn fingers are the schematic's devices one for one, so the extracted core sees the same bins.

Narrow long nfet at the slow corner
   The first sink unit, 0.42/20, stopped the filter's operating point at ss_cold: the kit's ss model gives nfet_01v8 of w 0.42 a negative Pclm for l from about 19.5 um up (ngspice reports "Pclm is not positive" on a lone device, and in the filter the matrix went singular). The unit is 0.44 wide, which every corner takes.

All-pass wants more o1 than the notch
   With o1 at 1.156 of o2 (the notch's ratio) and the switched part at half of o2, the all-pass peaked by 0.9 dB at f0 on the schematic and 1.2 dB on the extracted core, and its ripple read 1.20, 0.94 and 1.58 dB at tt, ss_cold and ff_hot (extracted): the loop's excess phase enters the denominator's s-term by more than the numerator's, so o1 with ap high must sit above 0.656 of o2. A fit of the response also shows the zero 1.3 to 1.7% below the pole and 0.3 to 0.4 dB of gain above f0, which the o2 mirror's lag gives and o1 cannot take away; that floor is why the ripple never falls under about 0.4 dB. o1 is now 1.203 of o2 (0.703 with ap high), where the extracted ripple is 0.52, 0.54 and 0.76 dB. The cost is Q, about 2.5% lower (0.947, 0.920, 0.972 extracted), and q_mismatch at ss_cold, which was 0.907, fell to about 0.84.

Q taken back after the all-pass trade
   With o1 at 1.203 of o2 the extracted Q read 0.947, 0.920 and 0.972, about 6% under the landed filter, so q_mismatch missed at every corner. IB1 was raised and both outputs lowered through the sum diode so that f0 holds (Q goes as IB1^0.65 IB2^-0.64 and f0 as IB1^0.41 IB2^0.48 on the extracted core). With Q back at 1.010, 0.980 and 1.038 the all-pass ripple rose to 0.84, 0.60 and 1.21 dB, since the loop's excess phase weighs more against a smaller gm. o1's fixed part was then made 3% stronger (o1 1.223 of o2 and 0.723 with ap high, on the ota block bench) and Q centred again the same way. The ac bench reads Q 1.015, 0.984 and 1.042, ap_ripple 0.52, 0.55 and 0.77 dB, and q_mismatch 0.909 to 1.091 (signoff sim of the ac and allpass benches on the extracted core, commit 21ea2ee). A later trim of the sum diode put code 0 at 45.86 kHz, since the first retune left it at 46.03.

All-pass ripple under mismatch
   The project's row ap_ripple_mismatch (mean plus 3 sigma of 30 samples at tt, at most 1 dB) was tried three times on the extracted core. With o1 at 1.156 of o2 the nominal ripple already missed at ff_hot (1.58 dB). With o1 at 1.203 it read 1.17 dB (nominal 0.52, sigma 0.15 dB). With o1 at 1.223 and Q centred again it read 1.10 dB (nominal 0.52, sigma 0.14 dB), and 1.004 dB once the Q trim's cells were grouped and Q centred for the new draw (.ci/run on commit 02cc898). The o1 and o2 mirror mismatch moves the all-pass gain near f0 about twice as much as it moves the notch, and the o2 mirror's lag leaves a floor near 0.4 dB, so the row needs better o1 to o2 matching without larger mirror capacitance. Larger source units lower the drainn pole, which raises the nominal ripple and Q, so no size was found that meets both. The row stays pending with 1.004 dB.

Narrow pfet units for IB1's Q trim
   The first plan for the Q trim hung small pfet units directly on the sum diode. The kit's corner shift of threshold has a width term, so a 0.42 um unit shifts about 1.46 times as far as the 12.8 um ib1 device, some 4.5 mV at ss, or 13% of its current, far beyond the step margin. Each Q ratio sits instead in an nfet level of identical 3/12 cells on both its sides, so the width, length and area terms of the corner cancel.

Stacked IB1 tap
   A 2 by 2 series-parallel square of the 12.8/12 ib1 device, meant to quadruple its area, gave 7% more IB1 and changed the f0 DAC's steps (largest 1.090 to 1.022%). The tap is two parallel copies of the unchanged device.

Q trim's pfet level in strong inversion
   pfet cells at w/l 0.075 to 0.2, meant to make their current mismatch small, needed 1.28 to 1.34 V of gate drive at tt, which would leave the gate near 0.27 V at ss_cold. The cells run at 0.5 to 1.2 uA a square, each two l = 20 devices in series.

Start-up with the Q trim levels
   About 20 pF of cells on the IB1 level's diode node, charged at 0.13 uA, pushed the startup row from 104 to 148 us at ss_cold. Both diode nodes got a kick like the DAC banks', and the IB1 level runs at twice IB1 (105 us).

Start-up with the inputs held at their common mode
   With the inputs at their final common mode from the start, as from a preamp that is powered first, the filter at f0 code 0, Q code 15 and ap high settles in 276.6 us at ss_cold on the extracted core, against the specification's 200 us. The bias currents reach the core only about 80 us after the ramp begins. divide, suma, sum, qap and qbp, the gates of the pfet diodes in the chain, start at vdd and fall on their own currents alone (divide in about 35 us on 62.5 nA), and the banks' kicks wait for divide. C1 and C2 then hold 0.81 V, which the core slews off on its bias currents before the pole, at a Q near 2, rings down. That takes another 190 us.

   Three kicks were tried. Each was judged by a hand run of the start-up table's deck at that setting and corner, on the netlist that ``signoff sim bench/startup.toml startup_table --corner ss_cold`` wrote on commit 595105f, with the changed bias block in its place.

   1. A pull-down kick on divide, suma and sum. A 0.42/16 nfet pulls the node to vss, driven through an inverter from a sense node that a w/l 80 pfet on the node pulls up against a 0.42/16 copy of the reference. This gave 228.3 us.
   2. The same kick on qap and qbp as well. The bias currents were up about 30 us after the ramp began, and the start-up took 222.0 us.
   3. Each sense pfet sized to trip about 100 mV short of its node's level (from w/l 80 on divide down to 0.42/6 on qbp). This gave 218.9 us, but the supply bench at tt read an idd of 23.46 uA against 23.42 uA, because the five sense nodes' pull-downs still draw about 39 nA together once the kicks are off. f0 (60.744 against 60.743 kHz) and Q (1.0036) held on the ac bench at tt.

   None was kept. The third moves the supply current, the first two carry the same kind of pull-down, and none meets 200 us. About 190 us of the held start-up comes after the bias currents are up, so a bias block that was up at the end of the ramp would still leave about 200 us at ss_cold. The held condition needs lp and z to slew faster, which a faster bias block does not give, and the datasheet states the held figure as it stands.

Q law through the loop's excess phase
   With the same fixed part for IB1 and IB2 (56 cells), the filter's Q steps were 1.86 to 2.18% and f0 moved 0.92% over the Q codes, because Q and f0 do not follow IB1 and IB2 as the ideal square roots. IB1's level has 77 fixed cells and IB2's 92, which holds f0 within 0.25% and the steps near 1.45% of Q at code 8 on the extracted core.

Supply current of the Q trim
   Each added level copies its current, and the first cut, with four IB1 taps, drew 24.1 uA at tt against the specification's 25. Two taps give 23.5 uA, at a slightly larger IB2/IB1 spread (1.15% against 0.97% on the bias block bench at ss_cold).

Run time of the Q trim's cells
   The Q trim's 384 cells, each its own instance, doubled the run time of every filter bench (216 s against 111 s for the sweep bench at tt), and the first whole run after them had reached only the sweep bench's 49th of 93 runs after 30 minutes. Each group of cells that switches together is now one kit instance with m and mult set to its count: the currents are the same, the kit scales the group's threshold mismatch by 1/sqrt(mult), and the sweep bench takes 89 s. The fewer instances draw the mismatch afresh, so Q was centred again for the new draw (q_mismatch 0.921 to 1.081).

Code 0 of one sweep sample
   In the whole runs of commits 02cc898 and 6dbf054 the sweep bench's tt sample 8 left code 0 on a dead transient operating point with klu and again with sparse (band-pass peak -2.5 dB at 15 kHz, no -3 dB point below it), so trim_step and trim_monotonic had no value for that sample. Each code's operating point started cold from the devices' initial junction voltages, every stepping method failed at code 0, and ngspice fell back on a transient operating point whose 10 us ramp left the nA-level nodes unsettled. Dropping the short first Newton pass (itl1 20) did not solve it in the whole run. Every bench that solves more than one operating point now runs through tolquad.seeded, which solves the nominal codes first and gives their solution to every later operating point as .nodeset lines, and every deck deselects the transient fallback (optran with a step of 0), so a failed operating point stops the run. Sample 8 then reads a largest step of 1.04% and a smallest of 0.68% (signoff sim of the sweep bench at tt with 8 samples, on the commit that adds this note).

Seeds that pinned the switched nodes
   A first seed set that held every node of the nominal solution did not solve that code either, since at another code the trim pins' logic levels and the DAC cells that they switch sit elsewhere by up to the whole supply. The next set left out every node at a rail and every channel node of a device gated by one, which also dropped z, the DAC buses and the DDA's inner nodes, since tie-off gates at a rail counted as logic. At ss_cold each of the 64 codes then failed Newton and solved only by gmin stepping, 203 s a run against 22 s at tt. The seed run now solves the nominal codes and then every pin flipped (f0 code 32, Q code 7, ap high), and seeds the nodes that move less than 0.1 V between the two: at ss_cold 117 of 171 nodes, with the 54 that follow the pins moving 0.5 V or more and every other node 3 mV or less. Every code then solves directly, in 29 s a run, with the same f0 at each code to ten digits.

Cold start with every pin flipped
   The first whole run with the flipped seed solution (.ci/run on a clean clone of commit 0db34d4) failed the loop bench at ff_hot: that bench's circuit, with its loop broken, failed every stepping method from a cold start with every pin flipped, so buffer_pm and dvcc_pm had no value there and buffer_miller_plates could not be judged. The flipped solution is now a second ngspice run that starts from a .nodeset of every node of the nominal solution but the pins. It solves the loop bench at ff_hot (dvcc_pm 53.72 degrees, buffer_pm 69.30), and at ss_cold the sweep circuit's seeded flipped solution lies within 0.1 uV of its cold one.

Seed file under a lower-case name
   The trim bench's first seed run was named after its condition (nominal_27C_1.8V), and ngspice wrote its node file as nominal_27c_1.8v.ic, so the run stopped with no seed file at every condition. Seed runs take lower-case names, and tolquad.seeded refuses any other.

Seeded Newton within its tolerance of the seed
   With the default tolerances a seeded operating point stops within reltol of where it starts, so the far codes kept some of the nominal code's bias: q_f0_shift read 0.333% against 0.2153% from cold starts. Every seeded sweep solves with reltol 1e-6, vntol 1 nV and abstol 1 fA, which gives the cold-start figures again.

One seed for every corner
   A seed file taken from the tt solution did not solve at ss_cold, since its bias voltages lie tens of mV away. The seed run is part of each bench run, at that run's corner, sample, temperature and supply.

Operating point of a new mismatch sample
   With the new draw, sample 2 at tt failed the ac bench's operating point: klu's gmin and source stepping failed and the transient fallback hit a singular matrix. The ac and allpass benches now add the sweep bench's 10 Tohm shunt (rshunt) to every node, which solves it (Q 1.006).

Floating Q pins in the model and population decks
   The model and population decks instantiate the bias block on its own and left qtrim0 to qtrim3 undriven once the Q trim was connected. They now drive the pins at the Q code they simulate (8 unless a Q trim runs).

Z-sink mirror loop without phase margin
   The nfet Z mirror's diode side is closed through the pfet follower xmf. zsink drives its gate, and its source ng drives the gates of the three 2.4/12 mirror units and their lvt cascodes, which return the current to zsink. The loop's gain is about 2,000 to 4,000 at dc with its dominant pole at zsink, and the follower's pole at ng, where 0.26 uA drives the three gates and the follower's own well, lay below the crossover near 5 MHz. No bench opened this loop, and every transient bench reads vout, where the oscillation is a few microvolts. The mirrors bench, run on commit a06c8e4 with only the bench added, read -0.68 to +2.42 degrees over f0 codes 0, 63 and the trimmed code at tt, ss_cold and ff_hot, and -1.67 to +0.72 degrees over 12 mismatch samples at tt and code 33. ``signoff sim bench/plots.toml supply_step --corner tt`` on the same commit left 104.6 mV p-p at zsink and 0.38 mV p-p at z 145 us after a 10 mV supply step at code 63. Each attempt below was run at tt and code 33 on the extracted core of that commit with the device added to its netlist by hand, the loop opened at xmf's gate.

   1. Twice and four times the follower current (copies of xmb6): -8.5 and -16.5 degrees. The crossover moved up to 5.6 and 7.6 MHz, into the poles above the follower's.
   2. A MIM capacitor from zsink to vss: 47.7 degrees with 15 um plates and 60.8 with 20 um. It slows the mirror itself, so at code 31 Q rose from 0.986 to 1.012, f0 fell 0.3% and the notch rose from -26.77 to -25.77 dB.
   3. Held: a MIM capacitor from zsink to ng, across the follower, which holds both plates together below the crossover, so the mirror's lag at f0 does not change (Q 0.986 to 0.988 with 25 um plates). Plates of 10, 15, 20, 25, 30 and 35 um gave 19.6, 31.8, 42.5, 51.4, 58.4 and 63.9 degrees. xcz is the largest single unit, 30 um (1.8 pF). Drawn, the mirrors bench reads 57.8 to 62.0 degrees over the three codes at every corner and 57.6 to 61.5 over 12 samples at each corner's trimmed code, the pfet mirror's loop 53.8 to 58.7, and the supply step leaves 2 nV p-p at zsink (signoff sim of the mirrors benches and the supply step deck, on the commit that adds the capacitor). At tt and code 31 the ac bench reads Q 0.9891 against 0.9861, f0 60.754 against 60.734 kHz and a notch of -26.71 against -26.77 dB, and the design phase offset moved from -3.226 to -3.237 degrees.

Corners and mismatch
--------------------

lvt pfet diode out of saturation at ff_hot
   The X loop's lvt pfet diode ran at a VSG of 0.02 V at ff_hot and 85 C, so f0 held at the trimmed code read +16.6% and Q 1.19 there. The pair became a regular pfet pair (w 100, l 0.5, later w 200 with the loop at twice ib1) over lvt cascode diodes that run at an eighth of the loop current, and every ib1 copy carries an lvt cascode on its own gate. The regular pfets need x near 1.0 V at 1.62 V, so vref moved from the vdd/2 divider tap to a 5/8 tap of the same divider (eight equal 200 kOhm units). The loop's smallest saturation margin over 4 UT is 20.9 mV at ss_cold on the schematic (xloop bench) and f0_held at tt reads -4.84 to +2.37%.

DDA loop margin at ff_hot
   dvcc_pm read 43.9 degrees at ff_hot with the 0.34 pF Miller capacitor. A 15 um square (0.45 pF) gives 48.7 to 54.5 degrees over the three corners with the present DDA load (whole run in README).

Offset from the DDA load, first attempt
   The mismatch budget (doc/mismatch.rst) put 1.95 mV of the 2.68 mV offset sigma on the DDA's pfet load, whose mismatch passes to the input at 1.3 mV/mV because its gm is larger than the weak-inversion pair's. At w 32, l 4 (128 um2) dvcc_pm fell to 46.2 degrees at ss_cold from the load's gate capacitance on the mirror node. The load is w 24, l 3 (72 um2, w/l 8 as before), which keeps 48.9 degrees.

DDA share of the offset
   The project's offset stretch asks for about 0.65 mV of offset sigma from the DVCC at tt, against 1.68 mV from the landed sizes (per-device budget of tolquad.docs.mismatch on the schematic at tt). The load xml1 and xml2 gave 0.91 and 0.93 mV of it, the four DDA inputs 0.34 to 0.35 mV each, the X loop pairs 0.28 mV each and the Z mirrors up to 0.31 mV. At ss_cold the diode node sits at 0.54 V and xmi3 and xmi4 have 0.12 V of drain to source, 30 mV above 4 UT, so the load has almost no room for more gate drive.

   1. The load at w/l 4 (24/6), xmo at 72/6 and the inputs at l 4, so that the load runs deeper in inversion and the inputs give back some headroom. dvcc_pm fell to 19.6 and 25.9 degrees at tt and ss_cold, and xmi3 was left at 86 mV of drain to source at ss_cold. Fell short.
   2. The load at w/l 8 and 162 um2 (36/4.5) with the inputs at 72/3 (216 um2). dvcc_pm read 44.5, 44.0 and 45.2 degrees at tt, ss_cold and ff_hot with a 0.58 pF Miller capacitor, and the inputs alone gave 47.1 and 45.9 at tt and ss_cold, because their gates load w and the mirror node. Fell short.
   3. The load alone at 36/4.5, with the second stage and compensation of attempt 3 of the next entry (commit 8082b80). The DVCC's offset sigma is 1.37 mV (load 0.61 and 0.62 mV) and its Q sigma 1.18% against 1.17% (the same budget on both commits), and the dc bench on the extracted core at tt gives a sigma of 1.79 mV and -4.76 to +5.99 mV at 3 sigma, against 2.33 mV and -6.62 to +7.33 mV on commit 1e39137 (`signoff sim signoff/tolquad.toml dc --corner tt`, 30 samples, on both commits). With no mismatch the offset is +0.44, -0.18 and +0.75 mV at tt, ss_cold and ff_hot, against +0.49, -0.13 and +0.82 mV, and the dvcc block bench (schematic) reads a Z offset of -0.09, -0.17 and -0.29 mV against -0.04, -0.12 and -0.23 mV, since xmo keeps l 2 beside the longer load. Not kept, with the second stage of the next entry, so the load is as landed. The aim is missed in any case: the four inputs alone add up to 0.69 mV and cannot grow without the DDA's margin, and the load cannot move into strong inversion within the headroom at ss_cold.

DDA loop margin with the larger load
   The project aims at 55 degrees of dvcc_pm at every corner, where the landed DDA gave 50.2, 48.6 and 53.7 degrees at tt, ss_cold and ff_hot, and the larger load of the entry above costs about 4 degrees at the mirror node. Each attempt was read with the loop bench at each corner, and the all-pass ripple with the allpass bench on the extracted core.

   1. A longer nulling device (xmc l 8), which moves the Miller zero into the left half-plane, gave 55.1 and 56.6 degrees at tt and ss_cold but 33.5 at ff_hot, where the loop gain peaks and unity gain moves to 2.09 MHz. Fell short.
   2. A 17 um square Miller capacitor (0.58 pF) gave 60.0, 58.0 and 62.9 degrees with the landed load, but unity gain fell to 851, 687 and 1273 kHz, and the DDA's lag at f0 raised ap_ripple from 0.54, 0.61 and 0.70 dB to 0.94, 0.71 and 1.24 dB at tt, ss_cold and ff_hot, past the project's 1 dB. Fell short (commit 3c1ef88, since replaced).
   3. The second stage at 4.5 times the load current (xmd3 31.5/12 at 1.58 uA, xmo 72/2, same density as xml2), which raises its pole, with xmc at l 4.6 and a 15.5 um square (0.48 pF), on the load of the entry above (commit 8082b80). dvcc_pm read 55.2, 54.1 and 55.3 degrees with unity gain at 928, 754 and 1333 kHz, and ap_ripple 0.53, 0.46 and 0.82 dB. The second stage at 2.1 uA gave 57.7, 57.0 and 55.5 degrees, but the ac bench's operating point at ss_cold failed every stepping method, and a 16 um capacitor gave 56.4 degrees or more at every corner with ap_ripple at 0.95 dB at ff_hot. The loop bench's operating point with every pin flipped failed at ff_hot for xmc at l 4.4 and 4.5 (lp at the rail, vref pulled to 0.55 V) and solved at l 4.6. idd at tt rose from 23.42 to 23.97 uA (supply bench), nominal Q on the extracted core read 1.010, 0.981 and 1.036 and f0 60.55, 50.82 and 71.11 kHz at tt, ss_cold and ff_hot, against 1.004, 0.974 and 1.031 and 60.74, 50.94 and 71.37 kHz (ac bench with --samples 0, both commits), and the drawn core grew from 45,735 to 47,020 um2 (signoff/tolquad_core.toml). Samples 9 and 13 of the ac bench's 30 at ss_cold then failed every stepping method from a cold start, with ib1 and vref left near zero while ibd was up, so q_mismatch could not be read there, while all 30 solve on commit 1e39137 (`signoff sim signoff/tolquad.toml ac --corner ss_cold` on both commits). Not kept: the DDA is as landed, and dvcc_pm stays at 50.2, 48.6 and 53.7 degrees.

X loop saturation margin of 50 mV
   The xloop bench's smallest margin over 4 UT is 23.1, 20.4 and 23.0 mV at tt, ss_cold and ff_hot (xmn2's drain at n2 against x), against the project's aim of 50 mV. At ss_cold vdd less w is 0.61 V, and it must hold xmb8's drain (vdd to a), xnc1's gate to source (0.37 V at an eighth of the loop current) and xmn1's drain (n1 to w), so xnc1 must fall by about 40 mV for both margins to reach 50 mV, with xnc2 at the same current density. Each attempt was read from an operating point of the filter at code 63 on the schematic at each corner, and with the ac bench at tt.

   1. xnc1 and xnc2 at 90/0.6 and 780/0.6 (the longer channel lowers the lvt threshold), xmn1 and xmn2 at 150/0.75, xmz3 at l 14 to lift zdrain and the ib1 cascodes a quarter wider for xmb1's drain. Every margin was 50.4 mV or more at every corner, but Q rose from 0.978 to 1.087 and the notch to -23.9 dB, from xnc2's gate on a. Fell short.
   2. The bodies of xnc1 and xnc2 tied to a, a forward bias of about 0.3 V at ss_cold that lowers their threshold by 72 mV there, with xnc1 and xnc2 at 45/0.45 and 360/0.45, xmn1 and xmn2 at 150/0.75, xmz3 at l 20 and the ib1 cascodes a quarter wider. Every margin was 52.4 mV or more, Q 1.018 and the notch -41.5 dB, but the loop bench's operating point failed at tt and ff_hot, and with the bodies alone at ff_hot, with the bias block left near zero current. Fell short.
   3. xnc1 and xnc2 at 45/0.45 and 360/0.45 with their bodies on their sources, xmn1 and xmn2 as landed, xmz3 at 0.42/8 and the ib1 cascodes a quarter wider. The smallest margins were 48.3, 35.5 and 45.7 mV (xmb8 at ss_cold), Q 1.022, and the loop bench's operating point failed at tt and ff_hot. Not kept. xmn1 and xmn2 at 150/0.75 alone also failed that operating point at ff_hot.

   The X loop is unchanged, and the margin stays at 23.1, 20.4 and 23.0 mV. A margin of 50 mV at ss_cold needs xnc1's gate to source about 40 mV lower without more gate capacitance on a, or a higher x level.

Buffer load on regular pfets
   Moving the buffer's load and output pfets from lvt to regular for matching cut the buffer's offset sigma from 0.66 to 0.42 mV, but its phase margin fell from 70 to 47 degrees at ss_cold in the block bench, and a regular load under an lvt output gave 3.8 mV of systematic offset. The buffer keeps its lvt load and output, and only its pair grew (w 80, l 2).

Q spread over corners
   After the DDA tails (84 um2) and the OTA tail mirror (144 um2) were enlarged, Q sigma over 30 samples was 2.83% at tt, 3.26% at ss_cold and 2.43% at ff_hot, with nominal Q 1.004, 0.971 and 1.032, so q_mismatch missed at ss_cold (0.868) and ff_hot (1.101). The weak-inversion mirrors (OTA output pfets, the Z nfet mirror and the X-loop pairs) carry most of it, and their current mismatch grows as UT falls at -20 C. The X loop at twice IB1 (see the entry on four times IB1) brought Q sigma to 1.5 to 1.9% on the schematic.

OTA gm against the supply
   In the OTA block bench at -20 C, gm rises 2.47% from 1.62 to 1.98 V, while gX rises 0.87%. Lengthening the pfet output mirrors (l 7), the tail (l 20), the turnaround sinks or the pair (l 2) did not reduce it. Holding the input common mode at 0.81 V cut it to 1.4%, and holding the outputs did nothing, so most of the term comes through the input pair and tail as the common mode follows vdd/2. f0 held at tt still moves 2.0% from 1.62 to 1.98 V at -20 C, against the 1% aimed for.

Held f0 with a stale design phase offset
   The whole run after the X loop moved to twice IB1 still used the design phase offset measured before the change (-4.30 degrees). The trim then landed 0.75% low at ss_cold and f0_held read -5.57% at -20 C and 1.62 V there. ``make phase-offset`` on the new extracted core gave -3.77 degrees, and the trim bench at ss_cold then chose code 48 with an error of -0.01% and a held worst of -4.87%. The phase offset is measured again after every change to the core.

Held f0 at -20 C and 1.62 V
   With the code held, f0 reads about -4.9% at -20 C and 1.62 V at all three corners on the extracted core, against the specification's 5%. About 2.2% of it is the supply (the -20 C reading at 1.98 V is about -2.6%) and the rest is temperature: f0 is concave in temperature, about -3.8% at -20 C and +1.9% at 85 C at a mid supply. A supply-independent vref2 in place of the vdd/2 tap, tried with an ideal 0.81 V source at tt and -20 C, cut the supply term of f0 from 2.10 to 1.46%, and was not built, since the macro has no reference that does not follow the supply or the PTAT input. A linear temperature correction of about -0.05% of f0 per kelvin would leave about -1.25% at both ends; it needs about a fifth of the bias current from a source that does not scale with absolute temperature, which the bias block does not have.

Trim span on the extracted core
   The first whole run on the extracted core read 76.93 kHz at code 63 (trim_high missed), and with the X loop at twice IB1 the sweep at tt gave 46.73 and 77.72 kHz at codes 0 and 63, a span of 1.663 against the 1.674 that 77/46 needs: the larger loop currents sit deeper in moderate inversion. N1 went from 190 to 178, ib1's width from 6.8 to 6.40 for Q, and the sum width to 21.12, which gives 45.78 and 77.31 kHz (whole run in README).

IB1 temperature term under the Q level
   The term was first placed between the IB1 Q level's output cascode and its pfet source, as an nfet pair. The pfet source's diode (qap) sits at 0.41 V at 1.62 V and -20 C on the bias block alone, since its long cells run near 1.2 V of gate drive, so the pair had no room for its drains. The term now sits between the IB1 taps and the Q level's diode, as a pfet pair.

Regular pfets in the IB1 temperature term
   With pfet_01v8 diodes of w 8, l 4 the kit's threshold read 1.05 V at tt, and the diodes' gates fell to the rail at 27 C and 1.8 V. The diodes, the pair and the level diode are pfet_01v8_lvt (0.45 V).

Short resistor units in the IB1 temperature term
   With the string built of 88 units of 200 um, the ac bench's cold operating point at ff_hot failed every stepping method with klu and the 10 TOhm shunt, while the same deck solved without either. Eleven units of 1,600 um, the same resistance with a quarter of the nodes, solve it.

Held f0 with the IB1 temperature term
   IB1 now passes a weak-inversion lvt pfet pair that keeps P/(P + k X) of the taps' current, where P is a PTAT copy of iref and X is what a string of res_high_po leaves of another, so IB1 falls against PTAT as the X loop's slope factor does. Three attempts were made, each judged with the trim bench and the ac bench on the extracted core (``signoff sim signoff/tolquad.toml trim`` and ``ac`` at each corner). The netlists of the first two were not committed, and the third is commit 3975e9f.

   1. Pair under the taps' lvt cascode, diodes of two units, sinks of two reference units, IB1_WIDTH 10.01 for the old IB1 at 27 C. The bias block alone put IB1/IB2 7.8% above its 27 C value at -20 C and 6.1% below it at 85 C (tt). The trim bench read a held error of -1.338 to +1.069% at tt (with the string still of 88 short units), -1.712 to +0.886% at ss_cold and -0.398 to +1.987% at ff_hot (trimmed +0.774, +0.523 and +1.527%, target 0.9% high). Q on the ac bench read 1.0035, 1.034 and 0.979. Fell short: q_mismatch at ss_cold read 0.954 to 1.120 (ac bench, 30 samples), since Q now rises at the cold corner and the two-unit diodes' mismatch added about 1.2% to IB2/IB1's sigma at ss_cold (bias block alone, 20 seeds, 1.55% against 0.96%).
   2. Diodes of eight units, sinks of four-times-area units, IB1_WIDTH 10.2 for Q near 0.988 at tt. The pair also became the taps' cascode, since the taps' lvt cascode kept only 12 to 33 mV at 85 C and 1.62 V at ff. Q read 0.988, 1.012 and 0.970 and q_mismatch at ss_cold 0.944 to 1.074. Fell short: at ff_hot the flipped seed solution and 4 of 30 samples of the ac bench failed their operating point with every stepping method.
   3. The pair's bodies on vdd, the diodes' still on their own sources. The four failing decks solve. The bias block alone puts IB1/IB2 6.4% above its 27 C value at -20 C and 4.8% below it at 85 C (tt), and 1.7% above and below it at ss and ff at 27 C. Held: the trim bench (``signoff sim signoff/tolquad.toml trim --corner tt,ss_cold,ff_hot``, target still 0.9% high) reads -1.558 to +1.614% at tt, -1.660 to +1.504% at ss_cold and -1.119 to +1.758% at ff_hot, with trimmed errors of +0.928, +1.073 and +1.128%, so f0_held_stretch is met at all three. From the trimmed value at tt, the mean of the two supplies moves f0 by -1.28% at -20 C and -0.05% at 85 C, and the supply moves it 2.42% at -20 C and 1.47% at 85 C. IB1 moves 0.47% between 1.62 and 1.98 V against 0.43% before, since the pair's drains follow vdd, and IB2 is unchanged at 0.43% (bias block bench, tt). Q reads 0.987, 1.010 and 0.968 on the ac bench with no mismatch, against 1.004, 0.974 and 1.031 before the term, and q_mismatch reads 0.929 to 1.038, 0.942 to 1.071 and 0.918 to 1.012 at tt, ss_cold and ff_hot (30 samples). At tt Q reads 0.986 at -20 C and 0.985 at 85 C, against 0.961 and 1.037 before (ac bench with --at temp=-20,85). The supply bench reads an idd of 23.86 uA at tt and the startup bench 142.8 us at ss_cold. The target stays 0.9% above the tone. Both ends of the temperature part still fall below the 27 C value, and the supply part at -20 C is about 2.4%, so from the trimmed value the held error spans about -2.7 to +0.7% over the three corners, and a trim aimed at the tone would leave ss_cold some 0.3% from the 3% stretch limit before quantisation.

Loop bench at ff_hot with the IB1 temperature term
   With the term of commit 3975e9f the loop bench's cold operating point at ff_hot fails every stepping method (``signoff sim signoff/tolquad.toml loop --corner ss_cold,ff_hot --samples 0``), so dvcc_pm and buffer_pm have no value there; at ss_cold they read 48.55 and 72.03 degrees. The same deck solves with the bias block of commit 1e39137, and with that block at N1 = 164. It still fails with the string as one device or removed, with the level diode at twice its width and length, with the diodes' bodies on vdd, with the taps' lvt cascode put back, and with the dumped share sunk by an nfet diode. The same deck solves with the sparse solver in place of klu, so tolquad.seeded now tries the sparse solver where a cold start with klu fails (see the next entry). The loop bench's solve with every pin flipped then failed at tt and ff_hot. The loop bench runs at the nominal codes only, so it is now seeded by the whole nominal solution (``--nominal-only``) and needs no flipped one. It then reads dvcc_pm 50.31, 48.55 and 54.74 degrees and buffer_pm 63.22, 65.08 and 61.58 degrees at tt, ss_cold and ff_hot (``signoff sim signoff/tolquad.toml loop --corner ff_hot,ss_cold,tt``).

Flipped seed solutions with the IB1 temperature term
   In the first whole run with the term, the trim bench's solve with every pin flipped failed at ff, -20 C and 1.62 V, so f0_trimmed, f0_held and q_trimmed had no value at ff_hot, and the all-pass bench, then a plain deck, found no operating point for two of its 30 samples at tt. The all-pass bench runs at one setting, so it is now seeded like the loop bench by the whole solution of its own setting (``--one-setting``), and all 30 samples read ap_ripple_mismatch 1.301 dB at tt.

   The first mend found every seed solution at 1.8 V through ``alterparam vdd`` and ``reset``. The CI run of commit 27eb49a then lost tt sample 27 of the ac and sweep benches, and ``make seeds-120`` lost 7 of 120 ac samples at ss_cold, because ``reset`` draws every mismatch parameter again, so each such solve belonged to another part. The solution at 1.8 V is now set by a later ``.param vdd``, which keeps the draw. The loop bench's nominal solve at ff_hot fails with klu at 1.98 V and solves with the sparse solver, so each seed solution is tried in a fixed order: a cold start with klu, then with the sparse solver, then from the part's own solution at 1.8 V. The flipped solution starts from the nominal one, then from the 1.8 V solution at 1.8 V (which solves the trim bench's case at ff, -20 C and 1.62 V), then with the pins flipped one at a time. A solve that falls back on a transient is refused at every step.

All-pass ripple under mismatch with the IB1 temperature term
   With the term and Q centred at 0.987 at tt, ap_ripple reads 0.605, 0.464 and 0.715 dB at tt, ss_cold and ff_hot (against 0.536, 0.612 and 0.699), and the pending row ap_ripple_mismatch reads 1.294 dB at tt against 1.004 dB (allpass bench, 30 samples, commit 3975e9f). Not mended.

Trim span widened for the term
   The project aims at 45.5 kHz at most at code 0 and 77.8 kHz at least at code 63 at tt. With the IB1 temperature term in place and N1 = 178 the sweep bench (tt, no mismatch) read 45.466 and 76.530 kHz, a span of 1.683 against the 1.710 needed, with the filter's exponent a at 0.887. The largest step goes as a (1/N1 + 1/N2) for a given span wherever N1 and N2 sit, so a span of 1.710 costs a nominal step near 1.03%, not the 0.99% that N1 = 170 was expected to give (that N1 spans only 1.701).

   1. N1 = 165 (not committed) read 45.474 and 77.775 kHz with a largest step of 1.033%. Fell short: code 63 stood 0.025 kHz under 77.8.
   2. Held: N1 = 164, and SUM_WIDTH 22.54 once the term's pair had its bodies moved to vdd. The sweep bench at tt reads 45.457 and 77.866 kHz with a largest step of 1.036% (no mismatch), and with 30 samples a largest step of 1.087% at tt, 1.077% at ss_cold and 1.095% at ff_hot, and a smallest of 0.644% or more (``signoff sim signoff/tolquad.toml sweep --corner tt,ff_hot`` and ``--corner ss_cold``, commit 3975e9f). The largest step stands 0.005% under the specification's 1.1% at ff_hot, so a wider span would cost trim_step.

Systematic offset on the extracted core
   With no mismatch the LP offset is +1.21, +1.00 and +1.34 mV at tt, ss_cold and ff_hot on the extracted core, against the plan's 0.5 mV systematic budget. The dvcc block bench on the schematic gives a Z offset of -0.61 to +0.13 mV over the crossings (doc/crossings.rst), so the rest probably comes with the drawn core, where the fingers bin differently from the netlist's nf devices; the buffer adds about +0.4 mV of its own in its block bench. This was not traced device by device, and it is not mended: the offset row holds with the random part.

Offset stretch after the attempts
   The offset stretch is missed. Its best figure is the whole run of commit a4a4026 (-4.60 to +5.98 mV at 3 sigma over the three corners, sigma 1.58 to 1.64 mV with 30 samples), and ``make seeds-120`` on the same commit reads a sigma of 1.97 mV and -5.07 to +6.75 mV at ff_hot with 120 samples. The entries on the DDA share, the OTA mirrors, the OTA tail and the buffer pair record the attempts. A sigma of 1.0 mV needs about half of the random offset of the DVCC, the OTA and the buffer at once. The DDA load and the OTA mirrors lead it and run in weak inversion, and at ss_cold, 1.62 V and -20 C neither has the headroom for strong inversion (the DDA inputs keep 30 mV over 4 UT, the OTA pair about 60 mV). Larger devices load the DDA's mirror node or the OTA's outputs, which costs dvcc_pm or the all-pass ripple, and the best DDA load found (commit 8082b80) left 2 to 3 of 30 ac samples at ss_cold without an operating point. Only the buffer's larger pair was kept.

OTA tail cascode against the supply
   On commit 1e39137 the OTA block bench at ss_cold (-20 C) gives gm at code 31 of 8.505 uS at 1.62 V and 8.706 uS at 1.98 V, 2.37% apart. xtail's drain follows the input common mode, so its VDS goes from 0.34 to 0.52 V while xdiode stays at 0.615 V. An lvt cascode over each of xdiode and xtail (8/1 and 9/1, gates on ib2) held both drains near 0.12 V and left the cascode 0.22 V at 1.62 V. gm then read 8.658 and 8.758 uS, 1.16% apart, and f0 at tt and -20 C moved 1.76% from 1.62 to 1.98 V (58.130 to 59.154 kHz) against 2.38% (57.709 to 59.080 kHz) on commit 1e39137 (signoff sim of the ota block bench on the schematic and of the ac bench with --samples 0 and --at on the extracted core, commit baf47e4). The rest of the gm term is the pair's output conductance, which falls from 0.104 to 0.069 uS as the drains rise and so shunts 1.8% and then 1.2% of the signal away from the 5.9 uS load diode. A 150/1.5 pair on top of the cascode left 1.18% and added 0.4 degrees of lag at f0, so it was not kept.

   The cascode was taken out again. The plain tail gives 1.8% less gm than the cascoded one at ss_cold and 1.62 V, where its drain sits below xdiode's, and more at ff_hot and 1.98 V, where it sits above. That lowers gm where gX is low and offsets part of Q's spread over the corners. With the cascode the ac bench read Q 1.0006, 0.9625 and 1.0337 at tt, ss_cold and ff_hot, against 1.004, 0.974 and 1.031, and q_mismatch at ss_cold read 0.881 to 1.044 (missed) against 0.921 to 1.047 on commit 1e39137 (signoff sim of the ac bench at ss_cold, extracted core, 30 samples). Part of the rise in Q sigma, 2.8% against 2.2%, may come from the new draw, since the two added instances change the draw of every later device. Cutting the OTA's supply term needs gX to follow the same change, or Q's spread over the corners to be won back elsewhere.

OTA mirrors in stronger inversion, first attempt
   The o1 and o2 source mirrors pass their threshold mismatch to the input at gm/id of about 20 against the pair's 28 (7/3.5 units at 0.14 uA). Longer units (7/5, and 12/4.3 for xloadp and xcopy) add 25 mV of VSG at ss_cold, within the 60 mV the pair has to spare there. The shares on the schematic at tt (2 mV steps through the functions of tolquad.docs.mismatch) fell by a fifth, from 0.449 to 0.368 mV for xsource1 and 0.382 to 0.311 mV for xsource1h, and the Q shares of xloadp and xcopy from 0.48 and 0.50 to 0.39 and 0.41%. The o2 mirror's lag at f0 rose from 3.92 to 4.90 degrees on the ota block bench (both with the tail cascode in place), which the all-pass pays for in ripple, so the units were left at 7/3.5. At a fixed gate area on drainn the shares fall only with gm/id, and the pair leaves too little headroom for more.

OTA mirrors behind a level shift, second attempt
   Each mirror gate was driven one lvt follower (4/1 at 0.26 uA) below its drain node, with every pfet of the mirrors a 3/20 unit at gm/id 11.5. The pair then had 0.56 V at ss_cold and 1.62 V, gm moved 0.53% from 1.62 to 1.98 V at -20 C, the o2 lag at f0 fell to 2.36 degrees, and each source unit's current mismatch fell by about 2.7 by its gm/id and area. With o1 at 1.171 of o2 (0.672 with ap high) the schematic at tt read an all-pass ripple of 0.21 dB, a notch of -41.6 dB and Q 1.017. The OTA drew 2.05 uA against 1.52 uA. The follower and the mirror form a local loop with two poles, and it oscillated in the dc bench (an LP offset of -3.1, -8.7 and -6.7 mV at tt, ss_cold and ff_hot, the mirror gate swinging 0.6 to 2.2 V at ff_hot) and in a transient of the ota block bench's circuit at ff_hot after a 10 mV step. A MIM capacitor from each drain node to its mirror gate stopped the oscillation, but a 15 um square left a peak of 3.4 times the gm near 0.7 MHz and 2.9 degrees of lag at f0, and a 25 um square 1.7 times and 3.8 degrees. With 1.2/20 units and a capacitor from each drain node to vss the loop read 1.8 times and 3.8 degrees (7 um square) or 1.18 times and 5.0 degrees (10 um square). Damped, the loop gives back the lag it saved, and the ratioed fixed part of o1 moved offset_o1_o2_mv from -0.54 mV at ss_cold to +0.55 mV at ff_hot, so the level shift was not kept. A follower with several times the current, or a zero in the loop, would be needed.

Buffer pair doubled
   The buffer's pair went from 80/2 to 160/2, which brings each device's threshold sigma from 0.27 to 0.19 mV. The wider pair moved the output pfet's gate level, and xout went from 110 to 100 um to bring it back. The buffer block bench reads a systematic offset of 0.31, 0.45 and 0.19 mV at tt, ss_cold and ff_hot against 0.38, 0.51 and 0.34 mV, and a phase margin of 61.9, 55.6 and 60.5 degrees against 69.7, 64.1 and 68.3. With xout at 110 um the offset was 0.39, 0.51 and 0.34 mV, and at 120 um 0.45, 0.57 and 0.49 mV. A 120/3 pair gave 50.2 degrees at ss_cold. The loop bench at ss_cold reads buffer_pm 65.1 degrees against 72.0, and the dc bench with no mismatch reads an LP offset of +0.42, -0.19 and +0.67 mV at tt, ss_cold and ff_hot against +0.49, -0.13 and +0.82 mV on commit 185899f (signoff sim of the loop and dc benches, extracted core, commit 6a9daf4). The dc bench's 30 samples at tt span -6.68 to +7.17 mV as mean less and plus 3 sigma, so the buffer's part of the offset sigma was small beside the core's. The 2 mV steps through the functions of tolquad.docs.mismatch (schematic, tt, commit 6a9daf4) give the pair 0.19 mV each, but the lvt loads 0.26 and 0.27 mV, since the lvt pfet's threshold slope is 2.4 times the regular one's, and the buffer 0.46 mV in all. The budget table of commit b802666 still lists the loads as regular pfets. The buffer's aim of 0.3 mV is missed, and the next step is more degeneration under the loads, which needs the headroom checked at ss_cold.

All-pass ripple under mismatch with the wider buffer pair
   With the buffer pair at 160/2 and the OTA as before, ap_ripple_mismatch reads 1.000011 dB at tt (nominal 0.525 dB), so the row misses by 1e-5 dB and stays in signoff/pending. ap_ripple reads 0.525, 0.609 and 0.679 dB and ap_q 2.086, 2.027 and 2.131 at tt, ss_cold and ff_hot, and q_mismatch at ss_cold 0.920 to 1.046 (signoff sim of the allpass and ac benches, extracted core, commit 6a9daf4). With the tail cascode in place the same row had read 1.061 dB on a new draw.

Layout
------

Magic with no HOME
   Drawing the core with HOME unset made Magic crash (segmentation fault) after loading its technology. .ci/run gives an empty or missing HOME a fresh folder, and a user's shell has one.

Planted layout fault no longer applying
   The patch of the planted layout fault carried table lines of an earlier netlist, so it failed to apply once the device table followed the regular pfet X loop, and later applied only with fuzz. It is regenerated against the current table with the same first lines, applies cleanly, and LVS still catches it.

X loop bench on the flat extracted core
   The extracted core is one flat cell whose inner nets are labelled xdvcc_a, xdvcc_n1 and so on, where the schematic has xdvcc.a. The xloop bench probed the schematic names and gave no value. It probes the flat names, so it runs on the extracted core only. Measuring both names with the missing one in may_fail did not help, because ngspice prints an error line for the missing vector and that voids the run.

Core too wide with the X loop at twice IB1
   The first plan put the stacked ib1 diode, the doubled copies and the Z nfet mirror in one row, 210 um wide. The Z nfet mirror moved to the OTA row and the pfet bias group to the X-loop nfet row, for a core of 179 by 226 um.

Extracted fingers against nf devices
   The script draws every finger as its own device, while the netlist has, for example, one xmp1 of nf 16. The kit's models bin on total width, so the two give slightly different currents. Matched devices are split the same way, so ratios hold, but the whole filter reads Q about 3.5% higher and f0 1.7% lower on the extracted core than on the schematic (tt, code 31), from this and from wiring capacitance. Q, f0 and the trim span are therefore centred on the extracted core through ib1's and the sum mirror's widths in the bias block, which is not drawn.

Benches
-------

Operating point of a mismatch sample
   One of the ac bench's 30 samples at tt on the extracted core failed gmin and source stepping, and ngspice's transient fallback left the bias block unsettled, so the output was dead and the run gave no value. The ac bench solves with klu, which converges for that sample.

Operating points along the code sweep
   With the X loop at twice IB1 on the extracted core, one code of about one sample in six failed every stepping method in the sweep bench, and some codes without a shunt landed on a second, dead solution. The sweep shunts every node with 10 Tohm, which costs 0.1 pA a volt against nA units, and solves a code again with the sparse solver when its band-pass peak comes out more than 3 dB down. The eight samples that had failed at tt and ss_cold then gave steps of 0.99 to 1.02%.

Core bench biased from ideal sources
   The core bench fed the drawn core from ideal PTAT currents and an ideal vref. With the currents brought up to the bias block after ib1 was retuned, core.q read 0.935 at tt and 0.898 at ss_cold (core_q missed), against 1.008 and 0.979 in the whole filter. The X loop at twice IB1 returns its signal current into vref, so the follower's output resistance is part of Q, and an ideal vref hides it. The core bench now places the drawn core in the filter with the bias block, buffer and capacitors as schematic, as the filter benches do, and reads 1.008, 0.979 and 1.035 at tt, ss_cold and ff_hot.

Transient fallback in the dc bench
   In the whole run one dc sample (tt, seed 22) reached its operating point only through ngspice's transient fallback, which signoff reports as a note. Its offset, 0.753 mV, agrees with 0.759 mV from the same deck solved with klu, since the 400 us transient settles long before the 300 us measuring window. The dc bench is left on the sparse solver.

Mismatch table taken while the netlists changed
   A run of tolquad/mismatch.py copies spice/ for each device as it reaches it, and spice/bias.py was retuned in the middle of one run, so part of its f0 column came from another netlist. The table is only taken from a run with the tree left alone, and its header names the commit.

Parameter names that ngspice takes for functions
   A .param named ln in the bias block bench was read as the logarithm. Parameters in the benches use whole words that are not ngspice functions.

A pending row under which nothing fails
   After the retune met trim_low, its pending row stayed in the list, and signoff failed the run for a row with nothing under it. The row was removed; signoff/pending is rewritten from each whole run.

Loop gain read through the filter loop
   A probe between w and wf with the filter closed read -52 dB at 10 Hz, because the filter's integrators drive y1 to undo anything injected at wf. The loop bench keeps y1 on lp at DC only (1 GH in series, 1 F to the vin2 source), so the DDA loop is read alone, and takes the phase relative to its low-frequency value, since cph can start a branch away.

Phase wrap in meas
   meas FIND vp() interpolates across the +-180 degree wrap near an inverted band-pass peak. The benches take phase as cph of the complex response and measure that vector.

Vectors lost between analyses
   A let vector made after one analysis is not visible after the next, because each analysis starts a new plot. The benches create a results plot first and copy figures into it by plot name, keep scalars with set, or echo a figure before the next analysis.

Design phase offset from a sampled run
   make phase-offset stopped once q_mismatch was missed, because signoff sim exits 1 when a row of the bench is missed and it also runs the 30 mismatch samples of that row. The generator runs the ac bench with --samples 0, since the offset is a nominal figure at tt, and still reads the figure only from a fresh log.

Noise with a save list
   .noise writes nothing while a save list is active ('no data saved for Noise analysis'). The noise benches have no save line.

Tian probe current sign
   A loop gain first came out with the injected current's sign reversed. The probe is placed load side first, and the formula was checked on a two-pole loop of known gain (59.1 dB, 54 degrees) before use.

temper inside .control
   temper is not a vector inside .control. The block bench that needs it uses a B source, v = temper + 273.15, and reads that node.

Schematic core included after the extracted one
   The command benches' decks included spice/dvcccta.spice after the run's netlist, which already holds the extracted dvcccta. ngspice keeps the first definition of a subcircuit and warns about the second, so the extracted core ran, but the deck's meaning hung on that rule. The decks now include only the run's netlist and spice/tolquad.spice.

All-pass Q read from the phase points
   The allpass bench reads f0 = sqrt(f90 f270) and Q = f0/(f270 - f90) from the -90 and -270 degree points of the unwrapped phase, which is exact for an all-pass whose zero is the mirror image of its pole. With the planted slip (o1 halved) the pole and zero Q differ, and the reading falls between them (about 2.0 at tt against a fitted pole Q near 2.4), so ap_q does not see the slip; ap_ripple does, and the fault is aimed at it.

Planted schematic fault on a drawn cell
   A first patch for the ap_halves_o1 fault changed spice/ota.spice alone. The ota is inside the drawn dvcccta, whose rows run on the extracted layout, so the patch would have left every simulated row unchanged (and only made LVS fail). The patch changes the ota table of layout/dvcccta.tcl with the same slip, and the fault entry rebuilds the GDS with make layout.

Q mismatch moved by the netlist alone
   Adding instances to the bias block changes the random draw of every later device, so the 30 samples of one netlist are not the same parts as those of another. 441 tied-off dummy transistors added to the landed bias block moved the q_mismatch reading at ss_cold by 0.006 with no circuit change. A block's own share of Q sigma is judged on its block bench (the IB2/IB1 spread of the bias block bench), not from the difference of two whole-filter runs.

Bias block bench's noise figure lost
   The vref2 noise figure read the wrong plot once the bench's Q code sweep added another dc sweep, because it named the plot as noise2. It reads the current plot after the noise analysis.

Ringing tone transients
   The Q tones' readings scattered by up to 0.3 degrees (0.6% of Q) with ngspice's trapezoidal rule, which rings on vin3, and each run took four times as long. The Q tone deck integrates with gear. The f0 tone deck followed: its reading at tt moved 0.14 degrees and its run time fell from 18 to 7 s.

Q tones too large
   At 15 mVpp a tone the transient's phase stood up to 0.22 degrees from the small-signal phase, 0.6% of Q. At 7.5 mVpp a tone it is within 0.07 degrees.

Q trim read against vin3
   The Q tones' design phase offsets were first taken with the pole fitted to vout against vin3. The trim then read Q about 0.4% above the -3 dB Q of the AC sweep (1.0061 against 1.0018), because the 1 kOhm source into C1 moves the Q seen from vin3 by about 0.35%. The pole is fitted to vout against the fixture's source, whose -3 dB Q is what q_trimmed judges.

Crossings table from cut summary lines
   ``make crossings`` stopped with "cannot read 'ib1_ua_1v98=0.14746 and 5 more'": signoff cuts a bench's printed summary line short when the bench prints many figures, as the bias block bench does since the Q trim. The crossings table now reads each run's own log in its run folder.

Operating point plot of a removed device
   ``make datasheet-plots`` stopped at the operating point bench, which read IB1 at xib1c, the taps' cascode that the IB1 temperature term replaced. IB1 and IB2 are now read at the Q trim levels' output cascodes (xqapoc and xqbpoc), after the term.

Tests that could not fail
   Two first cases of the Q trim's tests could not fail: a trial code beyond 15 went unnoticed by the search test, and the sweep-range refusal was never reached by its case. Each was rewritten until a planted slip in the code made it fail.

Mismatch budget with a shifted o2 source
   ``python3 -m tolquad.docs.mismatch --blocks ota,buffer`` on commit 1e39137 stopped with a Python error and wrote no table. With the 2 mV step on either o2 source unit (xsource2a or xsource2b) the ac bench's operating point failed every stepping method, and the bench printed no figures. The other OTA and buffer devices ran. The cause was not traced. The budget now takes the -2 mV step, marked, where the +2 mV step fails, and lists a device that neither step can measure outside the totals. On commit 4225c84 those were dvcc xmz3 and both o2 source units (ota xsource2a and xsource2b), whose ac decks fail their tightened operating point with either step, so the table's totals leave out the o2 mirror, one of the larger offset shares. The bias block's rows cover the devices that set Q or vref before the IB1 temperature term, and the term's pair and diodes are not in the table.

Mirror loop opened beside the capacitor's fringe
   Drawn, xcz brings 86 fF of extracted capacitance between zsink and ng beside the device itself (6 fF before), from its plates' edges and wiring. Left on the mirror's side of the break, that capacitance reads as a path from ng straight into zsink and took 8 degrees off the margin (50.8 against 59.1 degrees at tt and code 63). The mirrors bench moves every capacitance between the node and the follower's output to the gate side of the break, with the capacitor that it belongs to.

Flipped seed of a new mismatch sample
   Adding xcz draws the mismatch of the core afresh. The ac bench's tt sample 22 then failed its flipped seed solution: with ap high, every Newton start failed, from the nominal solution, at 1.8 V and with the pins flipped one at a time. A 600 us transient of that part from every node at zero, pins flipped, settled with lp at 0.8977 V at 400 and 600 us, and Newton's method solved the operating point from its end in one run. tolquad.seeded now takes that path last, for the first solution and for the flipped one, with a 500 us transient, and the sample reads Q 0.9908 (python3 -m tolquad.seeded on that sample's netlist).

Model
-----

Excess phase as one pole
   The first model took each transconductance's excess phase as one pole fitted to its phase at 61.24 kHz. Its band-pass centre read 2.86% above the transistors at tt, inside the specification's 3% by little. On the extracted core the Z current per volt of (y1 - y2) droops 5.3% at 61.24 kHz with 9.3 degrees of lag, where one pole of that phase droops only 1.3%. A sweep from 100 Hz to 10 MHz shows the DDA loop's response, which dips to 0.91 near 150 kHz and peaks at 1.27 near 800 kHz. Each transconductance now has a pole and a zero, solved with its gain from the values at 1 kHz and 61.24 kHz, and the model bench reads 0.37%, 0.62% and 0.03% at tt, ss_cold and ff_hot (signoff sim of the model bench, one corner at a time, commit c522d75).

Two-point AC sweep
   `ac lin 2 1k 61.24k` gives one point in ngspice 45, so the block deck's reader found a single row. The deck runs three points and keeps the two ends.

Bias sweep with the core attached
   The population's sweep of IB1, IBD and IB2 over all 64 codes first ran the bias block into the extracted core. Every code's operating point then fell back on gmin stepping, and one deck took about 60 s instead of 7 s. The sweep now holds the bias block's outputs at the core's pin voltages, and its currents agree with the block runs within 0.1%.

Held drift left to the trim's quantisation
   The trim aimed the pole at 61.24 kHz, and the held drift at -20 C and 1.62 V is -4.82%, so the sign-off's one part a corner met the 5% held limit only by the 0.1% that its quantisation happened to leave (-4.877% at tt). ``make population`` on commit e8ad520 showed 465 of 1,000 parts at tt and 968 at ss_cold beyond 5%. The design phase offset now carries a target shift that puts the trimmed pole 0.9% above the tone, and the trim bench reads a trimmed error of +0.73%, +0.74% and +1.01% and a held range of -4.16% to +3.89% over the three corners (signoff sim of the trim bench at each corner, on the commit that adds this note).

Trim sweep on a failed operating point
   With the new target the trim held code 18 at ff_hot, and its sweep at -20 C and 1.62 V failed every stepping method. ngspice's transient fallback left the output dead, and the trim stopped with no -3 dB points. The trim's sweep now solves with klu and a 10 Tohm shunt, as the sweep bench does, and solves a dead sweep again with the sparse solver. That retry has since gone: every operating point of the trim bench is seeded from the nominal solution at its own temperature and supply, a dead sweep is an error, and the trim bench reads the same codes and figures at tt as before (signoff sim of the trim bench at tt on commits 028ba9c and 8475a7c).

Held error at ss_cold in the population
   ``make population`` on commit f6c2da3 put 8 of 1,000 parts at ss_cold beyond the specification's 5% held limit, all at -20 C and 1.62 V (worst -5.108%), and none at tt or ff_hot. At ss_cold f0 falls 4.92% there from its trimmed value, and the trim lands only 0.36% above the tone on average instead of about 0.9%, because the filter's lag at its band-pass centre is 3.85 degrees at ss_cold against the 4.25 degrees at tt from which the design phase offset was taken. The 8 parts are those whose quantisation left them 0.09% to 0.25% below the tone. The model's lag at ss_cold agrees with the transistor filter's within 0.04 degrees (the population's checks), so the miss belongs to the design and not to the model. Not mended: a larger target shift would move the ff_hot parts, which reach +4.77% at 85 C and 1.98 V, toward +5%, and the drift itself needs the bias term against PTAT that Design review, P1, describes, which is not designed. ``make population`` on commit 9e72be3, with the model's phase fitted across the Q tones (Model phase at the Q tones), puts 10 parts at ss_cold beyond 5% (worst -5.118%) and none at tt or ff_hot, where the worst is +4.959%. The trim now lands 0.48% above the tone on average at ss_cold, and f0 falls 5.03% from its trimmed value at -20 C and 1.62 V. At code 31 the new model's f0 falls 4.95% from 27 C, 1.8 V to -20 C, 1.62 V at ss_cold against 5.05% on the transistor filter (4.88% with the earlier fit), and rises 3.03% to 85 C, 1.98 V at ff_hot against 2.97% (the model bench at those corners and the population's checks).

Q after both trims on the population's parts
   The same run leaves Q after both trims at 1.004 to 1.023 at tt, 1.009 to 1.028 at ss_cold and 0.997 to 1.014 at ff_hot, so 47 parts at tt and 405 at ss_cold lie above the project's 1.02 (q_trimmed). The Q trim stops where its two-tone reading gives 1, and on the core model that reading runs low. On the sweep at code 31 the model reads 1.25%, 0.34% and 1.53% below its -3 dB Q at tt, ss_cold and ff_hot, where the transistor filter reads -0.01%, +0.29% and +0.37%. The part's buffer and bias sources add almost nothing, since the model filter, with the transistor buffer and bias block, reads within 0.07% of the part. Where in the core model the error sits was not traced. Its poles and zeros are fitted at 1 kHz and 61.24 kHz only, while the tones lie at 39 and 98 kHz, and Q moves by about 1% for each 0.5 degree of phase error between the tones. The transistor filter's own Q trim ends at 1.005, 0.9994 and 0.9992 (q_trimmed, whole run of commit 6dbf054). Mended in the model fit (Model phase at the Q tones). ``make population`` on commit 9e72be3 leaves Q after both trims at 0.994 to 1.010 at tt, 0.995 to 1.014 at ss_cold and 0.989 to 1.005 at ff_hot, with no part outside 0.98 to 1.02. The population's nominal part now reads Q at the tones 0.20% low, 0.11% high and 0.10% high at tt, ss_cold and ff_hot, within 0.27% of the transistor filter at every corner.

Model phase at the Q tones
   With the fit of commit f6c2da3 the model filter read Q at the Q tones 1.25%, 0.34% and 1.53% below its -3 dB Q at tt, ss_cold and ff_hot, where the transistor filter reads -0.01%, +0.29% and +0.37%. On the code-31 sweep at tt its angle of -vout conj(vin3) stood 0.01 degree below the transistor filter's at the low tone and 0.37 degree above it at the high tone, with its band-pass centre 0.48% high. Two faults of the fit were found by sweeping the block deck from 1 kHz to 400 kHz. The Z current per volt of (y1 - y2) is not one pole and one zero over the band: fitted at 1 kHz and 61.24 kHz, the model stands 0.7% high and 0.45 degree ahead at the low tone and 3.9% low at the high one. And the block deck held z on vref2 at AC as well as at dc, while in the filter vref2 moves with z by about 1.3% at the low tone and 1.6% at the high one through the OTA's input pair. A nodal solution of the filter from the held core's admittances gave Q 0.984 where the same filter simulated with the core gives 1.004, and 1.003 once z was held at the dc level of vref2 only. Each attempt below was run at 27 C and 1.8 V on the extracted core, with the model filter of the model bench at code 31.

   1. The X stage's pole and zero solved over 1 kHz, both tones and 61.24 kHz, with the deck unchanged. The model filter read Q 0.76% low at tt. Fell short: one pole and one zero left 0.8% and 0.96 degree at the low tone and -1.2% and -0.57 degree at the high one, and the error in o1 and o2 remained.
   2. z held at the dc level of vref2 only, through a 1 GOhm and 1 F low-pass into its source, with the fit at 1 kHz and 61.24 kHz. The model filter's Q rose to 1.042 against 1.004, and it read Q 1.12% low at tt. Fell short: with vref2 free, o2's current per volt of z departs from one pole and one zero as well, about 0.4% high at the low tone and 1.5% low at the high one.
   3. Held: z at the dc level of vref2 only, and each transconductance a pole, a zero and a first-order all-pass (1 - s delay)/(1 + s delay), solved over 1 kHz, both tones and 61.24 kHz (the delay on a grid and then refined, the rest by linear least squares). o1 keeps o2's pole, zero and delay, and its gain and cz are solved over the four frequencies. On the 1 kHz to 400 kHz sweep at tt the fit stays within 0.1% and 0.07 degree of the block deck up to 98 kHz. The population's checks on commit 9e72be3 read the model filter's Q reading error at -0.14%, +0.18% and +0.14% against the transistor filter's -0.01%, +0.29% and +0.37%, its Q at 1.0033, 1.0042 and 1.0037 against 1.0036, 1.0034 and 1.0048, and its angle at f0 within 0.04 degree. The model bench's bp_f0_error_pct is 0.049%, 0.208% and 0.051% at tt, ss_cold and ff_hot (signoff sim of the model bench on the same commit, against 0.48%, 0.99% and 0.04% before).
