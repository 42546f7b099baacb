"""The committed library-level views equal a fresh build of them."""
from conftest import BUILD, TOP, make


def test_site_lef_equals_build():
    make(str(BUILD / "views" / "relay_shift.tlef"))
    built = (BUILD / "views" / "relay_shift.tlef").read_text()
    assert (TOP / "views" / "relay_shift.tlef").read_text() == built
    assert "SIZE 0.46 BY 5.44 ;" in built
