#-----------------------------------------------------------------------------------------------
# wire_budget.py          core's wiring capacitance from its extracted netlist
#-----------------------------------------------------------------------------------------------
import collections
import os
import sys

XNODES = (("x1p", "x1n"), ("x1n", "x1p"), ("x2p", "x2n"), ("x2n", "x2p"))
TAILS = ("ta", "tb")


def couplings(path):
    """Capacitance between each pair of nets, in fF, from the netlist's C lines."""
    pair = collections.defaultdict(float)
    seen = 0
    with open(path) as f:
        for line in f:
            w = line.split()
            if not w or not w[0][:1].upper() == "C":
                continue
            if len(w) < 4:
                raise ValueError(f"unparsed capacitor line: {line.strip()!r}")
            a, b, c = w[1].lower(), w[2].lower(), float(w[3]) * 1e15
            pair[frozenset((a, b))] += c
            seen += 1
    if not seen:
        raise ValueError(f"{path} holds no capacitor: not an extracted netlist")
    return pair


def budget(pair):
    def cap(a, b):
        return pair.get(frozenset((a, b)), 0.0)

    def total(n):
        return sum(c for k, c in pair.items() if n in k and len(k) == 2)

    for net in [x for x, _ in XNODES] + list(TAILS):
        if total(net) == 0.0:
            raise ValueError(f"net {net} has no wiring capacitance: is it in the netlist?")
    out = {}
    for x, partner in XNODES:
        out[f"{x}_ff"] = total(x) + cap(x, partner)       # ground and others, plus twice the partner
    out["x_wire_ff"] = max(out[f"{x}_ff"] for x, _ in XNODES)
    out["x1_x2_ff"] = cap("x1p", "x2p") + cap("x1n", "x2n") + cap("x1p", "x2n") + cap("x1n", "x2p")
    out["x1_x2_uncancelled_ff"] = abs(cap("x1p", "x2p") + cap("x1n", "x2n")
                                      - cap("x1p", "x2n") - cap("x1n", "x2p"))
    for t in TAILS:
        out[f"{t}_ff"] = total(t)
    out["tail_wire_ff"] = max(out[f"{t}_ff"] for t in TAILS)
    return out


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_NETLIST", "")
    try:
        figures = budget(couplings(path))
    except (OSError, ValueError) as e:
        print(f"wire_budget: {e}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
