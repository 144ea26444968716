import math
import os
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from .. import CODE_DEFAULT, F0_TARGET_HZ, Q_CODE_DEFAULT
from ..tester.offset import TARGET_ABOVE_PCT
from ..tester.qphase import q_tones
from ..tester.record import RecordError, read_wrdata
from ..seeded import NO_TRANSIENT_OP, refuse_transient_op
from ..spice import ROOT, Session, SimulationError
from ..tester.trim import sweep_deck, sweep_f0_hz

OSDI = ROOT / "build" / "model" / "dvcccta.osdi"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
FIT_HZ = F0_TARGET_HZ
LOW_HZ = 1e3
# the Q trim reads the phase at both tones, so the excess phase is fitted across them as well
TONES_HZ = q_tones(F0_TARGET_HZ * (1.0 + TARGET_ABOVE_PCT / 100.0))
FREQUENCIES = (LOW_HZ, TONES_HZ[0], FIT_HZ, TONES_HZ[1])
LOW, FIT = FREQUENCIES.index(LOW_HZ), FREQUENCIES.index(FIT_HZ)
DELAY_GRID = np.linspace(0.0, 2e-6, 401)
DRIVES = ("y1", "y2", "z", "lp")


class FitError(RuntimeError):
    """Block simulations that give no usable model parameter."""


@dataclass
class Parameters:
    nx: float
    n1: float
    n2: float
    taux: float
    zerox: float
    tau1: float
    zero1: float
    tau2: float
    zero2: float
    cy1: float
    cy2: float
    cz: float
    co2: float
    go2: float
    vosx: float
    vos2: float
    rb1: float
    rbd: float
    rb2: float
    delayx: float = 0.0
    delay1: float = 0.0
    delay2: float = 0.0
    # o1 with ap high against o1 with ap low
    share1: float = 1.0


@dataclass
class Block:
    """What the block simulations measure on the core at one corner, temperature, supply and code."""

    temp: float
    ib1: float
    ibd: float
    ib2: float
    vib1: float
    vibd: float
    vib2: float
    vref: float
    vref2: float
    vcm: float
    iz0: float
    ilp0: float
    c1: float
    c2: float
    # pin current out of the core per volt at each driven pin, at FREQUENCIES
    admittance: dict

    def thermal_voltage(self):
        return BOLTZMANN * (self.temp + 273.15) / CHARGE


def supply_and_trim(temp, vdd, code, qcode=Q_CODE_DEFAULT, ap=0):
    """Conditions, supply, PTAT reference and static trim pins, as in bench/fixture.sp."""
    trims = "".join(
        f"vtrim{bit} trim{bit} 0 {{vdd*(floor(code/{1 << bit})-2*floor(code/{2 << bit}))}}\n" for bit in range(6)
    )
    trims += "".join(
        f"vqtrim{bit} qtrim{bit} 0 {{vdd*(floor(qcode/{1 << bit})-2*floor(qcode/{2 << bit}))}}\n" for bit in range(4)
    )
    return (
        f".temp {temp}\n"
        f".param vdd={vdd}\n"
        ".param vcm={vdd/2}\n"
        f".param code={code}\n"
        f".param qcode={qcode}\n"
        f".param ap={ap}\n"
        "vsupply vdd 0 {vdd}\n"
        "bref 0 iref i = 1u*(temper+273.15)/300.15\n"
        "rref iref 0 100meg\n"
        "vap ap 0 {vdd*ap}\n" + trims
    )


