"""With no PDK at PDK_ROOT, or a kit we do not know, the tests fail with the word nokit."""
import os
import subprocess

from conftest import TOP


def _make_kit(pdk_root, pdk="sky130A", tmp=None):
    env = dict(os.environ, PDK_ROOT=str(pdk_root), PDK=pdk, BUILD=str(tmp / "build"))
    return subprocess.run(["make", "--no-print-directory", "-C", str(TOP), "kit", f"BUILD={tmp / 'build'}"],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=env)


def test_known_kit_passes(tmp_path):
    r = _make_kit(os.environ.get("PDK_ROOT", "/opt/pdk"), tmp=tmp_path)
    assert r.returncode == 0, r.stdout
    assert "nokit" not in r.stdout


def test_missing_pdk_root_says_nokit(tmp_path):
    r = _make_kit(tmp_path / "nothing-here", tmp=tmp_path)
    assert r.returncode != 0 and "nokit" in r.stdout


def test_unknown_kit_says_nokit(tmp_path):
    # a folder that looks like a kit root but holds no kit we know; then a kit name we do not know (the
    # made-up name nokit: no real kit is named here)
    fake = tmp_path / "pdk"
    (fake / "sky130A" / "libs.tech" / "magic").mkdir(parents=True)
    (fake / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc").write_text("# not a kit\n")
    r = _make_kit(fake, tmp=tmp_path)
    assert r.returncode != 0 and "nokit" in r.stdout
    r = _make_kit(os.environ.get("PDK_ROOT", "/opt/pdk"), pdk="nokit", tmp=tmp_path)
    assert r.returncode != 0 and "nokit" in r.stdout
