"""The top cell's wiring: the extracted top less its extracted leaves, and the committed file kept current."""

import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/wiring"
spec = importlib.util.spec_from_file_location("wiring", ROOT / "layout/wiring.py")
wiring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wiring)


def run(level=None, top=None, leaf=None, tmp_path=None):
    level = level if level is not None else (CASES / "level.spice").read_text()
    top_path = CASES / "top.spice"
    if top is not None:
        top_path = tmp_path / "top.spice"
        top_path.write_text(top)
    leaf_path = CASES / "leaf.spice"
    if leaf is not None:
        leaf_path = tmp_path / "leaf.spice"
        leaf_path.write_text(leaf)
    return wiring.wiring(level, top_path, lambda cell: leaf_path)


def femto(wires):
    return {key: round(value * 1e15, 6) for key, value in wires.items()}


def test_known_wiring():
    nets, wires = run()
    assert nets == ["A", "B", "VSS", "N"]
    assert femto(wires) == {("N", "VSS"): 5.0, ("A", "B"): 1.0, ("B", "VSS"): 0.5}


def test_leaf_order_does_not_matter():
    level = (CASES / "level.spice").read_text()
    left, right = "Xleft A N VSS leaf\n", "Xright N B VSS leaf\n"
    swapped = level.replace(left + right, right + left)
    assert swapped != level
    assert femto(run(level=swapped)[1]) == femto(run()[1])


def test_net_with_less_than_its_leaves_fails(tmp_path):
    top = (CASES / "top.spice").read_text().replace("C8 VSS N 5e-15\n", "").replace("C4 N VSS 2e-15\n", "")
    with pytest.raises(SystemExit, match=r"N -2\.000 fF"):
        run(top=top, tmp_path=tmp_path)


def test_garbled_capacitor_fails(tmp_path):
    top = (CASES / "top.spice").read_text().replace("C9 A B 1e-15", "C9 A B 1e-15 2e-15")
    with pytest.raises(SystemExit, match="unreadable"):
        run(top=top, tmp_path=tmp_path)


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        wiring.wiring((CASES / "level.spice").read_text(), tmp_path / "none.spice", lambda cell: CASES / "leaf.spice")


def test_leaf_connected_to_wrong_number_of_nets_fails():
    level = (CASES / "level.spice").read_text().replace("Xleft A N VSS leaf", "Xleft A N leaf")
    with pytest.raises(SystemExit, match="ports"):
        run(level=level)


def test_committed_wiring_is_current(tmp_path):
    """The committed file equals what the generator writes from today's extractions (make wiring)."""
    signoff = shutil.which("signoff")
    if signoff is None:
        pytest.fail("signoff is not on PATH")
    leaves, _ = wiring.instances(wiring.LEVEL.read_text())
    cells = [cell for _, _, cell in leaves]
    for command in ([signoff, "extract", "signoff/wasabi_pierce.toml", *cells],
                    [signoff, "extract", "signoff/xo_analog.toml", "xo_analog"]):
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
        assert done.returncode == 0, done.stdout + done.stderr
    written = tmp_path / "wiring.spice"
    wiring.main(["wiring.py", str(written)])
    assert written.read_text() == (ROOT / "spice/xo_analog_wiring.spice").read_text()