def transistor_fixture():
    """The bias block feeding the core through ammeters, the buffer on lp, and C1 and C2 on their own."""
    capacitors = "".join(
        f"x{name}_{unit} {name} 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25\n" for name in ("c1", "c2") for unit in range(1, 17)
    )
    return (
        "xbias iref trim0 trim1 trim2 trim3 trim4 trim5 qtrim0 qtrim1 qtrim2 qtrim3 bib1 bibd bib2 ibuf vref vref2 vdd 0 bias\n"
        "xcore y1 y2 vref z lp vref vref2 ib1 ibd ib2 ap vdd 0 dvcccta\n"
        "* the buffer on the held lp, so ibuf sees its own load\n"
        "xbuffer hlp vout vout ibuf vdd 0 buffer\n"
        "xload1 vout 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25\n"
        "xload2 vout 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25\n"
        "xload3 vout 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25\n"
        "xload4 vout 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25\n"
        "* c1 and c2 as drawn in tolquad\n" + capacitors
    )


def block_deck(temp, vdd, code, fixture=None, ap=0):
    """The core with its signal pins held; x on vref as in the filter.

    Each pin is held through a zero-volt source, so i(va...) is the current out of that pin.
    z sits at the dc level of vref2, where the filter holds it, and lp, y1 and y2 at the common
    mode. The fixture feeds bib1, bibd and bib2 and drives vref and vref2; by default it is the
    transistor bias block and the core.
    """
    runs = []
    for drive in DRIVES:
        source = {"y1": "vhy1", "y2": "vhy2", "z": "vhz", "lp": "vhlp"}[drive]
        currents = " ".join(f"real(i(va{pin})) imag(i(va{pin}))" for pin in DRIVES)
        runs.append(
            f"alter {source} acmag=1\n"
            f"ac lin 3 {LOW_HZ:g} {FIT_HZ:g}\n"
            f"wrdata ac_{drive}.txt {currents}\n"
            f"ac lin 3 {TONES_HZ[0]:.9g} {TONES_HZ[1]:.9g}\n"
            f"wrdata ac_{drive}_tones.txt {currents}\n"
            f"alter {source} acmag=0\n"
        )
    return (
        supply_and_trim(temp, vdd, code, ap=ap)
        + (transistor_fixture() if fixture is None else fixture)
        + "vmb1 bib1 ib1 0\n"
        "vmbd bibd ibd 0\n"
        "vmb2 bib2 ib2 0\n"
        "vay1 y1 hy1 0\n"
        "vay2 y2 hy2 0\n"
        "vaz z hz 0\n"
        "valp lp hlp 0\n"
        "vhy1 hy1 0 dc {vcm} ac 0\n"
        "vhy2 hy2 0 dc {vcm} ac 0\n"
        "* z follows vref2 at dc only: in the filter vref2 moves with z through the OTA's input pair,\n"
        "* about 1% at the tones, and the OTA sees only the difference\n"
        "rzdc vref2 vref2dc 1g\n"
        "czdc vref2dc 0 1\n"
        "ez qz 0 vref2dc 0 1\n"
        "vhz hz qz dc 0 ac 0\n"
        "vhlp hlp 0 dc {vcm} ac 0\n"
        "vhc1 c1 0 dc 0 ac 1\n"
        "vhc2 c2 0 dc 0 ac 1\n"
        ".control\n"
        "option klu\n"
        + NO_TRANSIENT_OP
        + "op\n"
        "wrdata block_op.txt i(vmb1) i(vmbd) i(vmb2) v(ib1) v(ibd) v(ib2) v(vref) v(vref2) v(hlp) i(vaz) i(valp)\n"
        + "".join(runs)
        + "wrdata caps.txt imag(i(vhc1)) imag(i(vhc2))\n"
        ".endc\n"
    )


BLOCK_OUTPUTS = ["block_op.txt", "caps.txt"] + [f"ac_{drive}{part}.txt" for drive in DRIVES for part in ("", "_tones")]


