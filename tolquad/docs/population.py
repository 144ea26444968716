import json
import sys
import textwrap

import numpy as np

from .. import F0_TARGET_HZ
from ..spice import ROOT
from ..model.population import (
    BATCH,
    CHECK_CODES,
    DRAWN,
    EXTREMES,
    RESULTS,
    WORKERS,
    PopulationError,
    condition_name,
    summary,
)
from ..tester.trim import design_phase_offset_deg

DOC = ROOT / "doc" / "population.rst"
FIGURE = ROOT / "doc" / "population.png"


def _span(values, digits=3):
    return f"{values.min():+.{digits}f} to {values.max():+.{digits}f}"


def _q_span(values):
    return f"{values.min():.4f} to {values.max():.4f}"


def _q_sigma(values):
    return f"{100 * values.std(ddof=1) / values.mean():.3f}"


def _reading_pct(nominal, key):
    return 100.0 * (nominal[f"{key}_q_read"] / nominal[f"{key}_q"] - 1.0)


def _table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return lines


def provenance(results):
    corners = results["corners"]
    parts = sum(len(corner["outcomes"]) for corner in corners)
    seeds = ", ".join(str(corner["seed"]) for corner in corners)
    samples = sorted({len(corner["sample_seeds"]) for corner in corners})
    simulations = sum(sum(corner["simulations"][key] for key in ("mismatch", "nominal", "parts")) for corner in corners)
    part_runs = sum(corner["simulations"]["part_runs"] for corner in corners)
    return (
        f"make population on commit {results['commit']}: {parts} parts ({results['parts']} a corner), "
        f"numpy seeds {seeds}, {'/'.join(map(str, samples))} mismatch samples a corner "
        f"(seeds {min(min(c['sample_seeds']) for c in corners)} to {max(max(c['sample_seeds']) for c in corners)}), "
        f"{simulations} ngspice runs ({part_runs} part simulations)"
    )


