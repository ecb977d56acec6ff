#-----------------------------------------------------------------------------------------------
# trim_search.py          production trim on the transistor-level macro
#-----------------------------------------------------------------------------------------------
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
    figure("rise_db", r.rise_db)


if __name__ == "__main__":
    main(body)
