import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import sparam, wrdata  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
STYLE = {"tt": "k", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
SIZE = (5.0, 3.4)
SOURCE = "extracted IP"


def log_of(folder):
    path = folder / "command.log"
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run signoff on the whole configuration first")
    return path.read_text()


def figure_in(log, name):
    match = re.search(rf"^{name} = (\S+)", log, re.MULTILINE)
    if match is None:
        raise SystemExit(f"figure {name} is missing")
    return float(match.group(1))


def save(fig, name, run):
    fig.text(0.99, 0.01, f"run {run}", ha="right", va="bottom", fontsize=7, color="0.4")
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / f"curve_{name}.png", dpi=110)
    plt.close(fig)


# S21 AGAINST CODE
def s21_codes(spec, run):
    fig, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        path = spec / "model" / corner / "codes.csv"
        if not path.is_file():
            raise SystemExit(f"{path} is missing")
        with path.open() as handle:
            rows = list(csv.DictReader(handle))
        codes = [int(row["code"]) for row in rows]
        axis.plot(codes, [float(row["s21_transistor_db"]) for row in rows], "o-",
                  color=STYLE[corner], ms=3, label=corner)
        axis.plot(codes, [float(row["s21_model_db"]) for row in rows], "x",
                  color=STYLE[corner], ms=7)
    axis.set_xlabel("bank code")
    axis.set_ylabel("S21 at 2.44 GHz (dB)")
    axis.set_title("S21 against code: transistors (dots, extracted IP), model (crosses)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(fig, "s21_codes", run)


# MATCH AT THE BEST CODE
def match(spec, run):
    fig, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = spec / "sparam" / corner
        best = int(figure_in(log_of(folder), "best_code"))
        network = sparam.read(folder / f"code{best}.s2p")
        frequency = network.f / 1e9
        axis.plot(frequency, 20 * np.log10(np.abs(network.s[:, 0, 0])), "-",
                  color=STYLE[corner], label=f"S11 {corner} (code {best})")
        axis.plot(frequency, 20 * np.log10(np.abs(network.s[:, 1, 1])), ":",
                  color=STYLE[corner], label=f"S22 {corner}")
    axis.axvspan(2.40, 2.48, color="0.9")
    axis.axhline(-8, color="0.5", lw=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title(f"S11 and S22 at the best code ({SOURCE})", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    save(fig, "match", run)


# OUTPUT POWER AND GAIN
def power(spec, run):
    fig, axis = plt.subplots(figsize=SIZE)
    gain_axis = axis.twinx()
    for corner in CORNERS:
        log = log_of(spec / "comp" / corner)
        points = re.findall(r"^# input\s+(\S+) dBm\s+output\s+(\S+) dBm", log, re.MULTILINE)
        if not points:
            raise SystemExit(f"comp at {corner} printed no power sweep")
        pin = np.array([float(point[0]) for point in points])
        pout = np.array([float(point[1]) for point in points])
        axis.plot(pin, pout, "o-", color=STYLE[corner], ms=3, label=corner)
        gain_axis.plot(pin, pout - pin, ":", color=STYLE[corner])
    axis.axhline(0, color="0.5", lw=0.8)
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("output power (dBm), solid")
    gain_axis.set_ylabel("gain (dB), dotted")
    axis.set_title(f"Single tone at 2.44 GHz, best code ({SOURCE})", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    save(fig, "power", run)


# OUTPUT LEVELS
def levels(spec, run):
    fig, axis = plt.subplots(figsize=SIZE)
    current_axis = axis.twinx()
    for corner in CORNERS:
        log = log_of(spec / "levels" / corner)
        current = dict(re.findall(r"^# level (\d): S21 .* supply (\S+) mA", log, re.MULTILINE))
        output = dict(re.findall(r"^# level (\d): outputs \S+, \S+, (\S+) dBm", log, re.MULTILINE))
        if len(current) != 8 or len(output) != 8:
            raise SystemExit(f"levels at {corner} printed {len(current)} currents and {len(output)} outputs")
        level = list(range(8))
        axis.plot(level, [float(output[str(k)]) for k in level], "o-", color=STYLE[corner], ms=3, label=corner)
        current_axis.plot(level, [float(current[str(k)]) for k in level], ":", color=STYLE[corner])
    axis.set_xlabel("output level")
    axis.set_ylabel("output power at a -12 dBm input (dBm), solid")
    current_axis.set_ylabel("supply current, no tone (mA), dotted")
    axis.set_title(f"Output levels at 2.44 GHz, level 7's best code ({SOURCE})", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper left")
    save(fig, "levels", run)


# TABLE OF LEVELS
BAND = (2.40e9, 2.48e9)
LEVEL_LINE = re.compile(r"^# level (\d): S21\s+(\S+) dB at its best code (\d+),\s+(\S+) dB at code (\d+);"
                        r" worst over the window S11\s+(\S+), S22\s+(\S+) dB; supply (\S+) mA", re.MULTILINE)
OUTPUT_LINE = re.compile(r"^# level (\d): outputs .* compression (\S+) dB at (\S+) dBm", re.MULTILINE)
WINDOW_LINE = re.compile(r"^# level 7: best code (\d+), codes within \S+ dB \[([\d, ]+)\]", re.MULTILINE)


def level_rows(folder):
    """Each level's figures at one corner, from the levels bench's printed lines.

    The bench prints S22 over level 7's calibrated codes. A level whose own best code lies
    outside them has that code's S22 read from its Touchstone file.
    """
    log = log_of(folder)
    window = WINDOW_LINE.search(log)
    if window is None:
        raise SystemExit(f"{folder}: level 7's best code and window were not printed")
    codes = [int(code) for code in window.group(2).split(",")]
    gains = {int(found[0]): found for found in LEVEL_LINE.findall(log)}
    outputs = {int(found[0]): found for found in OUTPUT_LINE.findall(log)}
    if sorted(gains) != list(range(8)) or sorted(outputs) != list(range(8)):
        raise SystemExit(f"{folder}: levels printed {sorted(gains)} and compression at {sorted(outputs)}")
    rows = {}
    for level in range(8):
        _, _, best, s21, calibrated, _, s22, current = gains[level]
        if int(calibrated) != int(window.group(1)):
            raise SystemExit(f"{folder}: level {level} read at code {calibrated}, not level 7's best")
        worst = float(s22)
        if int(best) not in codes:
            network = sparam.read(folder / f"level{level}_code{best}.s2p")
            worst = max(worst, sparam.worst_db(network, "S22", *BAND))
        rows[level] = {"s21": float(s21), "comp": float(outputs[level][1]), "rated": float(outputs[level][2]),
                       "s22": worst, "idd": float(current)}
    # the printed figures must agree with the rows they feed
    for name, key, digits in (("s22_max_db", "s22", 0.006), ("comp_max_db", "comp", 0.0006)):
        printed = figure_in(log, name)
        if abs(max(row[key] for row in rows.values()) - printed) > digits:
            raise SystemExit(f"{folder}: the worst {key} of the levels differs from {name} = {printed}")
    return rows


def levels_table(spec, run):
    """Markdown table of every level at every corner, from the levels bench's command logs."""
    lines = ["| corner | level | rated output (dBm) | S21 at level 7's best code (dB)"
             " | compression at the rated output (dB) | worst S22, level 7's window and own best code (dB)"
             " | quiescent supply current (mA) |",
             "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        rows = level_rows(spec / "levels" / corner)
        for level in reversed(range(8)):
            row = rows[level]
            # + 0.0 prints level 7's -0 dBm as 0
            lines.append(f"| {corner} | {level} | {row['rated'] + 0.0:.0f} | {row['s21']:.2f} | {row['comp']:.3f}"
                         f" | {row['s22']:.2f} | {row['idd']:.2f} |")
    print("\n".join(lines))


# CALIBRATION TRACE
def calibration(spec, run):
    folder = spec / "selftune" / "tt"
    nodes = ["v(b0)", "v(b1)", "v(b2)", "v(b3)", "v(done)"]
    data = wrdata.read(folder / "selftune.txt", nodes)
    time = data["time"] * 1e6
    vdd = max(data["v(done)"].max(), 1e-3)
    code = sum((data[f"v(b{bit})"] > vdd / 2).astype(int) << bit for bit in range(4))
    # samples taken while a bit is on its edge are dropped
    settled = np.all([np.abs(data[f"v(b{bit})"] - vdd / 2) > 0.4 * vdd for bit in range(4)], axis=0)
    time, code = time[settled], code[settled]
    done = data["v(done)"][settled]
    fig, axis = plt.subplots(figsize=SIZE)
    axis.step(time, code, where="post", color="k", label="bank code")
    done_axis = axis.twinx()
    done_axis.plot(time, done, color="tab:red", lw=1, label="DONE")
    axis.axvline(0.1, color="0.5", lw=0.8)
    axis.set_xlabel("time (us), EN at 0.1 us")
    axis.set_ylabel("bank code")
    axis.set_ylim(-0.5, 15.5)
    done_axis.set_ylabel("DONE (V)", color="tab:red")
    axis.set_title(f"Self-tuning at tt, -12 dBm tone ({SOURCE})", fontsize=9)
    axis.grid(alpha=0.3)
    save(fig, "calibration", run)


# TABLE OF ROWS
VIEWS = {"model": "model", "logic": "RTL on the model", "flow": "routed logic"}


def rows_of(config):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    found = tomllib.loads(config.read_text())
    rows = []
    if "include" in found:
        rows += rows_of(ROOT / found["include"])
    return rows + found.get("spec", [])


def table(spec, run):
    """Markdown table of every row at every corner, from the run's values.csv."""
    path = spec / "values.csv"
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    values = {}
    with path.open() as handle:
        for line in csv.DictReader(handle):
            if line["value"] != "":
                values.setdefault(line["row"], {}).setdefault(line["where"], []).append(float(line["value"]))
    lines = ["| row | unit | " + " | ".join(CORNERS) + " | 10 seeds at tt | limit | view |",
             "|---|---|" + "---|" * (len(CORNERS) + 3)]
    for row in rows_of(ROOT / "signoff" / "parlo.toml"):
        found = values.get(row["name"], {})
        cells = [" / ".join(f"{value:.5g}" for value in found.get(corner, [])) for corner in CORNERS]
        seeds = [value for where, figures in found.items() if where not in CORNERS for value in figures]
        cells.append(f"{min(seeds):.4g} to {max(seeds):.4g}" if seeds else "")
        if not any(cells):
            raise SystemExit(f"row {row['name']} has no figure in {path}")
        bounds = [f">= {row['min']:g}"] if "min" in row else []
        bounds += [f"<= {row['max']:g}"] if "max" in row else []
        limit = " and ".join(bounds)
        if row.get("stretch"):
            limit += " (stretch)"
        view = VIEWS.get(row["figure"].split(".")[0], "extracted IP")
        lines.append(f"| {row['name']} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {limit} | {view} |")
    print("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="datasheet curves from the bench outputs of one signoff run")
    parser.add_argument("--run", required=True, help="commit of the signoff run")
    parser.add_argument("--spec", default=str(ROOT / "build" / "signoff" / "parlo" / "spec"))
    parser.add_argument("--table", action="store_true", help="print the table of rows, draw nothing")
    parser.add_argument("--levels", action="store_true",
                        help="print the table of output levels at every corner, draw nothing")
    options = parser.parse_args()
    spec = Path(options.spec)
    if options.table or options.levels:
        if options.table:
            table(spec, options.run)
        if options.levels:
            levels_table(spec, options.run)
        return
    for plot in (s21_codes, match, power, calibration, levels):
        plot(spec, options.run)


if __name__ == "__main__":
    main()
