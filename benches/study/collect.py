#!/usr/bin/env python3
"""Collect the gating study's figures from signoff's run folders into benches/study/results.md.

Run from the repository root after the study runs (see doc/pulse-generator.md).
"""

import re
import sys
from pathlib import Path

ROOT = Path("build/signoff")
OUTPUT = Path("benches/study/results.md")

VARIANTS = [
    ("a", "diode header and footer, all stages"),
    ("b", "diode header, all stages"),
    ("c", "diode header, last stage"),
    ("d", "NMOS pull-up, last stage"),
    ("e", "diode header, all stages, 1 MOhm load"),
    ("f", "rail held by MOS capacitors"),
    ("g", "rail held by an ideal capacitor"),
    ("h", "rail held by a MIM capacitor (chosen)"),
    ("ref", "full-swing reference"),
]

# short name and the corner's folder in a run
CORNERS = [
    ("typ", "typ_1p20V_25C"),
    ("ss125", "slow_1p08V_125C"),
    ("ss25", "slow_1p08V_125C_temp_25.0"),
    ("ssm40", "slow_1p08V_m40C"),
]

MODES = [
    ("clocked", "clocked"),
    ("stoplow", "after stop low"),
    ("stophigh", "after stop high"),
]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\b")


def read_run(bench, corner):
    # a bench's corners may be spread over several run folders (--out)
    logs = sorted(ROOT.glob(f"study.sim.{bench}*/spec/{bench}/{corner}/run.log"))
    if not logs:
        return None
    log = max(logs, key=lambda path: path.stat().st_mtime)
    text = log.read_text(errors="replace")
    # ngspice prints this note last, so a log without it is from a run still going or cut short
    if "Simulation executed from .control section" not in text:
        return None
    figures = {"write_trials": 0}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        if match.group(1) == "wq_one":
            figures["write_trials"] += 1
        if match.group(1) not in figures:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_name(bench, short):
    return f"{bench} {short}"


def window_text(figures, prefix="window"):
    state = figures.get(f"{prefix}_state")
    if state is None:
        return None, None
    if state == 1:
        return None, "stays open"
    if state == 2:
        return None, "none, low at edge"
    value = figures.get(f"{prefix}_ps")
    return value, f"{value:.0f}"


def shorter_window(figures):
    """The shorter of the two windows a deck reports (two edges or two data values)."""
    texts = [window_text(figures, "window"), window_text(figures, "window_next")]
    numbers = [value for value, _ in texts if value is not None]
    if len(numbers) == 2:
        return min(numbers), f"{min(numbers):.0f}"
    for value, text in texts:
        if text is not None and value is None:
            return None, text
    return None, "missing"


def cell(text, bench, short):
    return f"{text} ({run_name(bench, short)})"


def table(title, unit, columns, rows, note=None):
    lines = [f"## {title}", ""]
    if unit:
        lines += [f"Unit: {unit}.", ""]
    if note:
        lines += [note, ""]
    lines.append("| variant | " + " | ".join(columns) + " |")
    lines.append("| --- " * (len(columns) + 1) + "|")
    for name, entries in rows:
        lines.append(f"| {name} | " + " | ".join(entries) + " |")
    lines.append("")
    return lines


