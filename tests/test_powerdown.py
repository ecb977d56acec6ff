#-----------------------------------------------------------------------------------------------
# test_powerdown.py       the power-down bench's readers: raw state, node sets, wake-up time
#-----------------------------------------------------------------------------------------------
import math
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import powerdown as pdb  # noqa: E402
from tsura_bench import SimError  # noqa: E402


def raw_bytes(names, types, rows, flags="real"):
    head = ["Title: test", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{k}\t{n}\t{t}" for k, (n, t) in enumerate(zip(names, types))]
    body = b"".join(struct.pack("<%dd" % len(r), *r) for r in rows)
    return ("\n".join(head) + "\nBinary:\n").encode() + body


NODES = [f"xdut.n{k}" for k in range(24)]


def write_state(tmp_path, extra=()):
    names = ["time", *NODES, "xdut.xcore.xa_xq1.qnpn13g2#bi", "vdd", "vdd#branch", *extra]
    types = ["time", *["voltage"] * len(NODES), "voltage", "voltage", "current", *["voltage"] * len(extra)]
    rows = [[0.0, *[0.0] * (len(names) - 1)], [1e-6, *[0.1 * k for k in range(1, len(names))]]]
    p = tmp_path / "state.raw"
    p.write_bytes(raw_bytes(names, types, rows))
    return p


def test_raw_state_and_nodeset(tmp_path):
    raw = pdb.read_raw(write_state(tmp_path))
    assert raw["xdut.n3"][0] == "voltage"
    assert raw["xdut.n3"][1][-1] == pytest.approx(0.4)
    lines = pdb.end_nodeset(raw)
    text = " ".join(lines)
    assert lines[0].startswith(".nodeset ") and all(x.startswith("+ ") for x in lines[1:])
    assert "v(xdut.n0)=0.1 " in text + " " and "v(xdut.n23)=2.4" in text
    assert "#" not in text and "v(vdd)" not in text           # inner nodes and sources left out
    assert text.count("v(") == len(NODES)


def test_raw_file_faults(tmp_path):
    p = write_state(tmp_path)
    data = p.read_bytes()
    p.write_bytes(data[:-8])
    with pytest.raises(SimError, match="bytes"):
        pdb.read_raw(p)
    p.write_bytes(raw_bytes(["time", "a"], ["time", "voltage"], [[0, 0]], flags="complex"))
    with pytest.raises(SimError, match="complex"):
        pdb.read_raw(p)
    p.write_bytes(b"Title: no data\n")
    with pytest.raises(SimError, match="not a binary raw"):
        pdb.read_raw(p)
    with pytest.raises(SimError, match="was not written"):
        pdb.read_raw(tmp_path / "missing.raw")


def test_nodeset_needs_a_state(tmp_path):
    names, types = ["time", "a", "b"], ["time", "voltage", "voltage"]
    p = tmp_path / "small.raw"
    p.write_bytes(raw_bytes(names, types, [[0, 1, 2]]))
    with pytest.raises(SimError, match="only 2 node voltages"):
        pdb.end_nodeset(pdb.read_raw(p))


def watch_file(tmp_path, t, cols):
    p = tmp_path / "watch.txt"
    lines = ["time v(pd) ref f1 f2 f3 f4"]
    for k, tk in enumerate(t):
        lines.append(" ".join(f"{x:.9g}" for x in [tk, 0.0, *[c[k] for c in cols]]))
    p.write_text("\n".join(lines) + "\n")
    return p


def test_wake_time(tmp_path):
    t = np.linspace(0, 2e-6, 2001)
    tedge = 20e-9
    ref = 0.077 * (1 - np.exp(-np.maximum(t - tedge, 0) / 20e-9))           # 1 % at 92 ns after the edge
    feeds = [-50e-6 * (1 - np.exp(-np.maximum(t - tedge, 0) / tau)) for tau in (50e-9, 100e-9, 80e-9, 60e-9)]
    finals = [0.077, -50e-6, -50e-6, -50e-6, -50e-6]
    wake, which, ends = pdb.wake_time(watch_file(tmp_path, t, [ref, *feeds]), finals, tedge)
    assert which == "collector x1n"
    assert wake == pytest.approx(100e-9 * math.log(100), abs=2e-9)
    assert max(abs(e) for e in ends) < 1e-6


def test_wake_time_not_settled(tmp_path):
    t = np.linspace(0, 2e-6, 201)
    ref = np.full_like(t, 0.077)
    feeds = [np.full_like(t, -50e-6)] * 3 + [np.full_like(t, -45e-6)]       # 10 % short at the end
    finals = [0.077, -50e-6, -50e-6, -50e-6, -50e-6]
    wake, which, ends = pdb.wake_time(watch_file(tmp_path, t, [ref, *feeds]), finals, 20e-9)
    assert math.isinf(wake) and which == "collector x2n"
    assert ends[-1] == pytest.approx(-0.1)


def test_wake_time_columns(tmp_path):
    p = tmp_path / "watch.txt"
    p.write_text("time v(pd) ref\n0 0 1\n1e-6 0 1\n")
    with pytest.raises(SimError, match="columns"):
        pdb.wake_time(p, [1, 1, 1, 1, 1], 0.0)
