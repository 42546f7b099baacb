"""The committed library-level views equal a fresh build of them, and hold every listed cell."""
import re

import pytest

from conftest import BUILD, CELLS, TOP, make
from test_liberty import corners


def test_site_lef_equals_build():
    make(str(BUILD / "views" / "relay_shift.tlef"))
    built = (BUILD / "views" / "relay_shift.tlef").read_text()
    assert (TOP / "views" / "relay_shift.tlef").read_text() == built
    assert "SIZE 0.46 BY 5.44 ;" in built


@pytest.mark.parametrize("cell", CELLS)
def test_committed_views_hold_cell(cell):
    """Every committed Liberty, the Verilog and the datasheet page hold the cell (`make views` writes them)."""
    for corner in corners():
        lib = (TOP / "views" / f"relay_shift__{corner}.lib").read_text()
        assert re.search(r'cell \("?%s"?\)' % cell, lib), f"{cell} not in relay_shift__{corner}.lib"
    assert re.search(r"\bmodule %s\b" % cell, (TOP / "views" / "relay_shift.v").read_text())
    assert (TOP / "cells" / cell.split("_")[0] / f"{cell}.datasheet.md").exists()