def main():
    runs = {}
    for variant, _ in VARIANTS:
        for kind in ("clocked", "stoplow", "stophigh", "energy"):
            bench = f"{kind}_{variant}"
            for short, corner in CORNERS:
                runs[bench, short] = read_run(bench, corner)

    def figure_table(title, unit, modes, render, note=None):
        columns = [f"{short} {label}" for short, _ in CORNERS for _, label in modes]
        rows = []
        for variant, name in VARIANTS:
            entries = []
            for short, _ in CORNERS:
                for kind, _ in modes:
                    bench = f"{kind}_{variant}"
                    figures = runs[bench, short]
                    if figures is None:
                        entries.append("not run")
                        continue
                    text = render(figures, bench, short)
                    entries.append(cell(text if text is not None else "missing", bench, short))
            rows.append((f"({variant}) {name}" if variant != "ref" else name, entries))
        return table(title, unit, columns, rows, note)

    def number(name, digits):
        def render(figures, bench, short):
            value = figures.get(name)
            return None if value is None else f"{value:.{digits}f}"
        return render

    def flag(name):
        def render(figures, bench, short):
            value = figures.get(name)
            return None if value is None else ("yes" if value == 1 else "no")
        return render

    def write_need(figures, bench, short):
        state = figures.get("write_state")
        if state is None:
            return None
        if state == 2:
            return "high level below VDD/2"
        if state == 1:
            # the search stops at the first bracket end that is wrong
            if figures["write_trials"] == 1:
                return "bracket error, writes at 0 ps"
            return "no write in 1.9 ns"
        return f"{figures['write_need_ps']:.0f}"

    def write_margin(figures, bench, short):
        window, text = shorter_window(figures)
        state = figures.get("write_state")
        if window is None:
            return f"no margin, window {text}"
        if state != 0:
            return "none, " + write_need(figures, bench, short)
        return f"{window - figures['write_need_ps']:.0f}"

    lines = [
        "<!-- generated by benches/study/collect.py from build/signoff/study.sim.*; do not edit -->",
        "",
        "# Gating study results",
        "",
        "Every cell names its run as deck and corner. The corners are typ (typ_1p20V_25C),"
        " ss125 (slow_1p08V_125C), ss25 (slow_1p08V_125C run with --at temp=25) and ssm40 (slow_1p08V_m40C). Modes are clocked at 4 ns"
        " (edges 10 and 11), the first edge after 1 ms with CLK stopped low, and the first edge"
        " after 1 ms with CLK stopped high.",
        "",
    ]

    lines += figure_table("CLKB high level", "V", MODES, number("clkb_high", 3))
    lines += figure_table("CLKB low level", "V", MODES, number("clkb_low", 3))
    lines += figure_table(
        "Window", "ps", MODES, lambda f, b, s: shorter_window(f)[1],
        "The shorter of the two windows in the run. 'stays open' means CLKB never falls"
        " through VDD/2 while CLK is high.")
    def clock_to_q(name):
        def render(figures, bench, short):
            if figures.get("captured") == 0:
                return "not captured"
            value = figures.get(name)
            return None if value is None else f"{value:.0f}"
        return render

    lines += figure_table("Clock-to-Q of a 1", "ps", MODES[:1], clock_to_q("tcq_one_ps"))
    lines += figure_table("Clock-to-Q of a 0", "ps", MODES[:1], clock_to_q("tcq_zero_ps"))
    lines += figure_table("Both values captured", None, MODES, flag("captured"))
    lines += figure_table(
        "Both values captured with the mismatch offsets", None, MODES, flag("captured_mm"),
        "CLKB-gated pass devices 4.5 sigma weak, load PMOS 4.5 sigma strong.")
    lines += figure_table("State held through the stop", None, MODES[1:], flag("held"))
    lines += figure_table(
        "Write need", "ps", MODES, write_need,
        "Least window that writes both values with the offsets, with an ideal CLKB at the"
        " run's high level.")
    lines += figure_table("Write margin", "ps", MODES, write_margin)
    lines += figure_table("Energy per cycle at 250 MHz, D activity 0.25", "fJ",
                          [("energy", "")], number("energy_fj", 2))

    saving_columns = [short for short, _ in CORNERS]
    saving_rows = []
    for variant, name in VARIANTS[:-1]:
        entries = []
        for short, _ in CORNERS:
            own = runs[f"energy_{variant}", short]
            reference = runs["energy_ref", short]
            if not own or not reference or "energy_fj" not in own or "energy_fj" not in reference:
                entries.append("not run")
                continue
            saving = 100 * (1 - own["energy_fj"] / reference["energy_fj"])
            entries.append(f"{saving:.1f} (energy_{variant} {short}, energy_ref {short})")
        saving_rows.append((f"({variant}) {name}", entries))
    lines += table("Energy saving against the reference", "%", saving_columns, saving_rows)

    leak_modes = [("stoplow", "stop low"), ("stophigh", "stop high")]
    for data, name in (("zero", "holding a 0"), ("one", "holding a 1")):
        lines += figure_table(f"Leakage {name}", "nW, VDD supply power", leak_modes,
                              number(f"leak_{data}_nw", 2))

    OUTPUT.write_text("\n".join(lines))
    missing = sum(1 for value in runs.values() if value is None)
    print(f"wrote {OUTPUT}, {len(runs) - missing} runs read, {missing} missing")
    return 0


if __name__ == "__main__":
    sys.exit(main())