def read_block(folder, temp):
    folder = Path(folder)
    _, values = read_wrdata(folder / "block_op.txt", 11)
    ib1, ibd, ib2, vib1, vibd, vib2, vref, vref2, vcm, iz0, ilp0 = (float(value[0]) for value in values)
    admittance = {}
    for drive in DRIVES:
        points = {}
        # ngspice's lin sweep of two points gives one, so three are run and the ends kept
        for part, ends in (("", (LOW_HZ, FIT_HZ)), ("_tones", TONES_HZ)):
            name = f"ac_{drive}{part}.txt"
            frequency, columns = read_wrdata(folder / name, 2 * len(DRIVES))
            if frequency.size != 3 or not np.allclose(frequency[[0, 2]], ends, rtol=1e-6):
                raise RecordError(f"{name}: expected three points from {ends[0]:g} to {ends[1]:g} Hz")
            for index, pin in enumerate(DRIVES):
                values = columns[2 * index] + 1j * columns[2 * index + 1]
                points.setdefault(pin, {}).update({ends[0]: values[0], ends[1]: values[2]})
        admittance[drive] = {pin: np.array([points[pin][hz] for hz in FREQUENCIES]) for pin in DRIVES}
    frequency, (c1, c2) = read_wrdata(folder / "caps.txt", 2)
    omega = 2.0 * math.pi * frequency[-1]
    return Block(
        temp, ib1, ibd, ib2, vib1, vibd, vib2, vref, vref2, vcm, iz0, ilp0, -c1[-1] / omega, -c2[-1] / omega, admittance
    )


def excess_phase(transfer, name="transfer"):
    """Gain, pole, zero and delay of g (1 + s zero)/(1 + s pole) (1 - s delay)/(1 + s delay) through `transfer`.

    transfer holds the values at FREQUENCIES. For a given delay, H (1 + s delay)/(1 - s delay)
    (1 + j w pole) = g + j w (g zero) is linear in g, g zero and pole and is solved by least squares;
    the delay is the one that leaves the smallest relative misfit, found on a grid and then refined.
    A pole below zero would be unstable, so it is then held at zero and the zero carries the phase.
    """
    omegas = 2.0 * math.pi * np.array(FREQUENCIES)
    values = np.asarray(transfer, dtype=complex)

    def solve(delay):
        shifted = values * (1.0 + 1j * omegas * delay) / (1.0 - 1j * omegas * delay)
        rows = np.column_stack([np.ones(omegas.size), 1j * omegas, -1j * omegas * shifted])
        system = np.vstack([rows.real, rows.imag])
        target = np.concatenate([shifted.real, shifted.imag])
        (gain, gain_zero, pole), *_ = np.linalg.lstsq(system, target, rcond=None)
        if pole < 0.0:
            (gain, gain_zero), *_ = np.linalg.lstsq(system[:, :2], target, rcond=None)
            pole = 0.0
        zero = gain_zero / gain if gain != 0.0 else 0.0
        return float(gain), float(pole), float(zero)

    def misfit(delay):
        gain, pole, zero = solve(delay)
        model = gain * section(omegas, pole, zero, delay)
        return float(np.sum(np.abs(model / values - 1.0) ** 2))

    if not np.all(np.isfinite(values)) or np.any(values == 0.0):
        raise FitError(f"{name} is zero or not finite: the core is not biased or not connected")
    errors = [misfit(delay) for delay in DELAY_GRID]
    best = int(np.argmin(errors))
    step = DELAY_GRID[1] - DELAY_GRID[0]
    low, high = max(0.0, DELAY_GRID[best] - step), DELAY_GRID[best] + step
    delay = optimize.minimize_scalar(misfit, bounds=(low, high), method="bounded", options={"xatol": 1e-12}).x
    if misfit(DELAY_GRID[best]) < misfit(delay):
        delay = DELAY_GRID[best]
    gain, pole, zero = solve(delay)
    return gain, pole, zero, float(delay)


def section(omegas, pole, zero, delay):
    """(1 + s zero)/(1 + s pole) (1 - s delay)/(1 + s delay) at s = j omegas."""
    s = 1j * np.asarray(omegas)
    return (1.0 + s * zero) / (1.0 + s * pole) * (1.0 - s * delay) / (1.0 + s * delay)


