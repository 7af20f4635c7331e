import json
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from common import corner, decision_offset, figure

# CELLS AND NETS
# Every device of the comparator and the detector is moved. The comparator's tail, clock
# inverter and the detector's follower and reset are shared by both paths, so their terms
# show how far the table's numerical floor reaches.
CELLS = ("comparator", "peakdet")
HELD = ("va", "vb")
# the comparator's inner nets, for the wiring sensitivity
PROBED = ("x", "oa")
PROBE_FARADS = 1e-15
# comparator devices that cannot reach VA or VB while CA and CB sample
SAMPLING_FREE = re.compile(r"^x(?!m1$|m2$)", re.IGNORECASE)

MOS = re.compile(r"^(?P<name>X\S+)\s+(?P<d>\S+)\s+(?P<g>\S+)\s+(?P<s>\S+)\s+(?P<b>\S+)\s+"
                 r"(?P<model>sg13_lv_(?P<kind>nmos|pmos))\s+(?P<rest>.*)$", re.IGNORECASE)
CMIM = re.compile(r"^(?P<name>X\S+)\s+(?P<plus>\S+)\s+(?P<minus>\S+)\s+cap_cmim\s+(?P<rest>.*)$",
                  re.IGNORECASE)
VALUE = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)"
UNITS = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3}


def number(text):
    match = re.fullmatch(VALUE, text)
    if match is None or match.group(2).lower() not in UNITS:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def parameter(rest, key):
    match = re.search(rf"(?:^|\s){key}=(\S+)", rest)
    if match is None:
        raise ValueError(f"no {key} in {rest!r}")
    return number(match.group(1))


def replaced(rest, key, value):
    return re.sub(rf"(^|\s){key}=\S+", rf"\g<1>{key}={value:.6e}", rest, count=1)


# KIT FILES
def kit_models(header):
    match = re.search(r"^\.lib\s+(\S+)/cornerMOSlv\.lib\s", Path(header).read_text(), re.MULTILINE)
    if match is None:
        sys.exit("the header names no cornerMOSlv.lib")
    return Path(match.group(1))


def kit_sigmas(models):
    """One-sigma mismatch of sg13_lv MOS and of the cmim's area, from the kit's mismatch files."""
    text = (models / "sg13g2_moslv_mismatch.lib").read_text()
    sigmas = {}
    for kind in ("nmos", "pmos"):
        for key in ("delvto", "factuo", "dl", "dw"):
            found = re.search(rf"^\.param\s+sg13g2_lv_{kind}_{key}_mm\s*=\s*(\S+)", text, re.MULTILINE)
            if found is None:
                sys.exit(f"sg13g2_lv_{kind}_{key}_mm is not in the kit's mismatch file")
            sigmas[kind, key] = float(found.group(1))
    text = (models / "capacitors_mod_mismatch.lib").read_text()
    found = re.search(r"^\.param\s+cap_carea_mm='agauss\(1,\s*(\S+?),", text, re.MULTILINE)
    if found is None:
        sys.exit("cap_carea_mm is not in the kit's capacitor mismatch file")
    sigmas["cmim", "area"] = float(found.group(1))
    return sigmas


