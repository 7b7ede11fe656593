import argparse
import math
import re
import sys

FIGURES = ("diff_peak_mv", "peaking_ns", "main_peak_mv", "aux_peak_mv", "balance")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal|.*\bfailed!?$)", re.IGNORECASE)


class ReportError(Exception):
    pass


def read_figures(log_text):
    """The pulse figures of one run log. A simulation error or a missing figure stops the report."""
    figures = {}
    for raw in log_text.splitlines():
        line = raw.strip()
        if FAILURE.match(line):
            raise ReportError(f"the simulation failed: {line}")
        match = FIGURE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ReportError(f"unparsed figure: {line}") from None
        if math.isnan(value) or math.isinf(value):
            raise ReportError(f"undefined figure: {line}")
        figures[match.group(1)] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ReportError(f"missing figures: {' '.join(missing)}")
    return figures


def report(figures, corner):
    units = {"diff_peak_mv": "mV", "peaking_ns": "ns", "main_peak_mv": "mV", "aux_peak_mv": "mV", "balance": ""}
    lines = [f"pulse at {corner}"]
    for name in FIGURES:
        lines.append(f"  {name:14s} {figures[name]:10.3f} {units[name]}".rstrip())
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("log")
    parser.add_argument("--corner", required=True)
    arguments = parser.parse_args()
    try:
        with open(arguments.log) as handle:
            text = handle.read()
        print(report(read_figures(text), arguments.corner))
    except (OSError, ReportError) as error:
        print(f"pulse report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
