"""Model IIP3 against the transistor two-tone record, corner by corner."""

import argparse
import sys
from pathlib import Path

from hohna.errors import MeasurementError


def record_figures(path, bench):
    """{corner: {figure: value}} from the lines that make's record targets write."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    corners = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith(f"{bench} "):
            continue
        head, _, body = line.partition(":")
        corner = head.split()[1] if len(head.split()) == 2 else None
        if corner is None or corner in corners:
            raise MeasurementError(f"{path}:{number}: no single corner in '{head}'")
        figures = {}
        for item in body.split(","):
            # a figure without "=" leaves an empty value, which float() refuses too
            name, _, value = item.strip().partition("=")
            try:
                figures[name] = float(value)
            except ValueError:
                raise MeasurementError(f"{path}:{number}: unreadable figure '{item.strip()}'") \
                    from None
        corners[corner] = figures
    if not corners:
        raise MeasurementError(f"{path}: no {bench} line")
    return corners


def iip3_errors(model_path, twotone_path):
    """(corner, model IIP3, transistor IIP3, error) at every corner of the two-tone record."""
    model = record_figures(model_path, "model")
    twotone = record_figures(twotone_path, "twotone")
    rows = []
    for corner, figures in twotone.items():
        if corner not in model:
            raise MeasurementError(f"{model_path}: no model line at {corner}")
        if "iip3_dbm" not in model[corner] or "iip3_dbm" not in figures:
            raise MeasurementError(f"no iip3_dbm at {corner}")
        rows.append((corner, model[corner]["iip3_dbm"], figures["iip3_dbm"],
                     model[corner]["iip3_dbm"] - figures["iip3_dbm"]))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hohna.records", description=__doc__)
    parser.add_argument("model", help="record of the model bench")
    parser.add_argument("twotone", help="record of the two-tone bench")
    args = parser.parse_args(argv)
    try:
        rows = iip3_errors(args.model, args.twotone)
    except MeasurementError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    print(f"# Written by python3 -m hohna.records in make record-model: model IIP3 against "
          f"the transistors' two-tone IIP3, from {args.model} and {args.twotone}")
    print(f"{'corner':<10} {'model_dbm':>10} {'twotone_dbm':>12} {'error_db':>9}")
    for corner, model_iip3, transistor_iip3, error in rows:
        print(f"{corner:<10} {model_iip3:>10.2f} {transistor_iip3:>12.2f} {error:>9.2f}")
    worst = max(rows, key=lambda row: abs(row[3]))
    print(f"largest error {abs(worst[3]):.2f} dB at {worst[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
