"""The committed schematics and device lists are what their generators type out."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "cells/src").glob("*.cell"))


def test_every_leaf_has_a_source():
    names = {path.stem for path in SOURCES}
    assert names == {"xo_core", "gm_dac", "bias_gen", "peak_detector", "hyst_comparator", "clock_squarer"}


@pytest.mark.parametrize("source", SOURCES, ids=lambda path: path.stem)
def test_schematic_is_fresh(source, tmp_path):
    (tmp_path / "src").mkdir()
    copy = tmp_path / "src" / source.name
    copy.write_text(source.read_text())
    subprocess.run([sys.executable, str(ROOT / "cells/draw_schematic.py"), str(copy)], check=True)
    assert (tmp_path / f"{source.stem}.sch").read_text() == (ROOT / "cells" / f"{source.stem}.sch").read_text()


def test_dac_list_is_fresh():
    typed = subprocess.run([sys.executable, str(ROOT / "cells/src/gm_dac.py")], check=True, capture_output=True, text=True).stdout
    assert typed == (ROOT / "cells/src/gm_dac.cell").read_text()


def test_generator_refuses_a_garbled_line(tmp_path):
    (tmp_path / "src").mkdir()
    bad = tmp_path / "src" / "bad.cell"
    bad.write_text(".ports A B\nM1 A B nfet_01v8\n")
    done = subprocess.run([sys.executable, str(ROOT / "cells/draw_schematic.py"), str(bad)], capture_output=True, text=True)
    assert done.returncode != 0