def analysis_models(models):
    """The kit's sg13_lv subcircuits renamed *_moved, with delvto and factuo as parameters.

    The kit's own subcircuits fix delvto = 0 and factuo = 1 on the PSP device. This copy
    is written into the run folder only.
    """
    text = (models / "sg13g2_moslv_mod.lib").read_text()
    blocks = []
    for kind in ("nmos", "pmos"):
        found = re.search(rf"^\.subckt sg13_lv_{kind} .*?^\.ends.*?$", text, re.MULTILINE | re.DOTALL)
        if found is None:
            sys.exit(f"sg13_lv_{kind} is not in the kit's model file")
        block = found.group(0)
        block = block.replace(f".subckt sg13_lv_{kind} d g s b", f".subckt sg13_lv_{kind}_moved d g s b", 1)
        block = re.sub(r"^(\+ w=0\.35u .*)$", r"\1 dvth=0 fuo=1", block, count=1, flags=re.MULTILINE)
        block = re.sub(r"^(\.include\s+)(\S+)", lambda hit: hit.group(1) + str(models / hit.group(2)),
                       block, flags=re.MULTILINE)
        thresholds = block.count("delvto=0")
        mobilities = block.count("factuo=1")
        if "dvth=0 fuo=1" not in block or thresholds == 0 or thresholds != mobilities:
            sys.exit(f"the kit's sg13_lv_{kind} no longer has the expected delvto and factuo lines")
        block = block.replace("delvto=0", "delvto=dvth").replace("factuo=1", "factuo=fuo")
        blocks.append(block)
    return "\n\n".join(blocks) + "\n"


# MOVES
def moves(netlist, sigmas):
    """(label, cell, line index, new line, sampling) for every one-sigma move."""
    lines = netlist.splitlines()
    found = []
    cell = None
    for index, line in enumerate(lines):
        head = line.split()
        if head and head[0].lower() == ".subckt":
            cell = head[1].lower()
            continue
        if head and head[0].lower() == ".ends":
            cell = None
            continue
        if cell not in CELLS:
            continue
        mos = MOS.match(line)
        if mos:
            nets = {mos.group(key).lower() for key in "dgs"}
            if len(nets) == 1:
                continue  # dummy
            kind, rest = mos.group("kind").lower(), mos.group("rest")
            width, length = parameter(rest, "w"), parameter(rest, "l")
            area = width * length * 1e12
            base = f"{mos.group('name')} {mos.group('d')} {mos.group('g')} {mos.group('s')} {mos.group('b')}"
            sampling = not (cell == "comparator" and SAMPLING_FREE.match(mos.group("name")))
            name = f"{cell}.{mos.group('name')}"
            found += [
                (f"{name} vth", cell, index, sampling,
                 f"{base} sg13_lv_{kind}_moved {rest} dvth={sigmas[kind, 'delvto'] / math.sqrt(area):.6e}"),
                (f"{name} mobility", cell, index, sampling,
                 f"{base} sg13_lv_{kind}_moved {rest} fuo={1 + sigmas[kind, 'factuo'] / math.sqrt(area):.8f}"),
                (f"{name} length", cell, index, sampling,
                 f"{base} {mos.group('model')} {replaced(rest, 'l', length + sigmas[kind, 'dl'])}"),
                (f"{name} width", cell, index, sampling,
                 f"{base} {mos.group('model')} {replaced(rest, 'w', width + sigmas[kind, 'dw'])}"),
            ]
            continue
        cmim = CMIM.match(line)
        if cmim and cmim.group("plus").lower() in HELD:
            rest = cmim.group("rest")
            width, length = parameter(rest, "w"), parameter(rest, "l")
            relative = sigmas["cmim", "area"] / math.sqrt(width * length * 1e12)
            side = math.sqrt(1 + relative)
            rest = replaced(replaced(rest, "w", width * side), "l", length * side)
            found.append((f"{cell}.{cmim.group('name')} area ({cmim.group('plus')})", cell, index, True,
                          f"{cmim.group('name')} {cmim.group('plus')} {cmim.group('minus')} cap_cmim {rest}"))
    return found


def probes(netlist):
    """(label, cell, line index, added line) for 1 fF to VSS on each probed comparator net."""
    lines = netlist.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.lower().startswith(".subckt comparator ")), None)
    if start is None:
        sys.exit("no comparator subcircuit in the netlist")
    return [(f"1 fF at {net.upper()}", "comparator", start, False,
             f"{lines[start]}\nCprobe_{net} {net} VSS {PROBE_FARADS:g}") for net in PROBED]


