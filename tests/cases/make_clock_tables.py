"""Writes tests/cases/clock_tables_standin.json: made-up clock-code tables for the tests (not
measured). The shared phase code's tables are the ideal interpolator, c x T/64 = c x 15.625 ps,
plus a small made-up nonlinearity with the period of the interpolator's 16 units, unequal between
the two slicers; the fine code's tables are 21 codes of about 7 ps a step, unequal between the
slicers too. Entry 0 of each is 0. Run: python tests/cases/make_clock_tables.py
"""
from __future__ import annotations

import json
import math
from pathlib import Path

OUT = Path(__file__).resolve().parent / "clock_tables_standin.json"


def tables() -> dict:
    step = 1e-9 / 64
    cdly_e = [c * step + 2.0e-12 * math.sin(2 * math.pi * c / 16) for c in range(64)]
    cdly_o = [c * step + 1.5e-12 * (math.sin(2 * math.pi * c / 16 + 1.0) - math.sin(1.0)) for c in range(64)]
    dly_e = [k * 7.0e-12 + 0.3e-12 * math.sin(math.pi * k / 5) for k in range(21)]
    dly_o = [k * 7.6e-12 + 0.2e-12 * (math.sin(math.pi * k / 4 + 0.5) - math.sin(0.5)) for k in range(21)]
    r = lambda v: [round(x, 15) for x in v]          # 0.001 ps
    return {
        "what": ("Made-up clock-code tables for the tests, not measured: t_cdly_e_s[c] = c x 15.625 ps "
                 "+ 2.0 ps x sin(2 pi c / 16), t_cdly_o_s[c] = c x 15.625 ps + 1.5 ps x (sin(2 pi c / 16 "
                 "+ 1) - sin(1)) (the ideal interpolator, T/64 a code, with a small made-up nonlinearity); "
                 "t_dly_e_s[k] = k x 7.0 ps + 0.3 ps x sin(pi k / 5), t_dly_o_s[k] = k x 7.6 ps + 0.2 ps x "
                 "(sin(pi k / 4 + 0.5) - sin(0.5)) (21 fine codes of about 7 ps). Written by "
                 "tests/cases/make_clock_tables.py."),
        "t_cdly_e_s": r(cdly_e), "t_cdly_o_s": r(cdly_o), "t_dly_e_s": r(dly_e), "t_dly_o_s": r(dly_o),
    }


if __name__ == "__main__":
    OUT.write_text(json.dumps(tables(), indent=1) + "\n")
