import json
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from .. import CODE_DEFAULT, CODE_MAX, F0_TARGET_HZ, Q_CODE_DEFAULT, Q_CODE_MAX
from .fit import OSDI, Parameters, block_parameters, model_filter, model_session, supply_and_trim
from ..tester.phase import MeasurementError, inverted_bp_error_deg, record_error_deg
from .raw import read_raw
from ..tester.record import Record, RecordError, read_wrdata
from ..tester.response import band_pass_centre
from ..tester.qphase import record_q, solve_pole
from ..tester.search import binary_search, largest, q_search
from ..spice import ROOT, SPICEINIT, SimulationError, run_ngspice
from ..tester.trim import (
    EXTREMES,
    FIT_PERIODS,
    SETTLE_PERIODS,
    STEPS_PER_PERIOD,
    TONE_VPP,
    TRIM_TEMP,
    TRIM_VDD,
    DEAD_PEAK_DB,
    Q_FIT_PERIODS,
    Q_SETTLE_PERIODS,
    Q_STEPS_PER_HIGH_PERIOD,
    Q_TARGET,
    Q_TONE_VPP,
    design_phase_offset_deg,
    q_design,
    run_checked,
    sweep_deck,
)

CORNERS = ("tt", "ss_cold", "ff_hot")
CONDITIONS = [(TRIM_TEMP, TRIM_VDD)] + EXTREMES
BLOCK_CODES = (0, CODE_DEFAULT, CODE_MAX)
BUILD = ROOT / "build" / "population"

PARTS = 1000
SEED = 61240
BATCH = 250
WORKERS = 2
SAMPLES = 30

# printed by tolquad.model.fit --blocks: what a part draws, and whether its deviation is a ratio or a difference
RELATIVE = ("ib1_na", "ib2_na", "nx", "n1", "n2", "taux_ns", "delayx_ns", "tau2_ns", "delay2_ns", "cy1_ff", "cy2_ff",
            "cz_ff", "co2_ff", "go2_ns", "c1_pf", "c2_pf")
ABSOLUTE = ("zerox_ns", "zero2_ns", "vosx_mv", "vos2_mv")
DRAWN = RELATIVE + ABSOLUTE
SCALES = {"ib1_na": 1e-9, "ib2_na": 1e-9, "taux_ns": 1e-9, "tau2_ns": 1e-9, "zerox_ns": 1e-9, "zero2_ns": 1e-9,
          "delayx_ns": 1e-9, "delay2_ns": 1e-9, "cy1_ff": 1e-15, "cy2_ff": 1e-15, "cz_ff": 1e-15, "co2_ff": 1e-15,
          "go2_ns": 1e-9, "c1_pf": 1e-12, "c2_pf": 1e-12, "vosx_mv": 1e-3, "vos2_mv": 1e-3, "nx": 1.0, "n1": 1.0,
          "n2": 1.0}
# where each drawn figure lands among the model's parameters
TARGETS = {"nx": ["nx"], "n1": ["n1"], "n2": ["n2"], "taux_ns": ["taux"], "zerox_ns": ["zerox"], "delayx_ns": ["delayx"],
           "tau2_ns": ["tau1", "tau2"], "zero2_ns": ["zero1", "zero2"], "delay2_ns": ["delay1", "delay2"],
           "cy1_ff": ["cy1"], "cy2_ff": ["cy2"], "cz_ff": ["cz"], "co2_ff": ["co2"], "go2_ns": ["go2"],
           "vosx_mv": ["vosx"], "vos2_mv": ["vos2"]}

LINE = re.compile(r"^(\w+) = (\S+)$")


class PopulationError(RuntimeError):
    """Inputs or results that a population run cannot use."""


# nominal benches at the corner's process

def _bias_block(pins):
    """The bias block alone, its current outputs held at the core's pin voltages."""
    return (
        "xbias iref trim0 trim1 trim2 trim3 trim4 trim5 qtrim0 qtrim1 qtrim2 qtrim3 bib1 bibd bib2 ibuf vref vref2 vdd 0 bias\n"
        f"vmb1 bib1 0 {pins['vib1']:.6g}\n"
        f"vmbd bibd 0 {pins['vibd']:.6g}\n"
        f"vmb2 bib2 0 {pins['vib2']:.6g}\n"
    )


def _bias_sweep(temp, vdd, pins, swept, fixed, outputs):
    """The bias block alone over every value of one code, the other code held.

    swept and fixed are (pin name, bits, code) for the swept code and the held one; the swept
    pins follow a dc source through behavioural sources, and the half count keeps floor() off
    its edges.
    """
    name, bits, top = swept
    held, held_bits, code = fixed
    trims = "".join(
        f"b{name}{bit} {name}{bit} 0 v = {vdd}*(floor((v({name}code)+0.5)/{1 << bit})-2*floor((v({name}code)+0.5)/{2 << bit}))\n"
        for bit in range(bits)
    )
    trims += "".join(f"v{held}{bit} {held}{bit} 0 {vdd * ((code >> bit) & 1):g}\n" for bit in range(held_bits))
    return (
        f".temp {temp}\n"
        f".param vdd={vdd}\n"
        "vsupply vdd 0 {vdd}\n"
        "bref 0 iref i = 1u*(temper+273.15)/300.15\n"
        "rref iref 0 100meg\n"
        f"v{name}code {name}code 0 0\n" + trims + _bias_block(pins) + ".control\n"
        "option klu\n"
        f"dc v{name}code 0 {top} 1\n"
        f"wrdata {outputs}\n"
        ".endc\n"
    )