# RUNS
def one(job):
    label, folder, netlist, sampled = job
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    path.write_text(netlist)
    setting = dict(SETTING, dir=folder, netlist=str(path))
    try:
        found = decision_offset(setting, name="offset", sampled=sampled)
    except (SystemExit, ValueError, OSError) as error:
        return label, None, str(error)
    return label, found, None


def folder_name(label):
    return re.sub(r"[^A-Za-z0-9]+", "_", label).strip("_")


SETTING = corner()


def main():
    models = kit_models(SETTING["header"])
    sigmas = kit_sigmas(models)
    netlist = Path(SETTING["netlist"]).read_text()
    library = SETTING["dir"] / "moved_models.lib"
    library.write_text(analysis_models(models))
    workers = int(os.environ.get("OFFSET_BUDGET_JOBS", "1"))
    # A pattern here keeps only the terms whose label matches it, while sizing. Such a
    # table is partial, so it prints no predicted sigma.
    only = os.environ.get("OFFSET_BUDGET_ONLY")

    nominal = decision_offset(SETTING, name="nominal")
    print(f"# nominal: F {1e3 * nominal['flip']:.4f} mV, S {1e3 * nominal['residual']:.4f} mV, "
          f"F - S {1e3 * nominal['signed']:.4f} mV")

    # a netlist read wrongly would give a short table and a small sigma
    found = moves(netlist, sigmas)
    labels = {label for label, *_ in found}
    needed = {f"{device} {term}" for device in ("comparator.XM1", "comparator.XM2", "peakdet.XSA", "peakdet.XSB")
              for term in ("vth", "mobility", "length", "width")}
    cmims = [label for label in labels if " area " in label]
    if not needed <= labels or len(cmims) != 4:
        sys.exit(f"the netlist gave {len(found)} moves, without {sorted(needed - labels)} "
                 f"or with {len(cmims)} cmims on VA and VB in place of 4")

    lines = netlist.splitlines()
    jobs = []
    for label, cell, index, sampling, line in found + probes(netlist):
        if only and not re.search(only, label) and not label.startswith("1 fF"):
            continue
        changed = list(lines)
        changed[index] = line
        text = f".include {library}\n" + "\n".join(changed) + "\n"
        jobs.append((label, SETTING["dir"] / "moves" / folder_name(label), text,
                     None if sampling else nominal))
    print(f"# {len(jobs)} runs on {workers} workers")
    with ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, jobs))
    failed = [(label, error) for label, _, error in results if error]
    if failed:
        for label, error in failed:
            print(f"# {label}: {error}", file=sys.stderr)
        sys.exit(f"{len(failed)} of {len(results)} runs failed")

    terms = {label: found["signed"] - nominal["signed"] for label, found, _ in results}
    sensitivity = {net: terms.pop(f"1 fF at {net.upper()}") / PROBE_FARADS for net in PROBED}
    table = sorted(terms.items(), key=lambda item: -abs(item[1]))
    predicted = math.sqrt(sum(term ** 2 for term in terms.values()))
    print("# term (one sigma), shift of F - S in mV, share of the variance")
    for label, term in table:
        print(f"# {label:32s} {1e3 * term:+9.4f}  {100 * term ** 2 / predicted ** 2:5.1f}%")
    (SETTING["dir"] / "budget.json").write_text(json.dumps({
        "partial": bool(only),
        "nominal_mv": 1e3 * nominal["signed"],
        "terms_mv": {label: 1e3 * term for label, term in table},
        "sensitivity_mv_per_ff": {net: 1e3 * value * 1e-15 for net, value in sensitivity.items()},
    }, indent=1) + "\n")
    figure("nominal_mv", 1e3 * nominal["signed"])
    figure("partial_sigma_mv" if only else "sigma_mv", 1e3 * predicted)
    for net, value in sensitivity.items():
        figure(f"{net}_mv_per_ff", 1e3 * value * 1e-15)


if __name__ == "__main__":
    main()
