"""The transducer model at rest: 15.45 nm/g and 4.5 fF/g a side, from its own deck in ngspice."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "mems.osdi"


def run_check(folder):
    if not MODEL.is_file():
        pytest.fail(f"{MODEL} is missing: run 'make build' first")
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    (folder / ".spiceinit").write_text(f"osdi '{MODEL}'\n")
    done = subprocess.run(["ngspice", "-b", str(ROOT / "benches" / "mems_check.sp")], cwd=folder,
                          capture_output=True, text=True, env={"PATH": shutil.os.environ["PATH"], "HOME": str(folder),
                                                               "SPICE_USERINIT_DIR": str(folder)})
    figures = dict((name, float(value)) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)$", done.stdout))
    if done.returncode != 0 or not figures:
        pytest.fail(f"ngspice failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return figures


def test_transducer_at_rest(tmp_path):
    figures = run_check(tmp_path)
    assert figures["x_nm_per_g"] == pytest.approx(15.45, rel=0.005)
    assert figures["c0_ff"] == pytest.approx(494.8, rel=0.005)
    assert figures["dc_ff_per_g"] == pytest.approx(4.5, rel=0.02)