def write_report(results):
    corners = results["corners"]
    names = [corner["corner"] for corner in corners]
    figures = [summary(corner) for corner in corners]
    count = lambda values, limit: str(int(np.sum(np.abs(values) > limit)))
    rows = [
        ["parts"] + [str(f["parts"]) for f in figures],
        ["failed parts"] + [str(f["failed"]) for f in figures],
        ["untrimmed f0 at code 31 (kHz), mean"]
        + [f"{F0_TARGET_HZ * (1 + f['untrimmed'].mean() / 100) / 1e3:.2f}" for f in figures],
        ["untrimmed error (%), sigma"] + [f"{f['untrimmed'].std(ddof=1):.3f}" for f in figures],
        ["untrimmed error (%), range"] + [_span(f["untrimmed"], 2) for f in figures],
        ["trimmed code, range"] + [f"{f['codes'].min()} to {f['codes'].max()}" for f in figures],
        ["trimmed error (%), mean"] + [f"{f['trimmed'].mean():+.3f}" for f in figures],
        ["trimmed error (%), sigma"] + [f"{f['trimmed'].std(ddof=1):.3f}" for f in figures],
        ["trimmed error (%), range"] + [_span(f["trimmed"]) for f in figures],
        ["parts beyond 2 % trimmed"] + [count(f["trimmed"], 2.0) for f in figures],
        ["Q at code 31, mean"] + [f"{f['untrimmed_q'].mean():.4f}" for f in figures],
        ["Q at code 31, range"] + [_q_span(f["untrimmed_q"]) for f in figures],
        ["Q after the f0 trim, mean"] + [f"{f['q_untrimmed'].mean():.4f}" for f in figures],
        ["Q after the f0 trim, sigma (%)"] + [_q_sigma(f["q_untrimmed"]) for f in figures],
        ["Q after the f0 trim, range"] + [_q_span(f["q_untrimmed"]) for f in figures],
        ["Q code, range"] + [f"{f['q_codes'].min()} to {f['q_codes'].max()}" for f in figures],
        ["Q after both trims, mean"] + [f"{f['q_trimmed'].mean():.4f}" for f in figures],
        ["Q after both trims, sigma (%)"] + [_q_sigma(f["q_trimmed"]) for f in figures],
        ["Q after both trims, range"] + [_q_span(f["q_trimmed"]) for f in figures],
        ["parts beyond 0.98 to 1.02 after both trims"] + [count(f["q_trimmed"] - 1.0, 0.02) for f in figures],
        ["f0 shift by the Q trim (%), range"] + [_span(f["q_shift"]) for f in figures],
    ]
    for temp, vdd in EXTREMES:
        name = condition_name(temp, vdd)
        rows.append([f"held error at {name} (%), range"] + [_span(f["held"][name]) for f in figures])
    rows += [
        ["worst held error (%), mean"] + [f"{f['worst'].mean():+.3f}" for f in figures],
        ["worst held error (%), range"] + [_span(f["worst"]) for f in figures],
        ["parts beyond 5 % held"] + [count(f["worst"], 5.0) for f in figures],
        ["parts beyond 3 % held (stretch)"] + [count(f["worst"], 3.0) for f in figures],
    ]
    first = corners[0]
    offset = design_phase_offset_deg()
    capacitor_sigma = max(
        100.0 * np.std([sample[DRAWN.index(name)] for sample in corner["deviations"]], ddof=1)
        for corner in corners
        for name in ("c1_pf", "c2_pf")
    )
    checks = [
        ["transistor filter, f0 (kHz)"] + [f"{c['nominal']['transistor_f0_hz'] / 1e3:.3f}" for c in corners],
        ["model filter, f0 (kHz)"] + [f"{c['nominal']['model_filter_f0_hz'] / 1e3:.3f}" for c in corners],
        ["population part, f0 (kHz)"] + [f"{c['nominal']['part_f0_hz'] / 1e3:.3f}" for c in corners],
    ]
    filters = (("transistor", "transistor filter"), ("model_filter", "model filter"), ("part", "population part"))
    for key, label in filters:
        checks.append([f"{label}, Q"] + [f"{c['nominal'][f'{key}_q']:.4f}" for c in corners])
    for key, label in filters:
        checks.append([f"{label}, angle at f0 (deg)"] + [f"{c['nominal'][f'{key}_centre_angle_deg']:+.3f}" for c in corners])
    for key, label in filters:
        checks.append([f"{label}, Q reading error (%)"] + [f"{_reading_pct(c['nominal'], key):+.3f}" for c in corners])
    checks.append(["tone angle with f0 on the tone (deg)"] + [f"{c['nominal']['part_angle_deg']:+.3f}" for c in corners])
    checks.append(
        ["trim shift from it (%)"]
        + [f"{(offset - c['nominal']['part_angle_deg']) / c['nominal']['part_angle_slope_deg_pct']:+.3f}" for c in corners]
    )
    for code in map(str, CHECK_CODES):
        checks.append(
            [f"interpolation error at code {code} (%)"]
            + [f"{c['nominal']['interpolation_pct'][code]:+.3f}" for c in corners]
        )

    model_to_part = max(abs(_reading_pct(c["nominal"], "model_filter") - _reading_pct(c["nominal"], "part")) for c in corners)
    model_to_transistor = max(
        abs(_reading_pct(c["nominal"], "model_filter") - _reading_pct(c["nominal"], "transistor")) for c in corners
    )

    netlists = sorted({corner["netlist"] for corner in corners})
    lines = [
        f".. generated by {provenance(results)}; do not edit",
        "",
        "Population trim",
        "---------------",
        "",
        f"The production trim was run on {results['parts']} model parts at each sign-off corner. A part is the "
        "DVCCCTA's Verilog-A model with its parameters fitted to block simulations of the core "
        f"({', '.join(netlists)}) at the corner's process, moved by deviations drawn from "
        f"{len(first['sample_seeds'])} mismatch samples of the same block simulations. Every part is trimmed at "
        "27 C and 1.8 V by the search and the phase reading of the production trim, with the stored design phase "
        f"offset of {offset:+.3f} deg. The Q trim follows at the chosen f0 code, with the two-tone reading and "
        "the Q tones' stored design phase offsets of the production procedure. f0 and Q are read as the "
        "band-pass centre and the -3 dB Q of an AC sweep at vout.",
        "",
        "Results",
        "~~~~~~~",
        "",
        "Errors are in percent from 61.24 kHz. The untrimmed error is f0 at code 31 and the trimmed error f0 at "
        "both chosen codes, both at 27 C and 1.8 V. Q is read from the same sweeps at code 31 and Q code 8, "
        "after the f0 trim at the chosen f0 code and Q code 8, and after both trims at both chosen codes. The "
        "f0 shift by the Q trim compares f0 after both trims with f0 after the f0 trim. A held error is f0 at "
        "both chosen codes at one of the four crossings of -20 and 85 C with 1.62 and 1.98 V, and the worst held "
        "error is the largest of the four in magnitude, sign kept. The specification holds the trimmed error "
        "within 2 % and the held error within 5 % (3 % as a stretch), and the project holds Q after both trims "
        "within 0.98 to 1.02. The untrimmed error and Q at code 31 count every part whose code-31 sweep has a "
        "band-pass centre, and the other rows every part that was measured throughout.",
        "",
    ]
    lines += _table(["figure"] + names, rows)
    lines.append("")
    for corner, f in zip(names, figures):
        place, number = f["worst_place"]
        lines.append(
            f"At {corner} the worst held error falls at {place} for {number} of {f['complete']} parts, where f0 "
            f"moves by {f['drift'].mean():+.2f} % from its trimmed value on average (sigma {f['drift'].std(ddof=1):.2f} %)."
        )
    lines += [
        "",
        ".. image:: population.png",
        "",
        "Failed parts",
        "~~~~~~~~~~~~",
        "",
    ]
    failures = [
        [corner["corner"], str(outcome["part"]), failure["stage"], failure["reason"]]
        for corner in corners
        for outcome in corner["outcomes"]
        for failure in outcome["failures"]
    ]
    if failures:
        lines += [
            "A part fails when its trim reading is refused as a failed measurement or a sweep has no band-pass "
            "centre. Every failure is listed below, and a failed part is left out of the trimmed and held rows.",
            "",
        ]
        lines += _table(["corner", "part", "stage", "reason"], failures)
    else:
        lines.append(
            "No part failed. A trim reading refused as a failed measurement, or a sweep with no band-pass centre, "
            "would fail its part, and such a part would be listed here."
        )
    lines += [
        "",
        "Model parts",
        "~~~~~~~~~~~",
        "",
        "The nominal parameters come from the block simulations of tolquad.model.fit at 27 C and 1.8 V and at the "
        "four crossings, each at codes 0, 31 and 63, and are interpolated linearly in the code between them. "
        "IB1, IBD and IB2 at every code come from a dc sweep of the bias block with its outputs held at the "
        "core's pin voltages, and vref and vref2 from the same sweep. The part's core is the OSDI model alone, "
        "fed by current sources for IB1, IBD and IB2 and by dc sources for vref and vref2. C1 and C2 are plain "
        "capacitors of the measured value. The buffer is a one-pole follower, with the dc gain, pole and input "
        "capacitance of the transistor buffer into the 5 pF ADC load at each temperature and supply. Each input "
        "is fed through 1 kOhm, as on the filter benches. The tone transient has the timing and amplitude of the "
        "production trim.",
        "",
        "A part draws the figures that the block benches print under mismatch: IB1, IB2, the slope factors, the "
        "pole, zero and delay of the X stage and of the OTA, the node capacitances, go2, the two input offsets "
        "and C1 and C2. Each sample's deviation from the samples' mean is taken as a ratio for the positive figures and "
        "as a difference for the zeros and offsets. Parts are drawn from a normal distribution with the "
        "covariance of those deviations, so correlations such as that of gm1 with gm2 are kept, and the "
        "deviations are applied to the nominal parameters of every temperature, supply and code. The samples "
        "are taken at the corner's own temperature and supply.",
        "",
        "Some variation is left out. A part's IB1 and IB2 deviate by the same ratio at every code, so the "
        "code-to-code mismatch of the trim DAC, which the sweep bench's trim_step row covers, is not drawn. "
        "The Q code scales IB1 and IB2 by the ratios of a dc sweep of the nominal bias block over the Q codes "
        "at f0 code 31, the same at every f0 code and for every part, so the Q trim DAC's own mismatch is not "
        "drawn either. "
        "The samples hold one temperature and supply, so a part's temperature and supply coefficients are the "
        "nominal ones and its drift from the trimmed value varies little from part to part. "
        "IBD, vref, vref2 and the buffer keep their nominal values. C1 and C2 are drawn, but their sigma across "
        f"the samples is at most {capacitor_sigma:.4f} %, since the kit's MIM mismatch is small at 20 pF.",
        "",
        "The nominal part at code 31 and 27 C, 1.8 V is checked against the model in the filter with the "
        "transistor bias block and buffer, and against the transistor filter. The interpolation is checked at "
        "codes 15 and 47 against parts built from block simulations at those codes.",
        "",
        "The trim leaves a part where its tone angle, the angle of -vout conj(vin3), equals the stored design "
        f"phase offset of {offset:+.3f} deg, which was measured on the transistor filter at tt. The nominal part's "
        "angle with its band-pass centre on the tone is read from tone transients at the two codes that bracket "
        "61.24 kHz. Where it differs from the stored offset, the trim moves f0 by the difference over the "
        "angle's slope (the trim shift row), and the trimmed error's mean in the results follows that shift. "
        "The angle at f0 rows give the same angle from each filter's code-31 sweep at its own band-pass centre, "
        "so the lag of the model can be set against the transistor filter's at every corner.",
        "",
        "The Q trim leaves a part where its two-tone reading gives Q = 1. The Q reading error is the Q that the "
        "two Q tones give from the phases of the code-31 sweep, with the stored offsets, less the -3 dB Q of "
        "the same sweep. The stored offsets were measured on the transistor filter at tt, so its error there is "
        "near zero. Where a part reads Q low, the Q trim sets its Q high by about as much, and Q after both "
        "trims in the results follows that error. The model filter, which has the same core model inside the "
        "transistor bias block and buffer, differs from the population part in its reading error by at most "
        f"{model_to_part:.2f} % at any corner, and from the transistor filter by up to {model_to_transistor:.2f} %.",
        "",
    ]
    lines += _table(["code 31, or check"] + names, checks)
    minutes = results["minutes"]
    lines += [
        "",
        f"The part simulations took {minutes:.1f} minutes, with at most {WORKERS} ngspice processes of one "
        f"thread at a time and up to {BATCH} parts in each deck.",
    ]
    DOC.write_text("\n".join(lines) + "\n")
    plot(results, corners, figures)


