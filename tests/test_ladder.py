import subprocess
import sys

import pytest

sys.path.insert(0, "cells")
import ladder  # noqa: E402


def test_cell_holds_the_typed_out_ladder():
    subprocess.run([sys.executable, "cells/ladder.py", "--check"], check=True)


def test_each_half_holds_at_least_20_pf():
    assert ladder.half_pf() >= 20


def test_taps_divide_by_three():
    units = [section[3] for section in ladder.SECTIONS]
    assert units == [17, 34, 34, 17]


def test_missing_markers_fail():
    with pytest.raises(SystemExit, match="markers"):
        ladder.rewritten("* a cell with no ladder\n")
