#-----------------------------------------------------------------------------------------------
# terminations.py         kick decay with the ports open, shorted or reactive
#-----------------------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kick  # noqa: E402
from tsura_bench import PORT_LOADS, SimError, figure, log, macro_deck, main, trimmed  # noqa: E402

# Each side of a port to ground.  A node with a capacitor alone would have no DC path: 1 Gohm
# gives it one (1 nS against 14 mS of 150 fF at 15 GHz).
KINDS = {
    "open":  ["R{n} {node} 0 1meg"],
    "short": ["R{n} {node} 0 1"],
    "c150f": ["C{n} {node} 0 150f", "R{n} {node} 0 1g"],
    "l1n":   ["L{n} {node} 0 1n"],
}
PORTS = {"in": ("inp", "inn"), "out": ("outp", "outn")}
KICK_AMPS = 20e-6           # across x1p/x1n: 0.4 fC, a few mV on the node
KICK_WIDTH = 20e-12


def cases(port: str):
    """(name, terminated ports) of one bench: each kind at one port, or at both together."""
    if port not in ("in", "out", "both"):
        raise SimError(f"usage: terminations.py --port in|out|both, not {port!r}")
    ports = ("in", "out") if port == "both" else (port,)
    return [(f"{'both' if port == 'both' else port} {kind}", {p: kind for p in ports}) for kind in KINDS]


def loads(terminated) -> list:
    """The four port resistors of the benches, with the terminated ports' sides replaced."""
    out = []
    kept = {"in": PORT_LOADS[:2], "out": PORT_LOADS[2:]}
    for port, nodes in PORTS.items():
        if port not in terminated:
            out += kept[port]
            continue
        for node in nodes:
            out += [line.format(n=f"t{node}", node=node) for line in KINDS[terminated[port]]]
    return out


def deck(code: int, terminated, run: str) -> str:
    tk, tw = kick.KICK_AT, KICK_WIDTH
    edge = 2e-12
    pulse = (f"pwl(0 0 {tk:g} 0 {tk + edge:g} {KICK_AMPS:g} {tk + tw:g} {KICK_AMPS:g} "
             f"{tk + tw + edge:g} 0)")
    ports = ["Vsp sp 0 dc 0", "Vsn sn 0 dc 0",
             "* the kick: a current pulse into x1p, out of x1n",
             f"Ikick xdut.x1n xdut.x1p dc 0 {pulse}"]
    return macro_deck(f"Tsura kick at code {code} with terminations {terminated}, {run} run", ports,
                      kick.transient(run),
                      code=code, loads=loads(terminated))


def kick_case(code: int, name: str, terminated) -> kick.Kick:
    """One case: the worse resonator's late over early amplitude, in dB, and the ring."""
    tag = "kick_" + name.replace(" ", "_")
    records, _ = kick.run_both(lambda run: deck(code, terminated, run), tag)
    return kick.judge_records(records, f"{name}, ")


def body(args):
    if len(args) != 2 or args[0] != "--port":
        raise SimError(f"usage: terminations.py --port in|out|both, not {list(args)}")
    todo = cases(args[1])
    _, r = trimmed()
    code = min(r.code + 2, 31)
    log(f"trimmed code {r.code}; kicking code {code} across x1p/x1n")
    results = []
    for name, terminated in todo:
        k = kick_case(code, name, terminated)
        log(f"  {name}: late over early {k.decay_db:+.2f} dB")
        results.append((k.decay_db, name, k.ring))
    worst, worst_name, _ = max(results, key=lambda r: r[0])
    log(f"worst case: {worst_name}, {worst:+.2f} dB")
    figure("code", r.code)
    for d, name, ring in results:
        kind = name.split()[1]
        figure(f"decay_{kind}_db", d)
        kick.ring_figures(ring, f"_{kind}")
    figure("decay_db", worst)


if __name__ == "__main__":
    main(lambda: body(sys.argv[1:]))
