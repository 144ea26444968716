Trim DAC
========

The 6-bit trim code scales IB1 and IB2 together through two current DACs in cascade. The first DAC's output current is the unit current of the second, so the output follows the product of two linear functions of the code,

   I(code) = I(0) (N1 + code)(N2 + code) / (N1 N2)

with N1 = 164 and N2 = 192. f0 follows I(code) to a power a a little below 1, set by the moderate-inversion compression of gX and gm. The relative step between adjacent codes is then a (1/(N1 + code) + 1/(N2 + code)), which is largest at code 0 and falls by a quarter towards code 63, while the span grows as the square of each factor.

Why two DACs
------------

A single linear DAC with a fixed part of N units gives a largest step of a/N at code 0 and a span of (1 + 63/N)^a. The specification asks for 77/46 = 1.674 with no step over 1.1%. At a = 1 that leaves only N = 91 to 92, with a code-0 step of 1.09%, and unit mismatch alone pushes that step over the limit in a fraction of parts. At the filter's measured a of 0.93 no N meets both. The product form reaches a span of 1.69 with a largest nominal step near 1.0% at a = 0.92, which leaves room for mismatch at the carries.

Structure
---------

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Stage
     - Devices
     - Role
   * - first unit source
     - reference unit into the divide mirror, then a pfet share of it (width set by FIXED_UNITS)
     - sets bank A's current, and so N1
   * - bank A
     - 32 units, lvt cascode, start-up kick
     - about 1.3 nA a unit
   * - DAC A
     - fixed part of 4 reference units (N1 = 164 units' worth), 63 binary units, switches
     - first factor, (N1 + code)
   * - mirror A
     - 16 pfet 6/6 units; 2 feed bank B, 12 make the fixed part of DAC B
     - copies DAC A's output
   * - bank B
     - 32 units, lvt cascode, start-up kick
     - unit current follows DAC A's output
   * - DAC B
     - fixed part through an nfet mirror of 4 reference-size units (N2 = 16 x 12 = 192), 63 binary units, switches
     - second factor, (N2 + code)
   * - output mirror
     - pfet diode of width SUM_WIDTH, then ib1 (IB1_WIDTH) and ib2 (IB2_UNITS) as before
     - f0 at every code, and Q through the ib1 to ib2 ratio

Every DAC and bank unit is a separate nfet_01v8 instance of w 4, l 12 (48 um2), because the kit's models bin on total width and fingers would not match a unit. The kit's threshold slope predicts a current sigma of 1.23% a unit at tt and 1.44% at ss_cold. Both trim inverters per bit drive the switches of both DACs. The fixed parts come from the reference at a higher current level, so their errors, and those of the banks and mirrors, are common to every code: they move N1 or N2 by a few percent and the overall gain, both of which the trim takes out, but no step. Only the binary units set the carry errors, at codes 3, 7, 15 and 31 in both DACs.

Each unit's drain is held near 0.1 to 0.15 V by an lvt cascode whose gate is the DAC's gate bus, at the same current density as the bank's own cascode, so the bank and the units see the same drain voltage.

Start-up
--------

Each gate bus carries about 16 pF of gate capacitance and would charge from its bank current alone in well over 100 us. A kick device (xkicka, xkickb) sources current into the bus until a sense device of w/l 80 on the bus pulls the kick's gate down against a 6 nA pull-up, some 60 mV short of the bus's final level; the bank then settles the rest with a time constant near 15 us. Once the bus is up, the kick's gate sits 4 to 10 mV above ground and the device is off by several hundred millivolts.

Tuning
------

FIXED_UNITS sets N1 through the width of the first unit source, and SUM_WIDTH sets f0 at every code without changing the shape. N2 is fixed by whole units. When the filter's exponent a changes, N1 is set first for a span of about 1.69 at tt, then SUM_WIDTH centres codes 0 and 63 on 46 and 77 kHz. IB1_WIDTH and IB2_UNITS set Q; a change of IB1_WIDTH moves f0 and the span a little, so N1 and SUM_WIDTH follow it. All three are set on the extracted core, whose wiring and finger binning move Q by about 3.5% and f0 by about 1.7% against the schematic: the sweep bench at tt (``signoff sim signoff/tolquad.toml sweep --corner tt --samples 0``) gave 45.59 and 77.01 kHz at codes 0 and 63 with N1 = 178 before SUM_WIDTH was set to 21.12. With the IB1 temperature term in place the span is aimed at 45.5 and 77.8 kHz: N1 = 164 and SUM_WIDTH = 22.54 give 45.457 and 77.866 kHz, with a largest step of 1.036% at tt with no mismatch and 1.087% to 1.095% over 30 samples at the three corners (sweep bench, commit 3975e9f).

Compression
-----------

The table follows the span from the DAC to f0 for the DAC as it stood before this design (a linear DAC with N = 91), at tt. The gX and gm ratios are from the dvcc and ota block benches driven at the currents that the filter's own bias block delivers at codes 0 and 63 (0.1216 and 0.2052 uA into ib1, 0.433 and 0.730 uA into ib2), which are about 25% above the block benches' default sources. The exponent is the natural logarithm of each ratio over that of the DAC ratio.

.. list-table::
   :header-rows: 1
   :widths: 34 22 14 30

   * - Quantity
     - Code 63 over code 0
     - Exponent
     - Bench, corner
   * - DAC output, ib1 and ib2
     - 1.6870 and 1.6862
     - 1
     - macro operating point at codes 0 and 63, tt
   * - gX
     - 1.6389
     - 0.944
     - dvcc block, tt
   * - gm
     - 1.6591
     - 0.969
     - ota block, tt
   * - sqrt(gX gm)
     - 1.6490
     - 0.957
     - from the two rows above
   * - f0
     - 1.6252
     - 0.929
     - sweep, tt

The largest loss is in gX, where Iq/IB1 falls from 0.998 to 0.990 and the implied slope factor rises from 1.55 to 1.59 between codes 0 and 63. The filter loses a further 1.4% between sqrt(gX gm) and f0. The ideal DAC ratio (154/91 = 1.692) loses only 0.3% in the bias block.

Q trim
------

The 4-bit Q code q (qtrim0 the LSB, 8 the middle) scales IB1 by (A + q)/(A + 8) and IB2 by (B + 8)/(B + q), with A = Q_FIXED_IB1 = 77 and B = Q_FIXED_IB2 = 92. Each current passes one added nfet ratio level and one pfet source level between the sum diode and its pin:

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Stage
     - Devices
     - Role
   * - ib1 tap
     - IB1_TAPS = 2 copies of a 20.4/12 pfet, through the temperature term's pair into qain
     - twice IB1, for start-up speed and the tap's matching; the pair keeps about three quarters of the taps' current at 27 C, a share that falls with temperature
   * - ib1 ratio level
     - nfet diode of A + 8 = 85 cells; output of A = 77 fixed cells and 1, 2, 4, 8 switched cells, each steered to the output or to vdd
     - IB1 as (A + q); the cells are identical 3/12 devices, so the kit's width, length and area terms cancel in the ratio
   * - ib1 source
     - pfet 2:1 of identical cells (two 12/20 in series each), lvt cascodes
     - back to a source of IB1 into the dvcc
   * - ib2 tap
     - the four 12/12 ib2 units as before, into qbin
     - IB2 at q = 8
   * - ib2 ratio level
     - nfet diode of B = 92 fixed cells and 1, 2, 4, 8 switched cells (off cells draw from vdd); output of B + 8 = 100 cells
     - IB2 as 1/(B + q)
   * - ib2 source
     - pfet 1:1 of identical cells (two 20/20 in series each), lvt cascodes
     - back to a source of IB2 into the ota
   * - start-up
     - a kick on qain and on qbin, as on the banks' buses (sense w/l 10)
     - each node carries about 20 pF of cells

At q = 8 the currents are those of the single mirrors they replace within 0.15% at every corner (bias block bench at f0 code 31). The filter does not follow Q = sqrt(IB1/IB2): with the loop's excess phase, Q goes as IB1^0.65 IB2^-0.64 and f0 as IB1^0.41 IB2^0.48 (schematic, tt; 0.64/0.61/0.41/0.48 at ss_cold, 0.66/0.66/0.42/0.49 at ff_hot, from a Q sweep with IB2 held). f0 therefore holds only when IB2 moves less than IB1, (B + 8)/(A + 8) = 0.48/0.41 = 1.17; with B = A, f0 moved 0.07% a code. The Q step is about 1.21/(A + 8) and grows with the code, since each code adds a near-constant share of Q; A = 77 keeps the largest step near 1.53% at ff_hot. The range is then about 0.89 to 1.10 of Q at code 8. On the extracted core the qsweep bench reads a largest step of 1.44 to 1.46% of Q at code 8 and an f0 movement of at most 0.25% over the three corners, and 0.89 to 1.10 of Q at code 8 (signoff sim of the qsweep bench at each corner, commit 02cc898).

Each group of cells that switches together (the diode, the fixed part, each bit's 1, 2, 4 or 8 cells, the output) is one kit instance with m and mult set to its count. m repeats the cell in ngspice, and the kit's mult scales its threshold mismatch by 1/sqrt(mult), which is what the sum of that many independent cells gives. The first netlist, with each of the 384 cells an instance of its own, doubled the run time of every filter bench (216 s against 111 s for the sweep bench at tt).

Tuning: A sets the step and range, B then follows as 1.17 (A + 8) - 8 to hold f0 (the qsweep bench's q_f0_shift_pct), and neither moves the currents at q = 8.
