#!/usr/bin/env python3
"""Types out spice/bias.spice: the bias block is hundreds of identical unit devices."""

import math
import sys
from pathlib import Path

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"

# tuning, set at tt on the whole filter with the drawn core extracted
FIXED_UNITS = 164
SUM_WIDTH = 22.54
IB1_WIDTH = 10.2
IB2_UNITS = 4

# f0 follows the product (n1 + code)(n2 + code): n1 is fixed_units, n2 is 16 per second_fixed unit
DAC_UNIT = (4, 12)
BANK_UNITS = 32
FIRST_FIXED_REFS = 4
SECOND_FIXED = 12
SUM_UNITS = 16

# below w = 7 um the pfet models' width terms make a width ratio drift with temperature,
# so the ratioed mirrors use 12/12 units and every width stays above 7 um
MIRROR_UNIT = 12

# q trim: q code q scales ib1 by (q_fixed_ib1 + q)/(q_fixed_ib1 + 8) and ib2 by
# (q_fixed_ib2 + 8)/(q_fixed_ib2 + q). each ratio sits in an nfet level of identical cells, so the
# kit's width, length and area terms of the corner shift cancel in it.
# the filter does not follow the ideal law: on the schematic at tt, q goes as ib1^0.649 ib2^-0.636
# and f0 as ib1^0.414 ib2^0.483 (0.642/0.612/0.406/0.477 at ss cold, 0.660/0.657/0.420/0.490 at
# ff hot), from the loop's excess phase. f0 holds when (q_fixed_ib2 + 8)/(q_fixed_ib1 + 8) is
# 0.483/0.414 = 1.17, and the q step, about 1.21/(q_fixed_ib1 + 8) and growing with the code,
# stays near 1.53% at ff hot (1.49% at tt) with q_fixed_ib1 = 77; the range is then about 0.89 to
# 1.10 of q at code 8. neither fixed part moves the currents at q code 8
Q_FIXED_IB1 = 77
Q_FIXED_IB2 = 92
Q_CELL = (3, 12)
# ib1's level runs at ib1_taps times ib1, from that many copies of the old ib1 tap, for speed at
# start-up and for the tap's matching; its pfet source divides by ib1_taps again. every added level
# costs a copy of its current: 4 taps gave an ib2/ib1 sigma of 0.97% at ss cold against 1.15% for
# 2 taps (1.10% before the q trim), but 24.1 ua of supply at tt against 23.5
IB1_TAPS = 2
# the pfet source cells that turn each level's sink back into a source: two l = 20 in series,
# moderate inversion at 0.5 to 1.2 ua a square, so their gates sit no lower than 0.3 v at ss cold
# (code 63, q code 0); at 2 to 3 ua a square the vsg reached 1.3 v at tt
Q_MIRROR_IB1 = (12, 20)
Q_MIRROR_IB2 = (20, 20)

# ib1 temperature term: the taps' current passes a weak-inversion pair of lvt pfets whose gates sit on
# two diodes, one carrying a ptat copy of iref and one carrying what a resistor string leaves of another.
# the pair keeps p/(p + k x) of the current for ib1, and x rises faster than ptat, so ib1 falls against
# ptat as the x loop's nx does (1.72 at -20 c, 1.49 at 85 c) and gx = 2 ib1/(nx ut) holds. ib2 stays ptat.
# the string's voltage (two vsg) and its resistance rise together at ss, so the kept share moves only
# about 1.7% between ss and ff; the diodes' mismatch sets most of the term's share of ib1's sigma
TERM_UNIT = (8, 4)
TERM_KEPT = 16
TERM_DUMPED = 10
TERM_DIODE = 8
TERM_RESISTORS = 11

# lvt cascodes, w and l per unit of current
REFERENCE_CASCODE = (8, 1)
UNIT_CASCODE = (4, 1)
PFET_CASCODE = (6, 2)