def plot(results, corners, figures):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator

    panels = [
        ("untrimmed", "untrimmed error at code 31 (%)", None),
        ("trimmed", "trimmed error (%)", 2.0),
        ("worst", "worst held error (%)", 5.0),
        ("untrimmed_q", "Q at code 31", None),
        ("q_untrimmed", "Q after the f0 trim", None),
        ("q_trimmed", "Q after both trims", None),
    ]
    figure, grid = plt.subplots(2, 3, figsize=(9.0, 5.6), dpi=90)
    axes = list(grid.flat)
    for axis, (key, label, limit) in zip(axes, panels):
        values = np.concatenate([f[key] for f in figures])
        bins = np.linspace(values.min(), values.max(), 41)
        for corner, f in zip(corners, figures):
            axis.hist(f[key], bins=bins, histtype="step", label=corner["corner"])
        if key == "q_trimmed":
            for edge in (0.98, 1.02):
                if values.min() - 0.01 < edge < values.max() + 0.01:
                    axis.axvline(edge, color="grey", linewidth=0.8, linestyle=":")
        if limit is not None:
            for edge in (-limit, limit):
                if values.min() - 0.5 < edge < values.max() + 0.5:
                    axis.axvline(edge, color="grey", linewidth=0.8, linestyle=":")
        axis.set_xlabel(label, fontsize=8)
        axis.xaxis.set_major_locator(MaxNLocator(6))
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("parts", fontsize=8)
    axes[3].set_ylabel("parts", fontsize=8)
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="upper center", ncol=len(labels), fontsize=7, frameon=False)
    caption = textwrap.fill("generated by " + provenance(results), 150)
    figure.text(0.5, 0.01, caption, fontsize=6, ha="center", va="bottom", color="grey")
    figure.tight_layout(rect=(0, 0.05, 1, 0.95))
    figure.savefig(FIGURE)
    plt.close(figure)


def main():
    try:
        write_report(json.loads(RESULTS.read_text()))
    except (OSError, ValueError, PopulationError) as error:
        print(f"population report: {error}", file=sys.stderr)
        return 1
    print(f"written {DOC.relative_to(ROOT)} and {FIGURE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