def bias_sweep_deck(temp, vdd, pins):
    """IB1, IBD and IB2 at every code, in one dc sweep of the code, at Q code 8."""
    return _bias_sweep(temp, vdd, pins, ("trim", 6, CODE_MAX), ("qtrim", 4, Q_CODE_DEFAULT),
                       "bias_sweep.txt i(vmb1) i(vmbd) i(vmb2) v(vref) v(vref2)")


def bias_q_sweep_deck(temp, vdd, pins):
    """IB1 and IB2 at every Q code, at the default f0 code, in one dc sweep of the Q code."""
    return _bias_sweep(temp, vdd, pins, ("qtrim", 4, Q_CODE_MAX), ("trim", 6, CODE_DEFAULT),
                       "bias_q_sweep.txt i(vmb1) i(vmb2)")


def buffer_deck(temp, vdd, pins):
    """The buffer into the ADC load, fed by the bias block at the default code, driven at its input."""
    return (
        supply_and_trim(temp, vdd, CODE_DEFAULT)
        + _bias_block(pins)
        + "vbuffer drive 0 dc {vcm} ac 1\n"
        "vain drive inp 0\n"
        "xbuffer inp vout vout ibuf vdd 0 buffer\n"
        + "".join(f"xload{unit} vout 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25\n" for unit in range(1, 5))
        + ".control\n"
        "option klu\n"
        "op\n"
        f"ac lin 3 1k {F0_TARGET_HZ:g}\n"
        "wrdata buffer_ac.txt vr(vout) vi(vout) real(i(vain)) imag(i(vain))\n"
        ".endc\n"
    )


def read_buffer(path):
    """One-pole follower from the response at 1 kHz and at the tone: dc gain, pole and input capacitance."""
    frequency, (real, imaginary, current_real, current_imaginary) = read_wrdata(path, 4)
    if frequency.size != 3 or not np.isclose(frequency[-1], F0_TARGET_HZ, rtol=1e-6):
        raise RecordError(f"{path}: expected three points up to {F0_TARGET_HZ:g} Hz")
    gain = real + 1j * imaginary
    inverse = gain[0] / gain[-1]
    if not inverse.imag > 0.0:
        raise RecordError(f"{path}: the buffer shows no lag at {F0_TARGET_HZ:g} Hz")
    capacitance = current_imaginary[-1] / (2.0 * math.pi * frequency[-1])
    return {
        "gain": float(abs(gain[0])),
        "pole_hz": float(F0_TARGET_HZ / inverse.imag),
        "cin": float(max(0.0, capacitance)),
    }


def _at(frequency, values, point):
    return np.interp(point, frequency, values.real) + 1j * np.interp(point, frequency, values.imag)


def centre_angle_deg(frequency, vin3, vout, centre):
    """The angle of -vout conj(vin3) at the band-pass centre, the lag that the f0 trim's offset stands for."""
    return float(np.degrees(np.angle(-_at(frequency, vout, centre) * np.conj(_at(frequency, vin3, centre)))))


def tone_q(frequency, vin3, vout, tones, offsets_deg):
    """Q that the two-tone reading gives from an AC sweep's phases at the Q tones, with their stored offsets."""
    if not frequency[0] < tones[0] < tones[1] < frequency[-1]:
        raise PopulationError(f"the sweep from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz misses a Q tone")
    errors = [
        inverted_bp_error_deg(_at(frequency, vin3, tone), _at(frequency, vout, tone), offset)
        for tone, offset in zip(tones, offsets_deg)
    ]
    return solve_pole(tones, errors)[1]


def tone_sweep_deck(deck):
    """The trim's sweep deck, writing vin3 beside vout."""
    save, write = "save v(vout)\n", "wrdata sweep.txt vr(vout) vi(vout)\n"
    if deck.count(save) != 1 or deck.count(write) != 1:
        raise PopulationError("the trim's sweep deck does not save and write v(vout) as expected")
    return deck.replace(save, "save v(vout) v(vin3)\n").replace(write, write[:-1] + " vr(vin3) vi(vin3)\n")


def filter_pole(session, name, deck, tones, offsets_deg):
    """Band-pass centre, Q, the Q read at the Q tones and the angle at the centre, of a whole-filter sweep."""
    (path,) = run_checked(session, name, tone_sweep_deck(deck), ["sweep.txt"])
    frequency, (vout_real, vout_imaginary, vin3_real, vin3_imaginary) = read_wrdata(path, 4)
    vout = vout_real + 1j * vout_imaginary
    vin3 = vin3_real + 1j * vin3_imaginary
    peak_db = 20.0 * np.log10(np.max(np.abs(vout)))
    if peak_db < DEAD_PEAK_DB:
        raise RecordError(f"{name}: the output is dead (peak {peak_db:.1f} dB)")
    centre, q = band_pass_centre(frequency, vout)
    return centre, q, tone_q(frequency, vin3, vout, tones, offsets_deg), centre_angle_deg(frequency, vin3, vout, centre)


