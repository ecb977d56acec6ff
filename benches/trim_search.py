"""Bench trim (command): the production trim on the transistor-level macro, at one corner.

One ngspice run sweeps all 32 codes (alterparam, reset, AC 5 to 35 GHz) and writes each code's raw
S21 with wrdata; Python computes each code's band (f0, |S21| at f0, FBW, rejection at 30 GHz) and
runs the trim procedure of trim/procedure.py.  Prints the trimmed code's figures for the
specification's rows 1 to 4 and the trim step:
    code, f0_ghz, s21_db, fbw_pct, rej30_db, step_db
A failed trim (no code reaching -1 dB, code 0 already above it, a missing band up to crossing + 1)
prints no figures and exits 1 with the reason: rows 1 to 4 then fail.  The per-code table is left
in the run folder as sweep.txt.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tsura_bench import figure, log, main, trimmed  # noqa: E402


def body():
    bands, r = trimmed()
    b = bands[r.code]
    log(f"trimmed code {r.code} (crossing {r.crossing})")
    figure("code", r.code)
    figure("f0_ghz", b.f0_ghz)
    figure("s21_db", b.gain_db)
    figure("fbw_pct", b.fbw_pct)
    figure("rej30_db", b.rej30_db)
    figure("step_db", r.step_db)


if __name__ == "__main__":
    main(body)