def geometry(width, fingers=1, extension=0.29):
    finger = width / fingers
    drains = math.ceil(fingers / 2) if fingers > 1 else 1
    sources = fingers + 1 - drains

    def number(value):
        return f"{value:.4g}"

    return (
        f"ad={number(drains * finger * extension)} as={number(sources * finger * extension)} "
        f"pd={number(drains * 2 * (finger + extension))} ps={number(sources * 2 * (finger + extension))}"
    )


def device(name, drain, gate, source, body, model, width, length, reason, fingers=1):
    count = f" nf={fingers}" if fingers > 1 else ""
    return f"{name} {drain} {gate} {source} {body} {model} w={width:g} l={length:g}{count} {geometry(width, fingers)} $ {reason}"


def ncascode(name, drain, gate, source, units, reason, size=REFERENCE_CASCODE):
    width, length = size
    total = round(width * units, 2)
    fingers = max(1, math.ceil(total / 20))
    return device(name, drain, gate, source, "vss", NFET_LVT, total, length, reason, fingers)


def pcascode(name, drain, gate, source, units, reason):
    width, length = PFET_CASCODE
    total = round(width * units, 2)
    fingers = max(1, math.ceil(total / 20))
    return device(name, drain, gate, source, "vdd", PFET_LVT, total, length, reason, fingers)


def capacitors(prefix, node, reason):
    """Four nfet gate capacitors of about 3 pF each from node to vss."""
    return [
        device(f"{prefix}{index}", "vss", node, "vss", "vss", NFET, 20, 20, reason if index == 1 else f"same as {prefix}1")
        for index in range(1, 5)
    ]