def nominal(session, netlist_name):
    conditions = []
    for temp, vdd in CONDITIONS:
        blocks = {}
        for code in BLOCK_CODES:
            block, parameters = block_parameters(session, temp, vdd, code)
            blocks[str(code)] = {
                "parameters": asdict(parameters),
                **{
                    key: getattr(block, key)
                    for key in ("ib1", "ibd", "ib2", "vib1", "vibd", "vib2", "vref", "vref2", "vcm", "c1", "c2")
                },
            }
        pins = blocks[str(CODE_DEFAULT)]
        (path,) = session.run(f"bias_{temp:g}C_{vdd:g}V", bias_sweep_deck(temp, vdd, pins), ["bias_sweep.txt"])
        codes, (ib1, ibd, ib2, vref, vref2) = read_wrdata(path, 5)
        if codes.size != CODE_MAX + 1 or not np.allclose(codes, np.arange(CODE_MAX + 1), atol=1e-6):
            raise RecordError(f"{path}: expected codes 0 to {CODE_MAX}")
        bias = {"ib1": list(ib1), "ibd": list(ibd), "ib2": list(ib2), "vref": list(vref), "vref2": list(vref2)}
        (path,) = session.run(f"bias_q_{temp:g}C_{vdd:g}V", bias_q_sweep_deck(temp, vdd, pins), ["bias_q_sweep.txt"])
        qcodes, (q_ib1, q_ib2) = read_wrdata(path, 2)
        if qcodes.size != Q_CODE_MAX + 1 or not np.allclose(qcodes, np.arange(Q_CODE_MAX + 1), atol=1e-6):
            raise RecordError(f"{path}: expected Q codes 0 to {Q_CODE_MAX}")
        # the Q code scales IB1 and IB2 through separate units after the f0 dacs, so its effect is
        # kept as ratios to Q code 8 and applied at every f0 code
        bias["q_ib1"] = list(q_ib1 / q_ib1[Q_CODE_DEFAULT])
        bias["q_ib2"] = list(q_ib2 / q_ib2[Q_CODE_DEFAULT])
        (path,) = session.run(f"buffer_{temp:g}C_{vdd:g}V", buffer_deck(temp, vdd, pins), ["buffer_ac.txt"])
        conditions.append({"temp": temp, "vdd": vdd, "blocks": blocks, "bias": bias, "buffer": read_buffer(path)})
    data = {"netlist": netlist_name, "conditions": conditions}
    check_bias(data)

    # the population's part against the model and the transistors, at the default code
    typical = condition(data, TRIM_TEMP, TRIM_VDD)
    parameters = Parameters(**typical["blocks"][str(CODE_DEFAULT)]["parameters"])
    model = model_filter(parameters)
    tones, offsets = q_design()
    checks = {}
    for key, name, deck in (
        ("transistor", "transistor_filter", sweep_deck(TRIM_TEMP, TRIM_VDD, CODE_DEFAULT)),
        ("model_filter", "model_filter", model + sweep_deck(TRIM_TEMP, TRIM_VDD, CODE_DEFAULT, "tolquad_model")),
    ):
        f0, q, q_read, angle = filter_pole(session, name, deck, tones, offsets)
        checks.update({f"{key}_f0_hz": f0, f"{key}_q": q, f"{key}_q_read": q_read, f"{key}_centre_angle_deg": angle})
    data["checks"] = checks
    return data


def condition(data, temp, vdd):
    for entry in data["conditions"]:
        if math.isclose(entry["temp"], temp) and math.isclose(entry["vdd"], vdd):
            return entry
    raise PopulationError(f"nominal data hold no run at {temp:g} C, {vdd:g} V")


def check_bias(data):
    """The sweep's bias currents must agree with the block runs at the codes they share."""
    for entry in data["conditions"]:
        for code in BLOCK_CODES:
            block = entry["blocks"][str(code)]
            for key in ("ib1", "ibd", "ib2"):
                swept = entry["bias"][key][code]
                if not math.isclose(swept, block[key], rel_tol=1e-3):
                    raise PopulationError(
                        f"{key} at code {code}, {entry['temp']:g} C, {entry['vdd']:g} V: sweep {swept:.5g} A "
                        f"against block {block[key]:.5g} A"
                    )


# a part's model at one condition and code

PARAMETER_NAMES = list(Parameters.__dataclass_fields__)
CHECK_CODES = (15, 47)


def interpolated(entry, code):
    """Block parameters at any code, piecewise linear in the code between the block runs."""
    known = np.array(BLOCK_CODES, dtype=float)
    blocks = [entry["blocks"][str(value)] for value in BLOCK_CODES]
    model = {
        name: float(np.interp(code, known, [block["parameters"][name] for block in blocks]))
        for name in PARAMETER_NAMES
    }
    capacitors = {name: float(np.interp(code, known, [block[name] for block in blocks])) for name in ("c1", "c2")}
    return model, capacitors


def nominal_values(entry, code, model=None, capacitors=None, qcode=Q_CODE_DEFAULT):
    if model is None:
        model, capacitors = interpolated(entry, code)
    bias = {key: entry["bias"][key][code] for key in ("ib1", "ibd", "ib2", "vref", "vref2")}
    bias["ib1"] *= entry["bias"]["q_ib1"][qcode]
    bias["ib2"] *= entry["bias"]["q_ib2"][qcode]
    return {"model": dict(model), **capacitors, **bias, "buffer": dict(entry["buffer"])}


def apply_deviation(values, deviation):
    """A part's drawn deviations on nominal values: ratios on the relative figures, differences on the rest."""
    values = {**values, "model": dict(values["model"])}
    for name, amount in deviation.items():
        if name in ("ib1_na", "ib2_na", "c1_pf", "c2_pf"):
            key = name.split("_")[0]
            values[key] *= 1.0 + amount
            continue
        for target in TARGETS[name]:
            if name in RELATIVE:
                values["model"][target] *= 1.0 + amount
            else:
                values["model"][target] += amount * SCALES[name]
    return values


def part_values(data, deviation, temp, vdd, code, qcode=Q_CODE_DEFAULT):
    return apply_deviation(nominal_values(condition(data, temp, vdd), code, qcode=qcode), deviation)


# part decks: the model alone, no kit device

