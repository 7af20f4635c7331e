import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
JOINED = ROOT / "build" / "joined"

# nets between the blocks, with the block ports that they join
NETS = {
    "T": [("outstage", "T"), ("capbank", "T"), ("peakdet", "T")],
    "D1": [("instage", "D1"), ("outstage", "IN")],
    "VG1": [("bias", "VG1"), ("instage", "VG1")],
    "VG2": [("bias", "VG2"), ("outstage", "VG2")],
    "VC1": [("bias", "VC1"), ("instage", "VC1")],
    "VC2": [("bias", "VC2"), ("instage", "VC2"), ("outstage", "VC2")],
    "VDB": [("bias", "VDB"), ("peakdet", "VDB")],
    "VA": [("peakdet", "VA"), ("comparator", "VA")],
    "VB": [("peakdet", "VB"), ("comparator", "VB")],
}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnu]?)", text)
    if not match:
        sys.exit(f"'{text}' is not a capacitance")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def net_capacitance(path):
    """Sum of every capacitor on each net of an extracted netlist, to ground and to other nets."""
    if not path.exists():
        sys.exit(f"{path} is missing: run make extract top-extract")
    totals = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        value = number(fields[3])
        for node in fields[1:3]:
            totals[node.lower()] = totals.get(node.lower(), 0.0) + value
    return totals


def estimates():
    """The strap estimates of ip/parlo.sp, by net."""
    found = {}
    for match in re.finditer(r"^Cw_\w+\s+(?:xcore\.)?(\w+)\s+VSS\s+\{([0-9.]+f)\*straps\}",
                             (ROOT / "ip" / "parlo.sp").read_text(), re.MULTILINE):
        found[match.group(1).upper()] = number(match.group(2))
    return found


def main():
    top = net_capacitance(JOINED / "parlo_core.spice")
    blocks = {}
    guesses = estimates()
    print("| net | estimate (fF) | top cell (fF) | in the blocks (fF) | straps (fF) | straps / estimate |")
    print("|---|---|---|---|---|---|")
    for net, ports in NETS.items():
        inner = 0.0
        for block, port in ports:
            if block not in blocks:
                blocks[block] = net_capacitance(JOINED / f"{block}.spice")
            inner += blocks[block].get(port.lower(), 0.0)
        total = top.get(net.lower())
        if total is None or net not in guesses:
            sys.exit(f"net {net} is missing from the top cell's netlist or from ip/parlo.sp")
        straps = total - inner
        print(f"| {net} | {guesses[net] * 1e15:.1f} | {total * 1e15:.1f} | {inner * 1e15:.1f} | "
              f"{straps * 1e15:.1f} | {straps / guesses[net]:.2f} |")


main()
