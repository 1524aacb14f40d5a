"""Known-answer tests of docs/cost.py."""
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "docs"))
import cost  # noqa: E402


def touch(path, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (when, when))


def test_spans_and_sums(tmp_path):
    touch(tmp_path / "reg" / "tt_iload_0" / "run.sp", 1000)
    touch(tmp_path / "reg" / "tt_iload_0" / "loop.dat", 1100)
    touch(tmp_path / "reg" / "ff_hot_iload_0" / "run.sp", 1000)
    touch(tmp_path / "reg" / "ff_hot_iload_0" / "post.log", 1300)
    touch(tmp_path / "comp" / "tt_s1" / "run.sp", 2000)
    touch(tmp_path / "comp" / "tt_s1" / "run.log", 2040)
    costs = cost.bench_costs(tmp_path)
    assert sorted(costs["reg"]) == [100, 300]
    assert costs["comp"] == [40]
    text = cost.table(costs)
    assert "| `reg` | 2 | 100 to 300 | 400 |" in text
    assert text.splitlines()[-1] == "| all | 3 | | 440 |"


def test_empty_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        cost.bench_costs(tmp_path)