def part_netlist(index, values):
    node = f"p{index}"
    model = values["model"]
    buffer = values["buffer"]
    card = " ".join(f"{name}={model[name]:.8g}" for name in PARAMETER_NAMES)
    # x sits on vref and o1 on z, as the core is wired in the filter
    return (
        f".model part{index} dvcccta_va {card}\n"
        f"n{node} {node}lp {node}vin2 {node}vref {node}z {node}z {node}lp {node}vref {node}vref2 "
        f"{node}ib1 {node}ibd {node}ib2 0 0 part{index}\n"
        f"i{node}b1 0 {node}ib1 {values['ib1']:.8g}\n"
        f"i{node}bd 0 {node}ibd {values['ibd']:.8g}\n"
        f"i{node}b2 0 {node}ib2 {values['ib2']:.8g}\n"
        f"v{node}ref {node}vref 0 {values['vref']:.8g}\n"
        f"v{node}ref2 {node}vref2 0 {values['vref2']:.8g}\n"
        f"r{node}in1 s1 {node}vin1 1k\n"
        f"r{node}in2 s2 {node}vin2 1k\n"
        f"r{node}in3 s3 {node}vin3 1k\n"
        f"c{node}1 {node}z {node}vin3 {values['c1']:.8g}\n"
        f"c{node}2 {node}lp {node}vin1 {values['c2']:.8g}\n"
        f"c{node}in {node}lp 0 {buffer['cin']:.8g}\n"
        f"e{node}buffer {node}follow 0 {node}lp 0 {buffer['gain']:.8g}\n"
        f"r{node}buffer {node}follow {node}vout 1k\n"
        f"c{node}buffer {node}vout 0 {1.0 / (2.0 * math.pi * 1e3 * buffer['pole_hz']):.8g}\n"
    )


def _saves(vectors):
    lines = []
    for start in range(0, len(vectors), 16):
        lines.append(".save " + " ".join(vectors[start : start + 16]) + "\n")
    return "".join(lines)


def _transient_batch(temp, vdd, parts, sources, step, stop):
    """Every part at once under a transient from its operating point, vin3 and vout saved."""
    vectors = [f"v(p{index}{pin})" for index in parts for pin in ("vin3", "vout")]
    return (
        f".temp {temp}\n"
        f".param vdd={vdd}\n"
        ".param vcm={vdd/2}\n"
        "vs1 s1 0 {vcm}\n"
        "vs2 s2 0 {vcm}\n"
        + sources
        + ".options method=gear\n"
        + "".join(part_netlist(index, values) for index, values in parts.items())
        + _saves(vectors)
        + ".control\n"
        "set filetype=binary\n"
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}\n"
        "linearize\n"
        "write parts.raw\n"
        ".endc\n"
    )


def tone_batch(temp, vdd, parts):
    """The trim's tone on vin3 of every part at once, with the timing of the production trim."""
    period = 1.0 / F0_TARGET_HZ
    source = f"vs3 s3 0 sin({{vcm}} {TONE_VPP / 2} {F0_TARGET_HZ} 0 0 0)\n"
    return _transient_batch(temp, vdd, parts, source, period / STEPS_PER_PERIOD, (SETTLE_PERIODS + FIT_PERIODS) * period)


def q_tone_batch(tones):
    """Both Q tones on vin3 of every part at once, with the timing and amplitude of the production Q trim."""
    low, high = tones
    amplitude = Q_TONE_VPP / 2
    sources = f"vs3 s3 s3h sin({{vcm}} {amplitude} {low:.9g})\nvs3h s3h 0 sin(0 {amplitude} {high:.9g})\n"

    def deck(temp, vdd, parts):
        step = 1.0 / (high * Q_STEPS_PER_HIGH_PERIOD)
        return _transient_batch(temp, vdd, parts, sources, step, (Q_SETTLE_PERIODS + Q_FIT_PERIODS) / low)

    return deck


def sweep_batch(temp, vdd, parts, pins=("vout",)):
    """The inverted band-pass AC sweep of the trim, every part at once."""
    vectors = [f"v(p{index}{pin})" for index in parts for pin in pins]
    return (
        f".temp {temp}\n"
        f".param vdd={vdd}\n"
        ".param vcm={vdd/2}\n"
        "vs1 s1 0 {vcm}\n"
        "vs2 s2 0 {vcm}\n"
        "vs3 s3 0 dc {vcm} ac 1\n"
        + "".join(part_netlist(index, values) for index, values in parts.items())
        + _saves(vectors)
        + ".control\n"
        "set filetype=binary\n"
        "ac dec 400 10k 400k\n"
        "write parts.raw\n"
        ".endc\n"
    )


class Simulator:
    """Runs part decks in one folder with the OSDI model loaded, at most WORKERS at once."""

    def __init__(self, folder, workers=WORKERS):
        if not OSDI.is_file():
            raise SimulationError(f"{OSDI}: missing; build it with make model")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT + f"osdi {OSDI}\n")
        self.pool = ThreadPoolExecutor(max_workers=workers)
        self.lock = threading.Lock()
        self.runs = 0
        self.part_runs = 0

    def close(self):
        self.pool.shutdown()

    def _run(self, name, body, parts):
        with self.lock:
            self.runs += 1
            self.part_runs += parts
            name = f"{name}_{self.runs}"
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        target = self.folder / f"{name}.raw"
        target.unlink(missing_ok=True)
        deck.write_text(f"{name}\n" + body.replace("write parts.raw", f"write {target.name}") + ".end\n")
        run_ngspice(deck, log)
        if not target.is_file():
            raise SimulationError(f"{deck}: ngspice wrote no {target.name}, see {log}")
        try:
            scale, vectors = read_raw(target)
        except RecordError as error:
            raise SimulationError(f"{deck}: {error}") from error
        target.unlink()
        return scale, vectors

    def batches(self, name, deck, temp, vdd, parts, read):
        """Every part's result from decks of at most BATCH parts: read(index, scale, vectors) per part.

        A part's own failure (RecordError, MeasurementError) comes back as its result;
        a failed simulation stops the run.
        """
        indices = list(parts)
        chunks = [indices[start : start + BATCH] for start in range(0, len(indices), BATCH)]

        def chunk(members):
            scale, vectors = self._run(name, deck(temp, vdd, {index: parts[index] for index in members}), len(members))
            results = {}
            for index in members:
                try:
                    results[index] = read(index, scale, vectors)
                except (RecordError, MeasurementError) as error:
                    results[index] = error
            return results

        results = {}
        for found in self.pool.map(chunk, chunks):
            results.update(found)
        return results