def split(width, unit=MIRROR_UNIT, least=7):
    """Whole mirror units plus one remainder device no narrower than least."""
    count = int(width // unit)
    rest = round(width - count * unit, 3)
    if 0 < rest < least and count:
        count -= 1
        rest += unit
    return [unit] * count + ([rest] if rest > 0 else [])


def bank(name):
    """Diode bank of a dac, with the start-up kick on its gate bus."""
    bus = f"bus{name}"
    width, length = DAC_UNIT
    lines = []
    for index in range(1, BANK_UNITS + 1):
        reason = f"bank unit, {BANK_UNITS} keep the bus time constant near 15 us" if index == 1 else "bank unit"
        lines.append(device(f"xbank{name}{index}", f"bank{name}base", bus, "vss", "vss", NFET, width, length, reason))
    lines.append(ncascode(f"xbank{name}c", bus, bus, f"bank{name}base", BANK_UNITS, "lvt, 4/1 per unit holds the units near 0.12 v, above 4 ut", UNIT_CASCODE))
    lines.append("* the bus carries about 16 pf, so it is kicked up until it is some 60 mv short of its level")
    lines.append(device(f"xkickp{name}", f"kick{name}", "divide", "vdd", "vdd", PFET, 0.42, 16, "about 6 na pull-up"))
    lines.append(device(f"xsense{name}", f"kick{name}", bus, "vss", "vss", NFET, 40, 0.5, "w/l 80, holds the kick's gate near 5 mv once the bus is up"))
    lines.append(device(f"xkick{name}", "vdd", f"kick{name}", bus, "vss", NFET, 1, 0.5, "off with its gate near 0 v once the bus is up"))
    return lines


def bits(name):
    """Binary-weighted units of a dac, each bit a separate group of unit instances."""
    width, length = DAC_UNIT
    lines = []
    for bit in range(6):
        for index in range(1, 2**bit + 1):
            reason = "dac unit 4/12, 1.4 % current sigma at tt" if bit == 0 else "dac unit"
            lines.append(device(f"xbit{name}{bit}_{index}", f"cell{name}{bit}", f"bus{name}", "vss", "vss", NFET, width, length, reason))
        lines.append(device(f"xon{name}{bit}", f"dac{name}", f"steer{bit}", f"cell{name}{bit}", "vss", NFET, 0.42, 0.5, "switch in triode, drop of a few mv"))
        lines.append(device(f"xoff{name}{bit}", "vdd", f"dump{bit}", f"cell{name}{bit}", "vss", NFET, 0.42, 0.5, "switch"))
    return lines


def qcells(prefix, drain, gate, count, size, reason):
    """A group of identical nfet cells of a q trim level that always switch together.

    The group is one kit instance with m and mult set to the count: m repeats the cell, and the
    kit scales the threshold mismatch by 1/sqrt(mult), which is the sum of independent cells'.
    Hundreds of single cells doubled the run time of every filter bench.
    """
    width, length = size
    line = device(f"{prefix}", drain, gate, "vss", "vss", NFET, width, length, reason)
    if count == 1:
        return [line]
    body, comment = line.split(" $ ", 1)
    return [f"{body} mult={count} m={count} $ {comment}, {count} cells"]


def qswitched(name, common, gate, size, diode):
    """The four binary groups of a q trim level, each steered to common or to vdd."""
    lines = []
    for bit in range(4):
        cell = f"{name}cell{bit}"
        lines += qcells(f"x{name}bit{bit}", cell, gate, 2**bit, size, f"q cell, bit {bit}")
        side = "its current is drawn from the diode node" if diode else "its current joins the output"
        lines.append(device(f"x{name}on{bit}", common, f"qsteer{bit}", cell, "vss", NFET, 0.42, 0.5, f"switch in triode, {side} when the bit is high"))
        lines.append(device(f"x{name}off{bit}", "vdd", f"qdump{bit}", cell, "vss", NFET, 0.42, 0.5, "switch, the cell draws from vdd when the bit is low"))
    return lines


def pstack(name, drain, gate, size, reason):
    """One pfet of the q trim's source level: two devices of l = 20 in series, the kit's longest bin."""
    width, length = size
    middle = f"{name[1:]}mid"
    return [
        device(f"{name}a", middle, gate, "vdd", "vdd", PFET, width, length, reason),
        device(f"{name}b", drain, gate, middle, "vdd", PFET, width, length, f"lower half of {name}a"),
    ]


def qkick(name, node):
    """Start-up kick of a q trim diode node, as the banks' but with a sense of w/l 10 for its higher density."""
    return [
        f"* {node} carries about 20 pf of cells, so it is kicked up until it is some 100 mv short of its level",
        device(f"xkickp{name}", f"kick{name}", "divide", "vdd", "vdd", PFET, 0.42, 16, "about 6 na pull-up"),
        device(f"xsense{name}", f"kick{name}", node, "vss", "vss", NFET, 5, 0.5, "w/l 10, holds the kick's gate near 0 v once the node is up"),
        device(f"xkick{name}", "vdd", f"kick{name}", node, "vss", NFET, 1, 0.5, "off with its gate near 0 v once the node is up"),
    ]


def qtrim(name, tap, output, size, mirror, switched_diode, current, fixed, scale=1):
    """q trim level from tap (the bias's own source into an nfet diode) to output (a pfet source).

    current is the output's in mirror units for the cascodes; the pfet source's diode has scale cells."""
    lines = []
    units = fixed + 8
    width, _ = size
    cascode = (width, 1)
    if switched_diode:
        lines.append(f"* diode side: {fixed} cells and the switched groups, so the output goes as 1/({fixed} + q)")
        lines += qcells(f"x{name}fix", f"{name}base", tap, fixed, size, "q cell, the fixed part of the diode")
        lines += qswitched(name, f"{name}base", tap, size, True)
        lines.append(ncascode(f"x{name}dc", tap, tap, f"{name}base", units, "lvt, 12 times the cell's w/l holds the cells near 0.12 v, as the dac's", cascode))
        lines.append(f"* output: {units} cells")
        lines += qcells(f"x{name}out", f"{name}dac", tap, units, size, "q cell of the output")
    else:
        lines.append(f"* diode side: {units} cells")
        lines += qcells(f"x{name}dio", f"{name}base", tap, units, size, "q cell of the diode")
        lines.append(ncascode(f"x{name}dc", tap, tap, f"{name}base", units, "lvt, 12 times the cell's w/l holds the cells near 0.12 v, as the dac's", cascode))
        lines.append(f"* output: {fixed} cells and the switched groups, so the output goes as {fixed} + q")
        lines += qcells(f"x{name}fix", f"{name}dac", tap, fixed, size, "q cell, the fixed part of the output")
        lines += qswitched(name, f"{name}dac", tap, size, False)
    lines.append(ncascode(f"x{name}oc", f"{name}p", tap, f"{name}dac", units, "same density as the diode's cascode at q code 8", cascode))
    lines += qkick(name, tap)
    lines.append(f"* pfet source of {scale}:1, identical cells, long, so its mismatch stays small at this area")
    for index in range(1, scale + 1):
        suffix = "" if scale == 1 else f"_{index}"
        lines += pstack(f"x{name}pd{suffix}", f"{name}ptop", f"{name}p", mirror, "diode cell")
    lines.append(pcascode(f"x{name}pdc", f"{name}p", f"{name}p", f"{name}ptop", current * scale, "lvt, the density of xsumc's, holds the diode's drain as the output's"))
    lines += pstack(f"x{name}po", f"{name}potop", f"{name}p", mirror, "output cell, same as the diode's")
    lines.append(pcascode(f"x{name}poc", output, f"{name}p", f"{name}potop", current, "same density as the diode's cascode"))
    return lines


def term():
    """ib1's temperature term between the taps (ib1top) and the q level's diode (qain)."""
    width, length = TERM_UNIT
    lines = ["", "* ib1 temperature term", "* the diodes sit in wells of their own; the pair's bodies on its tail left cold operating points at ff_hot unsolved"]
    add = lines.append
    add(device("xtermlevel", "termlevel", "termlevel", "vdd", "vdd", PFET_LVT, 1, 4, "w/l 0.25, holds the diodes' sources and so the taps' drains 0.5 to 0.7 v below vdd"))
    for index in range(1, TERM_DIODE + 1):
        add(device(f"xtermdp{index}", "termp", "termp", "termlevel", "termlevel", PFET_LVT, width, length, "ptat diode unit, the same unit as the pair's" if index == 1 else "ptat diode unit"))
    for index in range(1, TERM_DIODE + 1):
        add(device(f"xtermdx{index}", "termx", "termx", "termlevel", "termlevel", PFET_LVT, width, length, "diode unit of what the resistors leave" if index == 1 else "diode unit"))
    for index in range(1, 3):
        add(device(f"xtermsp{index}", "termpbase", "iref", "vss", "vss", NFET, 4, 16, "reference unit at four times its area, two sink 125 na of ptat from termp"))
    add(ncascode("xtermspc", "termp", "iref", "termpbase", 2, "same density as xrefc"))
    for index in range(1, 3):
        add(device(f"xtermsx{index}", "termxbase", "iref", "vss", "vss", NFET, 4, 16, "as xtermsp1, two sink 125 na from termx"))
    add(ncascode("xtermsxc", "termx", "iref", "termxbase", 2, "same density as xrefc"))
    add("* termx sits two vsg below vdd, about 1 v that falls with temperature, so the resistors supply a share")
    add("* of the sink that falls against ptat and the diode carries the rest, which rises faster than ptat")
    nodes = ["vdd"] + [f"termr{index}" for index in range(1, TERM_RESISTORS)] + ["termx"]
    for index in range(TERM_RESISTORS):
        reason = f"about 1.5 mohm a unit, {TERM_RESISTORS} supply about half of the sink at 27 c; 88 short units left the cold operating point at ff_hot unsolved" if index == 0 else "same as xtermr1"
        add(f"xtermr{index + 1} {nodes[index]} {nodes[index + 1]} vss sky130_fd_pr__res_high_po w=0.35 l=1600 $ {reason}")
    for index in range(1, TERM_KEPT + 1):
        add(device(f"xtermkeep{index}", "qain", "termp", "ib1top", "vdd", PFET_LVT, width, length, "pair unit on the ptat side, its share goes on to ib1" if index == 1 else "pair unit"))
    for index in range(1, TERM_DUMPED + 1):
        add(device(f"xtermdump{index}", "vss", "termx", "ib1top", "vdd", PFET_LVT, width, length, "pair unit on the other side, its share is dumped" if index == 1 else "pair unit"))
    return lines


def netlist():
    lines = [
        "* typed out by spice/bias.py; edit the script, not this file",
        ".subckt bias iref trim0 trim1 trim2 trim3 trim4 trim5 qtrim0 qtrim1 qtrim2 qtrim3 ib1 ibd ib2 ibuf vref vref2 vdd vss",
        "",
        "* each mirror's lvt cascode shares its unit devices' gate, on the diode side too, so the units'",
        "* drains sit at the same fixed voltage on both sides and none follows vdd",
        "",
        "* reference",
    ]
    add = lines.append
    for index in range(1, 17):
        reason = "reference unit 2/8, 62.5 na" if index == 1 else "reference unit"
        add(device(f"xref{index}", "refbase", "iref", "vss", "vss", NFET, 2, 8, reason))
    add(ncascode("xrefc", "iref", "iref", "refbase", 16, "lvt, 8/1 per unit holds the units' drains at 0.16 to 0.2 v"))

    add("")
    add("* fixed outputs")
    for index in range(1, 3):
        add(device(f"xfixedn{index}", "fixedbase", "iref", "vss", "vss", NFET, 2, 8, "reference unit, two give 125 na"))
    add(ncascode("xfixednc", "fixed", "iref", "fixedbase", 2, "same density as xrefc"))
    add(device("xfixedp", "fixedtop", "fixed", "vdd", "vdd", PFET, 6, 6, "pfet unit 6/6, 36 um2 for matching"))
    add(pcascode("xfixedpc", "fixed", "fixed", "fixedtop", 1, "lvt, holds the unit's drain 0.4 to 0.6 v below vdd"))
    for index in range(1, 5):
        add(device(f"xibd{index}", "ibdtop", "fixed", "vdd", "vdd", PFET, 6, 6, "pfet unit, four give 0.5 ua"))
    add(pcascode("xibdc", "ibd", "fixed", "ibdtop", 4, "same density as xfixedpc"))
    for index in range(1, 9):
        add(device(f"xibuf{index}", "ibuftop", "fixed", "vdd", "vdd", PFET, 6, 6, "pfet unit, eight give 1 ua"))
    add(pcascode("xibufc", "ibuf", "fixed", "ibuftop", 8, "same density as xfixedpc"))

    add("")
    add("* trim inputs, shared by both dacs")
    for bit in range(6):
        add(device(f"xdump{bit}", f"dump{bit}", f"trim{bit}", "vss", "vss", NFET, 0.42, 0.5, "minimum, static"))
        add(device(f"xdumpp{bit}", f"dump{bit}", f"trim{bit}", "vdd", "vdd", PFET, 0.42, 0.5, "minimum, static"))
        add(device(f"xsteer{bit}", f"steer{bit}", f"dump{bit}", "vss", "vss", NFET, 0.42, 0.5, "minimum, static"))
        add(device(f"xsteerp{bit}", f"steer{bit}", f"dump{bit}", "vdd", "vdd", PFET, 0.42, 0.5, "minimum, static"))

    add("")
    add("* first dac: its unit current")
    add(device("xdividen", "dividebase", "iref", "vss", "vss", NFET, 2, 8, "reference unit, 62.5 na"))
    add(ncascode("xdividenc", "divide", "iref", "dividebase", 1, "same density as xrefc"))
    for index in range(1, 5):
        add(device(f"xdividep{index}", "dividetop", "divide", "vdd", "vdd", PFET, MIRROR_UNIT, MIRROR_UNIT, "mirror unit, 15.6 na each"))
    add(pcascode("xdividepc", "divide", "divide", "dividetop", 4, "same density as xfixedpc"))
    add("* the bank takes 1/fixed_units of the reference units' current a unit, so this width sets n1")
    source_width = BANK_UNITS * FIRST_FIXED_REFS * 4 * MIRROR_UNIT / FIXED_UNITS
    for index, width in enumerate(split(source_width), 1):
        add(device(f"xsourcea{index}", "sourceatop", "divide", "vdd", "vdd", PFET, width, MIRROR_UNIT, "share of the bank current"))
    add(pcascode("xsourceac", "busa", "divide", "sourceatop", source_width / MIRROR_UNIT, "same density as xdividepc"))
    lines += bank("a")

    add("")
    add("* first dac")
    for index in range(1, FIRST_FIXED_REFS + 1):
        add(device(f"xfixeda{index}", "daca", "iref", "vss", "vss", NFET, 2, 8, "reference unit, the fixed part n1"))
    lines += bits("a")
    add(ncascode("xdaca", "suma", "busa", "daca", FIXED_UNITS + 31, "same density as xbankac at code 31", UNIT_CASCODE))
    for index in range(1, SUM_UNITS + 1):
        add(device(f"xsuma{index}", "sumatop", "suma", "vdd", "vdd", PFET, 6, 6, "mirror unit 6/6, small for a fast start"))
    add(pcascode("xsumac", "suma", "suma", "sumatop", SUM_UNITS, "same density as xfixedpc"))

    add("")
    add("* second dac: bank and fixed part both follow the first dac")
    for index in range(1, 3):
        add(device(f"xsourceb{index}", "sourcebtop", "suma", "vdd", "vdd", PFET, 6, 6, "two units feed the bank"))
    add(pcascode("xsourcebc", "busb", "suma", "sourcebtop", 2, "same density as xsumac"))
    lines += bank("b")
    for index in range(1, SECOND_FIXED + 1):
        add(device(f"xcopyb{index}", "copybtop", "suma", "vdd", "vdd", PFET, 6, 6, "n2 is 16 per unit against the two bank units"))
    add(pcascode("xcopybc", "fixedb", "suma", "copybtop", SECOND_FIXED, "same density as xsumac"))
    for index in range(1, 5):
        add(device(f"xfixedbd{index}", "fixedbbase", "fixedb", "vss", "vss", NFET, 2, 8, "reference unit size, about 50 na"))
    add(ncascode("xfixedbdc", "fixedb", "fixedb", "fixedbbase", 4, "same density as xrefc"))
    for index in range(1, 5):
        add(device(f"xfixedb{index}", "dacb", "fixedb", "vss", "vss", NFET, 2, 8, "same as xfixedbd1, the fixed part n2"))

    add("")
    add("* second dac")
    lines += bits("b")
    add(ncascode("xdacb", "sum", "busb", "dacb", SECOND_FIXED * 16 + 31, "same density as xbankbc at code 31", UNIT_CASCODE))

    add("")
    add("* trimmed outputs")
    add("* the output diode's width sets f0 at every code")
    add(device("xsum", "sumtop", "sum", "vdd", "vdd", PFET, SUM_WIDTH, MIRROR_UNIT, "sum_width, about 2 mirror units"))
    add(pcascode("xsumc", "sum", "sum", "sumtop", SUM_WIDTH / MIRROR_UNIT, "same density as xfixedpc"))
    add("* ib1 against the four ib2 units sets q; trim it with this width")
    add("* ib1's tap: ib1_taps copies of the old single ib1 device into the q trim level, which divides by ib1_taps")
    add("* the temperature term's pair is the taps' cascode")
    for index in range(1, IB1_TAPS + 1):
        add(device(f"xib1_{index}", "ib1top", "sum", "vdd", "vdd", PFET, IB1_WIDTH * MIRROR_UNIT / 6, MIRROR_UNIT, "ib1_width/6 of a mirror unit" if index == 1 else "same as xib1_1"))
    lines += term()
    for index in range(1, IB2_UNITS + 1):
        add(device(f"xib2_{index}", "ib2top", "sum", "vdd", "vdd", PFET, MIRROR_UNIT, MIRROR_UNIT, "mirror unit, separate for matching"))
    add(pcascode("xib2c", "qbin", "sum", "ib2top", IB2_UNITS, "same density as xsumc"))

    add("")
    add("* q trim inputs, qtrim0 the lsb")
    for bit in range(4):
        add(device(f"xqdump{bit}", f"qdump{bit}", f"qtrim{bit}", "vss", "vss", NFET, 0.42, 0.5, "minimum, static"))
        add(device(f"xqdumpp{bit}", f"qdump{bit}", f"qtrim{bit}", "vdd", "vdd", PFET, 0.42, 0.5, "minimum, static"))
        add(device(f"xqsteer{bit}", f"qsteer{bit}", f"qdump{bit}", "vss", "vss", NFET, 0.42, 0.5, "minimum, static"))
        add(device(f"xqsteerp{bit}", f"qsteer{bit}", f"qdump{bit}", "vdd", "vdd", PFET, 0.42, 0.5, "minimum, static"))

    add("")
    add("* q trim of ib1: the switched cells on the output side of the nfet level")
    lines += qtrim("qa", "qain", "ib1", Q_CELL, Q_MIRROR_IB1, False, IB1_WIDTH / 6, Q_FIXED_IB1, IB1_TAPS)
    add("")
    add("* q trim of ib2: the switched cells on the diode side of the nfet level")
    lines += qtrim("qb", "qbin", "ib2", Q_CELL, Q_MIRROR_IB2, True, IB2_UNITS, Q_FIXED_IB2)

    add("")
    add("* divider of eight equal units: vref2 at 4/8 of vdd, the vref tap at 5/8")
    add("* the x loop's pfets hang from x, so x (at vref) must sit near 1.0 v at 1.62 v for their headroom at ss cold")
    add("xtop1 vdd top1 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm unit, eight make the 1.6 mohm divider")
    add("xtop2 top1 top2 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ same as xtop1")
    add("xtop3 top2 vreftap vss sky130_fd_pr__res_high_po w=0.35 l=200 $ same as xtop1")
    add("xtap vreftap vref2 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ same as xtop1, vref2 sits one unit below the tap")
    for index in range(1, 5):
        add(f"xbottom{index} {'vref2' if index == 1 else f'bottom{index - 1}'} {'vss' if index == 4 else f'bottom{index}'} vss sky130_fd_pr__res_high_po w=0.35 l=200 $ same as xtop1")
    lines += capacitors("xcap", "vref2", "3 pf, four make 12 pf for 19 uv")

    add("")
    add("* vref follower")
    for index in range(1, 9):
        add(device(f"xfollowt{index}", "follow", "iref", "vss", "vss", NFET, 2, 8, "reference unit, eight give 0.5 ua"))
    add(device("xfollowp", "mirror", "vreftap", "follow", "vss", NFET, 4, 2, "offset under 2 mv"))
    add(device("xfollown", "vref", "vref", "follow", "vss", NFET, 4, 2, "same as xfollowp"))
    add(device("xmirror", "mirror", "mirror", "vdd", "vdd", PFET, 4, 4, "w/l 1 for headroom at ss cold"))
    add(device("xmirrorout", "vref", "mirror", "vdd", "vdd", PFET, 4, 4, "same as xmirror"))
    add("* x returns its signal current into vref, so it is held low near the dda's unity gain")
    lines += capacitors("xvrefcap", "vref", "3 pf, four make vref 13 kohm at 1 mhz")

    add("")
    add(".ends bias")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("bias.spice")
    target.write_text(netlist())
