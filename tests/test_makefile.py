"""The README's make targets build every file that the macro's sign-off configuration points at."""

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/wasabi_pierce.toml"
TARGETS = ("whole", "test")


def required():
    """Each cell's schematic netlist, each layout key's GDS, and the build files that the benches' decks read."""
    config = tomllib.loads(CONFIG.read_text())
    library = config["library"]
    files = {library["schematic"].format(cell=cell) for cell in library["cells"]}
    files |= {cell["layout"].format(cell=cell["name"]) for cell in config.get("cell", []) if "layout" in cell}
    for bench in config["bench"]:
        if "deck" in bench:
            files |= set(re.findall(r"\$ROOT/(build/[\w./-]+)", (ROOT / bench["deck"]).read_text()))
    return files


def updated(makefile, target):
    """The files that make would build for a target from a clean tree, from its trace of a dry run."""
    make = shutil.which("make")
    if make is None:
        pytest.fail("make is not on PATH")
    run = subprocess.run([make, "-C", str(ROOT), "-f", str(makefile), "-n", "-B", "--trace", target],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return set(re.findall(r"(?m)^\S+:\d+: update target '([^']+)'", run.stdout))


def missing(makefile, target):
    return sorted(required() - updated(makefile, target))


def test_required_files_are_read():
    files = required()
    assert "build/cells/xo_core.spice" in files
    assert "build/layout/gm_dac.gds" in files
    assert "build/rtl/xo_cal_fsm.vvp" in files


@pytest.mark.parametrize("target", TARGETS)
def test_target_builds_what_signoff_reads(target):
    assert missing(ROOT / "Makefile", target) == []


def test_target_without_layout_is_caught(tmp_path):
    text = (ROOT / "Makefile").read_text()
    planted = re.sub(r"(?m)^whole:(.*) layout$", r"whole:\1", text)
    assert planted != text
    (tmp_path / "Makefile").write_text(planted)
    drawn = ["bias_gen", "clock_squarer", "gm_dac", "hyst_comparator", "peak_detector", "xo_core"]
    assert missing(tmp_path / "Makefile", "whole") == [f"build/layout/{cell}.gds" for cell in drawn]


def test_unknown_target_fails(tmp_path):
    with pytest.raises(AssertionError):
        updated(ROOT / "Makefile", "no_such_target")
