import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
COLUMNS = ("row", "where", "value", "unit", "netlist")


class SummaryError(RuntimeError):
    pass


def limits(path):
    """(min, max) of every row of the specification that has samples."""
    rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    return {row["name"]: (row.get("min", -math.inf), row.get("max", math.inf))
            for row in rows if "samples" in row}


def read_samples(path):
    """{row: [values]} of the Monte Carlo samples in signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise SummaryError(f"{path} is missing; run make mc first")
    samples = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise SummaryError(f"{path} has the columns {reader.fieldnames}, expected {', '.join(COLUMNS)}")
        for number, line in enumerate(reader, start=2):
            if SAMPLE.match(line["where"] or "") is None:
                continue
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise SummaryError(f"{path}:{number}: {line['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise SummaryError(f"{path}:{number}: {line['value']!r} is not finite")
            samples.setdefault(line["row"], []).append(value)
    if not samples:
        raise SummaryError(f"{path} holds no sample")
    return samples


def summary(values, low=-math.inf, high=math.inf):
    count = len(values)
    if count < 2:
        raise SummaryError(f"{count} sample; a spread needs two at least")
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    outside = sum(1 for value in values if not low <= value <= high)
    return {"count": count, "mean": mean, "sigma": sigma, "least": min(values), "greatest": max(values),
            "outside": outside}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Spread of the Monte Carlo rows from a signoff values.csv")
    parser.add_argument("values", help="spec/values.csv of a signoff sim with --samples")
    parser.add_argument("--limits", nargs="+", default=["signoff/vco.limits.toml", "signoff/vco.toml"],
                        help="the files whose rows bound the samples, the specification's and the project's")
    args = parser.parse_args(argv)
    try:
        bounds = {}
        for path in args.limits:
            bounds.update(limits(path))
        samples = read_samples(args.values)
        unknown = sorted(set(samples) - set(bounds))
        if unknown:
            raise SummaryError(f"rows {', '.join(unknown)} are not Monte Carlo rows of {' or '.join(args.limits)}")
        print(f"{'row':<18} {'count':>5} {'mean':>10} {'sigma':>10} {'least':>10} {'greatest':>10} {'outside':>7}")
        for name in sorted(samples):
            low, high = bounds[name]
            figures = summary(samples[name], low, high)
            print(f"{name:<18} {figures['count']:>5} {figures['mean']:>10.4g} {figures['sigma']:>10.4g} "
                  f"{figures['least']:>10.4g} {figures['greatest']:>10.4g} {figures['outside']:>7}")
    except (SummaryError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"mc_summary: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
