"""The drawn core's matching, read from its extracted capacitors.

The quadrature needs both VGA gates and both network outputs equally loaded, and word-0 isolation needs each of
them far from sum. Each pair's total capacitance must agree within MAX_PAIR_DIFFERENCE_FF and each net's coupling
to sum stay under MAX_SUM_COUPLING_FF.

    python -m ramvsum.matching [build/extracted/core.spice]
"""
import sys
from collections import defaultdict
from pathlib import Path

PAIRS = (("gate", "xvga_i_gate", "xvga_q_gate"), ("network output", "outi", "outq"))
SUM = "sum"
# about 1% of either total, a tenth of what moves the I-Q angle at the gates by 0.1 degree
MAX_PAIR_DIFFERENCE_FF = 2.0
# 20 fF from a gate to sum costs about 10 dB of word-0 isolation
MAX_SUM_COUPLING_FF = 1.0


class MatchingError(ValueError):
    pass


def capacitors(text):
    """{net: {other net: farads}} from the netlist's two-terminal capacitors."""
    table = defaultdict(lambda: defaultdict(float))
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise MatchingError(f"capacitor line not understood: {line!r}")
        try:
            value = float(words[3])
        except ValueError:
            raise MatchingError(f"capacitor value not a number: {line!r}") from None
        a, b = words[1], words[2]
        table[a][b] += value
        table[b][a] += value
    return table


def check(text):
    """Lines to print and the list of failures."""
    table = capacitors(text)
    lines, failures = [], []
    for what, first, second in PAIRS:
        for net in (first, second):
            if net not in table:
                raise MatchingError(f"net {net} has no capacitance in the netlist")
        totals = [1e15 * sum(table[net].values()) for net in (first, second)]
        difference = abs(totals[0] - totals[1])
        lines.append(f"{what}: {first} {totals[0]:.2f} fF, {second} {totals[1]:.2f} fF, "
                     f"difference {difference:.2f} fF (at most {MAX_PAIR_DIFFERENCE_FF} fF)")
        if difference > MAX_PAIR_DIFFERENCE_FF:
            failures.append(f"{what} capacitances differ by {difference:.2f} fF")
        for net in (first, second):
            coupling = 1e15 * table[net].get(SUM, 0.0)
            lines.append(f"{net} to {SUM}: {coupling:.3f} fF (at most {MAX_SUM_COUPLING_FF} fF)")
            if coupling > MAX_SUM_COUPLING_FF:
                failures.append(f"{net} couples {coupling:.3f} fF to {SUM}")
    return lines, failures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0] if argv else "build/extracted/core.spice")
    if not path.is_file():
        print(f"matching: no extracted netlist {path}", file=sys.stderr)
        return 1
    try:
        lines, failures = check(path.read_text())
    except MatchingError as error:
        print(f"matching: {path}: {error}", file=sys.stderr)
        return 1
    print(f"core matching from {path}")
    for line in lines:
        print(f"  {line}")
    for failure in failures:
        print(f"matching: {failure}")
    print("matching: " + ("FAIL" if failures else "pass"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