def _vector(vectors, name):
    try:
        return vectors[name]
    except KeyError as error:
        raise SimulationError(f"the rawfile holds no {name}") from error


def tone_reader(offset_deg):
    def read(index, scale, vectors):
        record = Record(scale, _vector(vectors, f"v(p{index}vin3)").copy(), _vector(vectors, f"v(p{index}vout)").copy())
        return record_error_deg(record, F0_TARGET_HZ, offset_deg, FIT_PERIODS)

    return read


def q_reader(tones, offsets_deg):
    def read(index, scale, vectors):
        record = Record(scale, _vector(vectors, f"v(p{index}vin3)").copy(), _vector(vectors, f"v(p{index}vout)").copy())
        return record_q(record, tones, offsets_deg, Q_FIT_PERIODS).q

    return read


def centre_reader(index, scale, vectors):
    return band_pass_centre(scale, _vector(vectors, f"v(p{index}vout)"))[0]


def pole_reader(index, scale, vectors):
    """Centre and Q of a part's band-pass sweep."""
    return band_pass_centre(scale, _vector(vectors, f"v(p{index}vout)"))


def tone_sweep_batch(temp, vdd, parts):
    return sweep_batch(temp, vdd, parts, ("vin3", "vout"))


def tone_pole_reader(tones, offsets_deg):
    """Centre and Q of a part's sweep, the Q read at the Q tones and the angle at the centre."""

    def read(index, scale, vectors):
        vin3 = _vector(vectors, f"v(p{index}vin3)")
        vout = _vector(vectors, f"v(p{index}vout)")
        centre, q = band_pass_centre(scale, vout)
        return centre, q, tone_q(scale, vin3, vout, tones, offsets_deg), centre_angle_deg(scale, vin3, vout, centre)

    return read


# the trim: each part's binary_search in its own thread, all parts read together

class Rounds:
    """Collects one code from every live part, measures them all in one go, and hands each its reading."""

    def __init__(self, measure):
        self.measure = measure
        self.condition = threading.Condition()
        self.live = set()
        self.asked = {}
        self.answers = {}
        self.count = 0

    def join(self, part):
        with self.condition:
            self.live.add(part)

    def leave(self, part):
        with self.condition:
            self.live.discard(part)
            self.condition.notify_all()

    def read(self, part, code):
        with self.condition:
            self.asked[part] = code
            self.condition.notify_all()
            self.condition.wait_for(lambda: part in self.answers)
            answer = self.answers.pop(part)
        if isinstance(answer, Exception):
            raise answer
        return answer

    def serve(self):
        while True:
            with self.condition:
                self.condition.wait_for(lambda: all(part in self.asked for part in self.live))
                if not self.live:
                    return
                asked, self.asked = self.asked, {}
            self.count += 1
            try:
                answers = self.measure(asked)
            except Exception as error:
                # every waiting part stops with the simulation's error
                answers = {part: error for part in asked}
            with self.condition:
                self.answers.update(answers)
                self.condition.notify_all()


@dataclass
class Outcome:
    part: int
    code: int | None = None
    readings: list = field(default_factory=list)
    q_code: int | None = None
    q_readings: list = field(default_factory=list)
    # code 31 at Q code 8
    untrimmed_hz: float | None = None
    untrimmed_q: float | None = None
    # after the f0 trim, at Q code 8
    f0_trimmed_hz: float | None = None
    q_untrimmed: float | None = None
    # after both trims
    trimmed_hz: float | None = None
    q_trimmed: float | None = None
    held_hz: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)


def f0_search(read):
    return binary_search(read)


def trim_parts(measure, outcomes, search_code=f0_search, stage="trim"):
    """Searches every part's code with search_code; measure({part: code}) reads a round of parts at once.

    The f0 search fills code and readings, the Q search (stage "q trim") q_code and q_readings.
    """
    rounds = Rounds(measure)
    fatal = []
    code_field, readings_field = ("code", "readings") if stage == "trim" else ("q_code", "q_readings")

    def search(index):
        try:
            code, readings = search_code(lambda code: rounds.read(index, code))
            setattr(outcomes[index], code_field, code)
            setattr(outcomes[index], readings_field, readings)
        except (MeasurementError, RecordError) as error:
            outcomes[index].failures.append({"stage": stage, "reason": str(error)})
        except Exception as error:
            fatal.append(error)
        finally:
            rounds.leave(index)

    threads = []
    for index in outcomes:
        rounds.join(index)
        threads.append(threading.Thread(target=search, args=(index,), daemon=True))
    for thread in threads:
        thread.start()
    rounds.serve()
    for thread in threads:
        thread.join()
    if fatal:
        raise fatal[0]
    return rounds.count


