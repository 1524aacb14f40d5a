"""Known-answer tests of the crossings' reading and judging (crossings/run.py)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "crossings"))
import run  # noqa: E402

OUT = ("blk_div ss_1v62_m40c_hirc: ratio=0.24, idiv_ua=5.7252, ratio_err_max_pct=2.7821\n"
       "Not a sign-off. Schematic of pump5v_div, pump5v_cmp; runs in build/x/spec\n")


def test_parse_reads_the_line_of_its_bench_and_corner():
    got = run.parse_figures(OUT, "blk_div", "ss_1v62_m40c_hirc")
    assert got == {"ratio": 0.24, "idiv_ua": 5.7252, "ratio_err_max_pct": 2.7821}
    two = "blk_cmp ff: t_dec_2mv_ns=1.5e-01, idd_ua=-3\n" + OUT
    assert run.parse_figures(two, "blk_cmp", "ff")["t_dec_2mv_ns"] == pytest.approx(0.15)
    assert run.parse_figures(two, "blk_cmp", "ff")["idd_ua"] == -3


@pytest.mark.parametrize("text", [
    "",                                                           # nothing printed
    "blk_div tt: ratio=0.24\n",                                   # another corner only
    "blk_div ss_1v62_m40c_hirc: ratio=0.24, idiv_ua=oops\n",      # garbled figure
    "blk_div ss_1v62_m40c_hirc: \n",                              # no figures
])
def test_parse_fails_on_missing_or_garbled(text):
    with pytest.raises(ValueError):
        run.parse_figures(text, "blk_div", "ss_1v62_m40c_hirc")


def test_judge_gives_how_far_off_on_each_side():
    t = {"min": 1.0, "max": 2.0}
    assert run.judge(1.5, t) == (True, 0.0)
    ok, by = run.judge(0.8, t)
    assert not ok and by == pytest.approx(0.2)
    ok, by = run.judge(2.5, t)
    assert not ok and by == pytest.approx(0.5)
    assert run.judge(0.0, {"min": 0.0}) == (True, 0.0)            # a bound is inclusive
    ok, by = run.judge(-0.1, {"min": 0.0})                        # a negative non-overlap
    assert not ok and by == pytest.approx(0.1)
    assert run.judge(None, t) == (False, None)                    # a missing figure fails
    assert run.judge(float("nan"), t) == (False, None)
