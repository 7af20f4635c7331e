import json
import math
import re
import sys
from pathlib import Path

# The table predicts the spread, so it must lie within 25% of the seeds' sigma, and the
# seeds' mean within 0.5 mV of the offset without mismatch.
AGREEMENT = 0.25
MEAN_MV = 0.5
SEEDS = 40
SIGNED = re.compile(r"^signed_mv = (\S+)\s*$", re.MULTILINE)


def signed(folder):
    log = folder / "command.log"
    if not log.is_file():
        raise ValueError(f"{log} is missing")
    found = SIGNED.findall(log.read_text())
    if len(found) != 1:
        raise ValueError(f"{log}: {len(found)} signed_mv lines")
    value = float(found[0])
    if not math.isfinite(value):
        raise ValueError(f"{log}: signed_mv is not finite")
    return value


def main(root):
    root = Path(root)
    budget = json.loads((root / "table/spec/offset_budget/tt/budget.json").read_text())
    if budget["partial"]:
        raise ValueError("the table was run on part of the terms (OFFSET_BUDGET_ONLY)")
    runs = root / "seeds/spec/offset"
    samples = sorted(runs.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(samples) != SEEDS:
        raise ValueError(f"{len(samples)} seed runs in {runs}, {SEEDS} expected")
    systematic = signed(runs / "tt")
    seeds = [signed(folder) for folder in samples]

    terms = budget["terms_mv"]
    predicted = math.sqrt(sum(term ** 2 for term in terms.values()))
    count = len(seeds)
    mean = sum(seeds) / count
    spread = math.sqrt(sum((seed - mean) ** 2 for seed in seeds) / (count - 1))
    about = math.sqrt(sum((seed - systematic) ** 2 for seed in seeds) / count)

    print("| term (one sigma) | F - S (mV) | share of the variance |")
    print("|---|---|---|")
    for label, term in terms.items():
        print(f"| {label} | {term:+.4f} | {100 * term ** 2 / predicted ** 2:.1f}% |")
    print()
    for net, value in budget["sensitivity_mv_per_ff"].items():
        print(f"F - S moves {value:.3f} mV for 1 fF at {net.upper()}, "
              f"so 0.25 mV is {0.25 / abs(value):.3f} fF")
    print(f"predicted sigma {predicted:.3f} mV from {len(terms)} terms, nominal {budget['nominal_mv']:.4f} mV")
    print(f"{count} seeds: mean {mean:.3f} mV, sigma {spread:.3f} mV about the mean, "
          f"{about:.3f} mV about the offset without mismatch ({systematic:.4f} mV), "
          f"worst {max(seeds, key=abs):+.3f} mV")
    print("seeds " + " ".join(f"{seed:+.3f}" for seed in seeds))

    missed = []
    if abs(predicted - about) > AGREEMENT * about:
        missed.append(f"the prediction is {100 * (predicted / about - 1):+.0f}% off the seeds' sigma")
    if abs(mean - systematic) > MEAN_MV:
        missed.append(f"the seeds' mean lies {mean - systematic:+.3f} mV from the offset without mismatch")
    if missed:
        print("a term is missing from the table: " + "; ".join(missed))
        return 1
    print("the table agrees with the seeds")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: offset_summary.py FOLDER")
    try:
        sys.exit(main(sys.argv[1]))
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"offset summary: {error}")