def sweep_parts(simulator, data, deviations, codes, temp, vdd, stage, outcomes, store, read=centre_reader):
    """codes holds each part's f0 code, or its (f0 code, Q code)."""
    parts = {}
    for index, code in codes.items():
        code, qcode = code if isinstance(code, tuple) else (code, Q_CODE_DEFAULT)
        parts[index] = part_values(data, deviations[index], temp, vdd, code, qcode)
    results = simulator.batches("sweep", sweep_batch, temp, vdd, parts, read)
    for index, result in results.items():
        if isinstance(result, Exception):
            outcomes[index].failures.append({"stage": stage, "reason": str(result)})
        else:
            store(outcomes[index], result)


def condition_name(temp, vdd):
    return f"{temp:g} C {vdd:g} V"


def run_parts(simulator, data, deviations, offset_deg, q_design_values):
    """Untrimmed f0, both trims, f0 and Q after each, and the held f0 of every part."""
    outcomes = {index: Outcome(index) for index in deviations}

    def untrimmed(outcome, value):
        outcome.untrimmed_hz, outcome.untrimmed_q = value

    def f0_trimmed(outcome, value):
        outcome.f0_trimmed_hz, outcome.q_untrimmed = value

    def trimmed(outcome, value):
        outcome.trimmed_hz, outcome.q_trimmed = value

    sweep_parts(simulator, data, deviations, {index: CODE_DEFAULT for index in deviations}, TRIM_TEMP, TRIM_VDD,
                "untrimmed sweep", outcomes, untrimmed, pole_reader)
    reader = tone_reader(offset_deg)

    def measure(asked):
        parts = {index: part_values(data, deviations[index], TRIM_TEMP, TRIM_VDD, code) for index, code in asked.items()}
        return simulator.batches("tone", tone_batch, TRIM_TEMP, TRIM_VDD, parts, reader)

    trim_parts(measure, outcomes)
    codes = {index: outcome.code for index, outcome in outcomes.items() if outcome.code is not None}
    sweep_parts(simulator, data, deviations, codes, TRIM_TEMP, TRIM_VDD, "f0 trimmed sweep", outcomes, f0_trimmed,
                pole_reader)

    # the Q trim at each part's f0 code, as on the tester
    tones, q_offsets = q_design_values
    q_deck = q_tone_batch(tones)
    q_read = q_reader(tones, q_offsets)

    def measure_q(asked):
        parts = {
            index: part_values(data, deviations[index], TRIM_TEMP, TRIM_VDD, outcomes[index].code, qcode)
            for index, qcode in asked.items()
        }
        return simulator.batches("qtone", q_deck, TRIM_TEMP, TRIM_VDD, parts, q_read)

    live = {index: outcome for index, outcome in outcomes.items() if outcome.code is not None and not outcome.failures}
    trim_parts(measure_q, live, lambda read: q_search(read, target=Q_TARGET), stage="q trim")
    codes = {index: (outcome.code, outcome.q_code) for index, outcome in live.items() if outcome.q_code is not None}
    sweep_parts(simulator, data, deviations, codes, TRIM_TEMP, TRIM_VDD, "trimmed sweep", outcomes, trimmed, pole_reader)
    for temp, vdd in EXTREMES:
        name = condition_name(temp, vdd)

        def held(outcome, value, name=name):
            outcome.held_hz[name] = value

        sweep_parts(simulator, data, deviations, codes, temp, vdd, f"held sweep at {name}", outcomes, held)
    return outcomes


def _succeeded(results, what):
    failed = [result for result in results.values() if isinstance(result, Exception)]
    if failed:
        raise PopulationError(f"nominal part {what} failed: {failed[0]}")
    return results


def nominal_checks(session, data, folder):
    """The part deck at nominal against the model filter, the interpolation against block runs,
    and the angle that the tone reads when the part's centre lies on the tone."""
    simulator = Simulator(folder, workers=1)
    try:
        typical = condition(data, TRIM_TEMP, TRIM_VDD)
        parts = {CODE_DEFAULT: nominal_values(typical, CODE_DEFAULT)}
        for code in CHECK_CODES:
            block, parameters = block_parameters(session, TRIM_TEMP, TRIM_VDD, code)
            capacitors = {"c1": block.c1, "c2": block.c2}
            parts[code] = nominal_values(typical, code, asdict(parameters), capacitors)
            parts[100 + code] = nominal_values(typical, code)
        tones, offsets = q_design()
        results = _succeeded(
            simulator.batches("check", tone_sweep_batch, TRIM_TEMP, TRIM_VDD, parts, tone_pole_reader(tones, offsets)),
            "sweep",
        )

        every = {code: nominal_values(typical, code) for code in range(CODE_MAX + 1)}
        centres = _succeeded(simulator.batches("codes", sweep_batch, TRIM_TEMP, TRIM_VDD, every, centre_reader), "sweep")
        below = [code for code in range(CODE_MAX) if centres[code] <= F0_TARGET_HZ < centres[code + 1]]
        if len(below) != 1:
            raise PopulationError("the nominal part's f0 does not cross 61.24 kHz once over the codes")
        pair = {code: every[code] for code in (below[0], below[0] + 1)}
        angles = _succeeded(simulator.batches("angle", tone_batch, TRIM_TEMP, TRIM_VDD, pair, tone_reader(0.0)), "tone")
    finally:
        simulator.close()
    checks = data["checks"]
    checks["part_f0_hz"], checks["part_q"], checks["part_q_read"], checks["part_centre_angle_deg"] = results[CODE_DEFAULT]
    checks["interpolation_pct"] = {
        str(code): 100.0 * (results[100 + code][0] / results[code][0] - 1.0) for code in CHECK_CODES
    }
    low, high = pair
    share = (F0_TARGET_HZ - centres[low]) / (centres[high] - centres[low])
    checks["part_angle_deg"] = angles[low] + share * (angles[high] - angles[low])
    checks["part_angle_slope_deg_pct"] = (angles[high] - angles[low]) / (error_pct(centres[high]) - error_pct(centres[low]))
    checks["simulations"] = session.count + simulator.runs


