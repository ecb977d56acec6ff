#-----------------------------------------------------------------------------------------------
# trim_once.py            the code trimmed at 27 C, 1.2 V, at each corner
#-----------------------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kick  # noqa: E402
from tsura_bench import (SimError, TrimError, figure, header_at, log, main, run_trim,  # noqa: E402
                         trim_sweep, trim_sweep_under)

TRIM_TEMP = 27.0            # production trims each part once, here
TRIM_VDD = 1.2


def trimmed_code(bands, where: str) -> int:
    try:
        return run_trim(bands).code
    except TrimError as e:
        raise SimError(f"the trim at {where} failed: {e}")


def decay_at(code: int) -> float:
    """decay_db of the kick at one code, at the corner's own supply and temperature."""
    return kick.kick_run(code).decay_db


def body():
    head = header_at(TRIM_TEMP, TRIM_VDD, "header_trim")
    bands_once, _ = trim_sweep_under(head, "trim_27c")
    once = trimmed_code(bands_once, f"{TRIM_TEMP:g} C and {TRIM_VDD:g} V")
    log(f"trimmed at {TRIM_TEMP:g} C and {TRIM_VDD:g} V: code {once}")

    bands_own, _ = trim_sweep()
    own = trimmed_code(bands_own, "the corner's own supply and temperature")
    log(f"trimmed at the corner's own conditions: code {own}")

    b = bands_own[once]
    if b is None:
        raise SimError(f"code {once} has no whole band at the corner's own conditions")
    kicked = min(once + 2, 31)
    log(f"kicking code {kicked} at the corner's own conditions")
    decay = decay_at(kicked)

    figure("code_once", once)
    figure("code_own", own)
    figure("distance", once - own)
    figure("s21_db", b.gain_db)
    figure("f0_ghz", b.f0_ghz)
    figure("fbw_pct", b.fbw_pct)
    figure("decay_db", decay)


if __name__ == "__main__":
    main(body)