def fit(block):
    """Model parameters from the block measurements (equations 1 and 2 with slope factors)."""
    vt = block.thermal_voltage()
    omegas = 2.0 * math.pi * np.array(FREQUENCIES)
    omega = omegas[FIT]
    y = block.admittance

    # gX: Z current per volt of y1 - y2, with x on vref
    transfer_x = (y["y1"]["z"] - y["y2"]["z"]) / 2.0
    gx, taux, zerox, delayx = excess_phase(transfer_x, "gx")
    # o2 sinks current from lp
    gm2, tau2, zero2, delay2 = excess_phase(-y["z"]["lp"], "gm2")
    # o1 damps z with the Z and o1 output conductances; o1 and o2 share the OTA's mirror nodes,
    # so o1 takes o2's pole, zero and delay, and its gain and cz are solved over every frequency
    tau1, zero1, delay1 = tau2, zero2, delay2
    damping = -y["z"]["z"]
    rows = np.column_stack([section(omegas, tau1, zero1, delay1), 1j * omegas])
    (gm1, cz), *_ = np.linalg.lstsq(np.vstack([rows.real, rows.imag]),
                                    np.concatenate([damping.real, damping.imag]), rcond=None)
    for name, value in (("gx", gx), ("gm1", gm1), ("gm2", gm2), ("ib1", block.ib1), ("ib2", block.ib2)):
        if not value > 0.0:
            raise FitError(f"{name} = {value:.4g}: the core is not biased or not connected")

    co2 = -y["lp"]["lp"][FIT].imag / omega
    go2 = max(0.0, -y["lp"]["lp"][LOW].real)
    cy1 = -y["y1"]["y1"][FIT].imag / omega
    cy2 = -y["y2"]["y2"][FIT].imag / omega

    # offsets: at rest the z pin gives -gx vosx, the lp pin gm2 vos2 less what go2 draws
    vosx = -block.iz0 / gx
    vos2 = (block.ilp0 + go2 * (block.vcm - block.vref)) / gm2

    return Parameters(
        nx=2.0 * block.ib1 / (gx * vt),
        n1=block.ib2 / (2.0 * gm1 * vt),
        n2=block.ib2 / (2.0 * gm2 * vt),
        taux=taux,
        zerox=zerox,
        tau1=tau1,
        zero1=zero1,
        tau2=tau2,
        zero2=zero2,
        cy1=max(0.0, cy1),
        cy2=max(0.0, cy2),
        cz=max(0.0, cz),
        co2=max(0.0, co2),
        go2=go2,
        vosx=vosx,
        vos2=vos2,
        rb1=block.vib1 / block.ib1,
        rbd=block.vibd / block.ibd,
        rb2=block.vib2 / block.ib2,
        delayx=delayx,
        delay1=delay1,
        delay2=delay2,
    )


def model_card(parameters, name="dvcccta_fit"):
    values = " ".join(f"{key}={value:.8g}" for key, value in asdict(parameters).items())
    return f".model {name} dvcccta_va {values}\n"


def model_subckt(parameters, name="dvcccta_model"):
    """The model in place of the core, with the core's ports; o1 tied to z as in dvcccta."""
    return (
        f".subckt {name} y1 y2 x z lp vref vref2 ib1 ibd ib2 ap vdd vss\n"
        "ncore y1 y2 x z z lp vref vref2 ib1 ibd ib2 ap vss dvcccta_fit\n"
        + model_card(parameters)
        + f".ends {name}\n"
    )


def model_filter(parameters):
    """spice/tolquad.spice with the model in place of the core, as subckt tolquad_model."""
    text = (ROOT / "spice" / "tolquad.spice").read_text()
    swaps = [
        (".subckt tolquad ", ".subckt tolquad_model "),
        (".ends tolquad", ".ends tolquad_model"),
        (" ib1 ibd ib2 ap vdd vss dvcccta\n", " ib1 ibd ib2 ap vdd vss dvcccta_model\n"),
    ]
    for old, new in swaps:
        if text.count(old) != 1:
            raise FitError(f"spice/tolquad.spice: expected one '{old.strip()}'")
        text = text.replace(old, new)
    return model_subckt(parameters) + text


