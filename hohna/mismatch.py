"""Worst, mean and sigma of figures over the fixed-seed mismatch samples of signoff sim runs,
and the share of samples within each figure's specification limit."""

import argparse
import math
import re
import sys
from pathlib import Path

from hohna.errors import MeasurementError

# A sample's run folder: CASE_sample_N, where CASE is the corner and its `at` values
SAMPLE = re.compile(r"(?P<case>.+)_sample_(?P<n>\d+)")
# "name = value", as the posts print them and the decks echo them
LINE = re.compile(r"\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+)\s*$")


def figure_of(folder, name):
    """The value of `name` in a sample folder's post.log, or else in its run.log."""
    for log in ("post.log", "run.log"):
        path = Path(folder) / log
        if not path.is_file():
            continue
        for line in path.read_text().splitlines():
            match = LINE.match(line)
            if match and match["name"] == name:
                try:
                    value = float(match["value"])
                except ValueError:
                    raise MeasurementError(f"{path}: unreadable {name} '{match['value']}'") from None
                if not math.isfinite(value):
                    raise MeasurementError(f"{path}: {name} is {match['value']}")
                return value
    raise MeasurementError(f"{folder}: no {name} in post.log or run.log")


def samples(bench_folder):
    """{case: [sample folder, ...]} in sample order, from signoff sim's BENCH folder."""
    folder = Path(bench_folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: missing")
    cases = {}
    for path in folder.iterdir():
        match = SAMPLE.fullmatch(path.name)
        if match and path.is_dir():
            cases.setdefault(match["case"], []).append((int(match["n"]), path))
    if not cases:
        raise MeasurementError(f"{folder}: no mismatch samples")
    return {case: [path for _, path in sorted(runs)] for case, runs in sorted(cases.items())}


def statistics(values, bound=None, worst_is="max"):
    """Count, worst, mean, sigma (n - 1) and, with a bound, the share within it."""
    if len(values) < 2:
        raise MeasurementError(f"{len(values)} samples, at least 2 are needed for a sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    worst = max(values) if worst_is == "max" else min(values)
    share = None
    if bound is not None:
        within = [value for value in values if (value <= bound if worst_is == "max" else value >= bound)]
        share = len(within) / len(values)
    return {"n": len(values), "worst": worst, "mean": mean, "sigma": sigma, "share": share}


def parse_figure(text):
    """BENCH:NAME[:max|min[:BOUND]] into (bench, name, worst_is, bound)."""
    parts = text.split(":")
    if len(parts) < 2 or len(parts) > 4 or not all(parts[:2]):
        raise MeasurementError(f"figure '{text}' is not BENCH:NAME[:max|min[:BOUND]]")
    worst_is = parts[2] if len(parts) > 2 else "max"
    if worst_is not in ("max", "min"):
        raise MeasurementError(f"figure '{text}': the worst is max or min, not '{worst_is}'")
    bound = None
    if len(parts) == 4:
        try:
            bound = float(parts[3])
        except ValueError:
            raise MeasurementError(f"figure '{text}': unreadable bound '{parts[3]}'") from None
    return parts[0], parts[1], worst_is, bound


def table(runs, figures, expect):
    """Rows (bench, name, case, statistics) for every case of each figure's bench, from the folder
    that `signoff sim ... BENCH --out RUNS/BENCH` wrote."""
    rows = []
    # a figure listed with two bounds is read from its samples once
    read = {}
    for bench, name, worst_is, bound in figures:
        if (bench, name) not in read:
            cases = samples(Path(runs) / bench / "spec" / bench)
            for case, folders in cases.items():
                if len(folders) != expect:
                    raise MeasurementError(f"{bench} {case}: {len(folders)} samples, {expect} expected")
            read[bench, name] = {case: [figure_of(folder, name) for folder in folders]
                                 for case, folders in cases.items()}
        for case, values in read[bench, name].items():
            stats = statistics(values, bound, worst_is)
            stats["bound"] = bound
            rows.append((bench, name, case, stats))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hohna.mismatch", description=__doc__)
    parser.add_argument("runs", help="folder of the runs, one `signoff sim --out RUNS/BENCH` a bench")
    parser.add_argument("--figure", action="append", required=True,
                        help="BENCH:NAME[:max|min[:BOUND]], worst by max or min, BOUND the limit")
    parser.add_argument("--expect", type=int, required=True, help="samples each case must have")
    args = parser.parse_args(argv)
    try:
        rows = table(args.runs, [parse_figure(text) for text in args.figure], args.expect)
    except MeasurementError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    print(f"{'figure':<16} {'case':<24} {'n':>4} {'worst':>9} {'mean':>9} {'sigma':>8} {'bound':>7} "
          f"{'within':>7}")
    for bench, name, case, stats in rows:
        share = "" if stats["share"] is None else f"{100 * stats['share']:.0f}%"
        bound = "" if stats["bound"] is None else f"{stats['bound']:g}"
        print(f"{name:<16} {case:<24} {stats['n']:>4} {stats['worst']:>9.4g} {stats['mean']:>9.4g} "
              f"{stats['sigma']:>8.3g} {bound:>7} {share:>7}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