def netlist_name(path):
    for line in Path(path).read_text().splitlines()[:5]:
        if line.startswith("* dvcccta"):
            return line.removeprefix("* ")
    raise PopulationError(f"{path}: does not name the dvcccta netlist")


def main_nominal():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        process = os.environ["SIGNOFF_PROCESS"]
    except KeyError as error:
        print(f"population: {error.args[0]} is not set; run through signoff", file=sys.stderr)
        return 2
    try:
        # the nominal runs must see no mismatch
        if ".param MC_MM_SWITCH=0" not in header.read_text().splitlines():
            raise PopulationError(f"{header}: mismatch is switched on; run the nominal bench without samples")
        session = model_session(header, netlist, folder)
        data = nominal(session, netlist_name(netlist))
        data.update({"corner": corner, "process": process})
        nominal_checks(session, data, folder / "parts")
    except (SimulationError, RecordError, PopulationError, OSError) as error:
        print(f"population: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"population: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    (folder / "nominal.json").write_text(json.dumps(data, indent=1) + "\n")

    typical = condition(data, TRIM_TEMP, TRIM_VDD)
    checks = data["checks"]
    print(f"ib1_code0_na = {typical['bias']['ib1'][0] * 1e9:.5g}")
    print(f"ib1_code63_na = {typical['bias']['ib1'][CODE_MAX] * 1e9:.5g}")
    print(f"ib2_code31_na = {typical['bias']['ib2'][CODE_DEFAULT] * 1e9:.5g}")
    print(f"buffer_pole_mhz = {typical['buffer']['pole_hz'] / 1e6:.4g}")
    print(f"buffer_cin_ff = {typical['buffer']['cin'] * 1e15:.4g}")
    print(f"transistor_f0_khz = {checks['transistor_f0_hz'] / 1e3:.5g}")
    print(f"model_filter_f0_khz = {checks['model_filter_f0_hz'] / 1e3:.5g}")
    print(f"part_f0_khz = {checks['part_f0_hz'] / 1e3:.5g}")
    print(f"part_against_model_pct = {100.0 * (checks['part_f0_hz'] / checks['model_filter_f0_hz'] - 1.0):.4f}")
    for name in ("transistor", "model_filter", "part"):
        print(f"{name}_q = {checks[f'{name}_q']:.4f}")
        print(f"{name}_q_read_pct = {100.0 * (checks[f'{name}_q_read'] / checks[f'{name}_q'] - 1.0):.3f}")
        print(f"{name}_centre_angle_deg = {checks[f'{name}_centre_angle_deg']:.3f}")
    for code, value in checks["interpolation_pct"].items():
        print(f"interpolation_code{code}_pct = {value:.4f}")
    print(f"part_angle_deg = {checks['part_angle_deg']:.3f}")
    print(f"simulations = {checks['simulations']}")
    return 0


# the mismatch samples and the draw

def read_samples(folder, corner, count=SAMPLES):
    """The figures that tolquad.model.fit --blocks printed for each mismatch sample, and the samples' seeds."""
    samples = []
    seeds = []
    for number in range(1, count + 1):
        run = Path(folder) / f"{corner}_sample_{number}"
        try:
            header = (run / "header.spice").read_text().splitlines()
            text = (run / "command.log").read_text()
        except OSError as error:
            raise PopulationError(f"{run}: {error}") from error
        if ".param MC_MM_SWITCH=1" not in header:
            raise PopulationError(f"{run}: mismatch is switched off")
        seed = [line.split("=")[1].strip() for line in header if line.startswith(".option seed=")]
        if len(seed) != 1:
            raise PopulationError(f"{run}: header names {len(seed)} seeds")
        seeds.append(int(seed[0]))
        figures = {}
        for line in text.splitlines():
            match = LINE.match(line.strip())
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError as error:
                    raise PopulationError(f"{run}: cannot read '{line.strip()}'") from error
        missing = [name for name in DRAWN if name not in figures or not math.isfinite(figures[name])]
        if missing:
            raise PopulationError(f"{run}: command.log gives no {', '.join(missing)}")
        samples.append([figures[name] for name in DRAWN])
    if len(set(seeds)) != count:
        raise PopulationError(f"{folder}: the samples repeat a seed")
    return np.array(samples), seeds


def deviations(samples):
    """Each sample's deviation about the samples' mean: a ratio less one, or a difference in printed units."""
    mean = samples.mean(axis=0)
    relative = np.array([name in RELATIVE for name in DRAWN])
    if np.any(mean[relative] == 0.0):
        raise PopulationError("a relative figure has a zero mean")
    return np.where(relative, samples / np.where(relative, mean, 1.0) - 1.0, samples - mean)


def draw(samples, count, seed):
    """Parts from a normal distribution with the samples' covariance of deviations.

    Each part is a weighted sum of the sample deviations with independent standard normal
    weights over the square root of n - 1, so the draw keeps the sample covariance, its
    correlations included, without factoring a rank-deficient matrix.
    """
    spread = deviations(samples)
    weights = np.random.default_rng(seed).standard_normal((count, spread.shape[0]))
    drawn = weights @ spread / math.sqrt(spread.shape[0] - 1)
    return {index: dict(zip(DRAWN, map(float, row))) for index, row in enumerate(drawn)}


# one corner's population

def error_pct(frequency):
    return 100.0 * (frequency / F0_TARGET_HZ - 1.0)


def corner_folder(corner, kind):
    if kind == "nominal":
        return BUILD / "nominal" / "spec" / "population_nominal" / corner
    return BUILD / corner / "mismatch" / "spec" / "model_blocks"


def run_corner(corner, parts=PARTS, folder=None):
    data = json.loads((corner_folder(corner, "nominal") / "nominal.json").read_text())
    if data.get("corner") != corner:
        raise PopulationError(f"{corner}: nominal data are for {data.get('corner')}")
    samples, seeds = read_samples(corner_folder(corner, "mismatch"), corner)
    seed = SEED + CORNERS.index(corner)
    drawn = draw(samples, parts, seed)
    simulator = Simulator(folder or BUILD / corner / "parts")
    try:
        outcomes = run_parts(simulator, data, drawn, design_phase_offset_deg(), q_design())
    finally:
        simulator.close()
    return {
        "corner": corner,
        "netlist": data["netlist"],
        "seed": seed,
        "sample_seeds": seeds,
        "nominal": data["checks"],
        "simulations": {
            "mismatch": len(seeds),
            "nominal": data["checks"]["simulations"],
            "parts": simulator.runs,
            "part_runs": simulator.part_runs,
        },
        "deviations": deviations(samples).tolist(),
        "outcomes": [asdict(outcome) for outcome in outcomes.values()],
    }


def summary(result):
    """The table's figures for one corner, in percent from 61.24 kHz."""
    outcomes = result["outcomes"]
    failed = [outcome for outcome in outcomes if outcome["failures"]]
    untrimmed = np.array([error_pct(o["untrimmed_hz"]) for o in outcomes if o["untrimmed_hz"] is not None])
    untrimmed_q = np.array([o["untrimmed_q"] for o in outcomes if o["untrimmed_hz"] is not None])
    complete = [o for o in outcomes if not o["failures"]]
    if untrimmed.size == 0 or not complete:
        raise PopulationError(f"{result['corner']}: no part was measured")
    trimmed = np.array([error_pct(o["trimmed_hz"]) for o in complete])
    held = {
        name: np.array([error_pct(o["held_hz"][name]) for o in complete])
        for name in (condition_name(temp, vdd) for temp, vdd in EXTREMES)
    }
    picks = [largest([(name, error_pct(value)) for name, value in o["held_hz"].items()]) for o in complete]
    worst = np.array([value for _, value in picks])
    places = [name for name, _ in picks]
    commonest = max(sorted(set(places)), key=places.count)
    drift = np.array([error_pct(o["held_hz"][commonest]) - error_pct(o["trimmed_hz"]) for o in complete])
    codes = np.array([o["code"] for o in complete])
    q_untrimmed = np.array([o["q_untrimmed"] for o in complete])
    q_shift = np.array([100.0 * (o["trimmed_hz"] / o["f0_trimmed_hz"] - 1.0) for o in complete])
    q_trimmed = np.array([o["q_trimmed"] for o in complete])
    q_codes = np.array([o["q_code"] for o in complete])
    return {
        "parts": len(outcomes),
        "failed": len(failed),
        "complete": len(complete),
        "untrimmed": untrimmed,
        "untrimmed_q": untrimmed_q,
        "trimmed": trimmed,
        "held": held,
        "worst": worst,
        "worst_place": (commonest, places.count(commonest)),
        "drift": drift,
        "codes": codes,
        "q_untrimmed": q_untrimmed,
        "q_trimmed": q_trimmed,
        "q_codes": q_codes,
        "q_shift": q_shift,
    }


# the run and its report

RESULTS = BUILD / "results.json"
GENERATED = ("doc/population.rst", "doc/population.png")



def commit():
    """The commit that ran, marked when tracked sources differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                             text=True, check=True).stdout.splitlines()
    changed = [line[3:] for line in changes if line[3:] not in GENERATED]
    return f"{head} with uncommitted changes" if changed else head


def main_run(corners, parts):
    started = time.monotonic()
    results = {"commit": commit(), "parts": parts, "corners": []}
    for corner in corners:
        result = run_corner(corner, parts)
        results["corners"].append(result)
        figures = summary(result)
        print(f"{corner}: {figures['complete']} of {figures['parts']} parts trimmed, {figures['failed']} failed, "
              f"trimmed error {figures['trimmed'].min():+.3f} to {figures['trimmed'].max():+.3f} %, "
              f"worst held {figures['worst'].min():+.3f} to {figures['worst'].max():+.3f} %")
    results["minutes"] = (time.monotonic() - started) / 60.0
    RESULTS.parent.mkdir(parents=True, exist_ok=True)
    RESULTS.write_text(json.dumps(results, indent=1) + "\n")
    print(f"written {RESULTS.relative_to(ROOT)}")
    return 0


def main():
    command = sys.argv[1] if len(sys.argv) > 1 else ""
    try:
        if command == "nominal":
            return main_nominal()
        if command == "run":
            corners = sys.argv[2:] or list(CORNERS)
            unknown = [corner for corner in corners if corner not in CORNERS]
            if unknown:
                raise PopulationError(f"unknown corner {', '.join(unknown)}")
            return main_run(corners, PARTS)
    except (OSError, ValueError, SimulationError, RecordError, PopulationError, subprocess.CalledProcessError) as error:
        print(f"population: {error}", file=sys.stderr)
        return 1
    print("usage: python3 -m tolquad.model.population nominal | run [CORNER ...]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