def model_session(header, netlist, folder):
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI}: missing; build it with make model")
    return Session(header, netlist, folder, init=[f"osdi {OSDI}"])


def block_parameters(session, temp, vdd, code, all_pass=False):
    """The core's block measurements and fit; with all_pass, share1 from a second run with ap high."""
    name = f"block_{code}_{temp:g}C_{vdd:g}V"
    paths = session.run(name, block_deck(temp, vdd, code), BLOCK_OUTPUTS)
    refuse_transient_op(session, name)
    block = read_block(paths[0].parent, temp)
    parameters = fit(block)
    if all_pass:
        paths = session.run(name + "_ap", block_deck(temp, vdd, code, ap=1), BLOCK_OUTPUTS)
        refuse_transient_op(session, name + "_ap")
        parameters.share1 = o1_share(parameters, fit(read_block(paths[0].parent, temp)))
    return block, parameters


def o1_share(normal, all_pass):
    """o1 with ap high against o1 with ap low, from the damping fits of the two runs."""
    share = normal.n1 / all_pass.n1
    if not 0.2 < share < 1.0:
        raise FitError(f"o1 keeps {share:.3g} of itself with ap high: ap does not switch a part of o1")
    return share


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        session = model_session(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder)
    except KeyError as error:
        print(f"model: {error.args[0]} is not set; run through signoff", file=sys.stderr)
        return 2
    except (SimulationError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    blocks_only = "--blocks" in sys.argv[1:]
    code = CODE_DEFAULT

    try:
        block, parameters = block_parameters(session, temp, vdd, code, all_pass=not blocks_only)
        if not blocks_only:
            model = model_filter(parameters)
            model_f0 = sweep_f0_hz(session, "model_filter", model + sweep_deck(temp, vdd, code, "tolquad_model"))
            transistor_f0 = sweep_f0_hz(session, "transistor_filter", sweep_deck(temp, vdd, code))
    except (SimulationError, RecordError, FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    vt = block.thermal_voltage()
    print(f"ib1_na = {block.ib1 * 1e9:.5g}")
    print(f"ib2_na = {block.ib2 * 1e9:.5g}")
    print(f"gx_us = {2.0 * block.ib1 / (parameters.nx * vt) * 1e6:.5g}")
    print(f"gm1_us = {block.ib2 / (2.0 * parameters.n1 * vt) * 1e6:.5g}")
    print(f"gm2_us = {block.ib2 / (2.0 * parameters.n2 * vt) * 1e6:.5g}")
    for key in ("nx", "n1", "n2"):
        print(f"{key} = {getattr(parameters, key):.5g}")
    for key in ("taux", "zerox", "delayx", "tau2", "zero2", "delay2"):
        print(f"{key}_ns = {getattr(parameters, key) * 1e9:.4g}")
    for key in ("cy1", "cy2", "cz", "co2"):
        print(f"{key}_ff = {getattr(parameters, key) * 1e15:.4g}")
    print(f"go2_ns = {parameters.go2 * 1e9:.4g}")
    if not blocks_only:
        print(f"o1_ap_share = {parameters.share1:.5g}")
    print(f"vosx_mv = {parameters.vosx * 1e3:.4g}")
    print(f"vos2_mv = {parameters.vos2 * 1e3:.4g}")
    print(f"c1_pf = {block.c1 * 1e12:.5g}")
    print(f"c2_pf = {block.c2 * 1e12:.5g}")
    if not blocks_only:
        print(f"model_f0_khz = {model_f0 / 1e3:.5g}")
        print(f"transistor_f0_khz = {transistor_f0 / 1e3:.5g}")
        print(f"bp_f0_error_pct = {100.0 * (model_f0 / transistor_f0 - 1.0):.4f}")
    print(f"simulations = {session.count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
