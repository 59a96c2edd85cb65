"""layout/rules.py on small layouts drawn here: each rule passes a legal case and
fails an illegal one; a missing GDS, a garbled one and a missing top cell fail.
rules.py needs KLayout's Python module, which the project venv lacks: it runs
under $PYTHON_EXE, and a missing or unfit interpreter fails the tests."""
import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules.py"

ACTIV, PSD, NWELL, IND = (1, 0), (14, 0), (31, 0), (27, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), "TM2": (134, 0)}


def python_exe():
    exe = os.environ.get("PYTHON_EXE")
    assert exe, "PYTHON_EXE is not set: it names the Python with KLayout's module"
    found = subprocess.run([exe, "-c", "import klayout.db"], capture_output=True, text=True)
    assert found.returncode == 0, f"{exe} has no klayout module: {found.stderr.strip()}"
    return exe


def run(*args):
    done = subprocess.run([python_exe(), str(RULES), *map(str, args)], capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def gds(tmp_path, shapes, name="t.gds", top="top"):
    """shapes: (layer, x0, y0, x1, y1) in um."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(top)
    for (layer, dt), x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=dt))
    path = tmp_path / name
    lib.write_gds(str(path))
    return path


def line_of(out, rule):
    return next(line for line in out.splitlines() if line.startswith(rule + " "))


def tie_and_nplus(distance):
    """A substrate tie (p+ Activ) and an N+ Activ whose far end is `distance` um away."""
    return [(ACTIV, 0, 0, 1, 1), (PSD, -0.1, -0.1, 1.1, 1.1),
            (ACTIV, 1.5, 0, 1 + distance, 1)]


def test_clean_passes(tmp_path):
    code, out = run(gds(tmp_path, tie_and_nplus(19) + [(METAL[1], 0, 0, 0.4, 3), (METAL[1], 0.62, 0, 0.82, 3)]))
    assert code == 0, out
    assert out.strip().splitlines()[-1] == "rules: 0 violations"
    assert "LU.b" in out and "M1.e" in out and "M2.e" in out and "TM2.bR" in out


def test_lu_b_fails_far_nplus(tmp_path):
    code, out = run(gds(tmp_path, tie_and_nplus(25)))
    assert code == 1, out
    assert "FAIL, 1 violations" in line_of(out, "LU.b")
    assert out.strip().splitlines()[-1] == "rules: 1 violations"


def test_lu_b_fails_without_tie(tmp_path):
    code, out = run(gds(tmp_path, [(ACTIV, 0, 0, 1, 1)]))
    assert code == 1, out
    assert "FAIL" in line_of(out, "LU.b")


def test_lu_b_ignores_nplus_in_nwell(tmp_path):
    shapes = tie_and_nplus(2) + [(ACTIV, 40, 0, 41, 1), (NWELL, 39, -1, 42, 2)]
    code, out = run(gds(tmp_path, shapes))
    assert code == 0, out


def test_m1e_fails_close_to_wide_line(tmp_path):
    code, out = run(gds(tmp_path, [(METAL[1], 0, 0, 0.4, 3), (METAL[1], 0.6, 0, 0.8, 3)]))   # 0.20 < 0.22
    assert code == 1, out
    assert "FAIL" in line_of(out, "M1.e")


def test_m1e_short_run_passes(tmp_path):
    code, out = run(gds(tmp_path, [(METAL[1], 0, 0, 0.4, 3), (METAL[1], 0.6, 0, 0.8, 0.9)]))  # run 0.9 um
    assert code == 0, out


def test_m1e_narrow_lines_pass(tmp_path):
    code, out = run(gds(tmp_path, [(METAL[1], 0, 0, 0.28, 3), (METAL[1], 0.47, 0, 0.67, 3)]))  # 0.19 apart, none wide
    assert code == 0, out


def test_m1f_fails(tmp_path):
    code, out = run(gds(tmp_path, [(METAL[1], 0, 0, 11, 12), (METAL[1], 11.5, 0, 11.8, 12)]))  # 0.5 < 0.6
    assert code == 1, out
    assert "FAIL" in line_of(out, "M1.f")
    assert "pass" in line_of(out, "M1.e")


@pytest.mark.parametrize("n", [2, 3, 4, 5])
def test_mn_e_fails_and_passes(tmp_path, n):
    bad = [(METAL[n], 0, 0, 0.4, 3), (METAL[n], 0.63, 0, 0.83, 3)]      # 0.23 < 0.24
    code, out = run(gds(tmp_path, bad))
    assert code == 1, out
    assert "FAIL" in line_of(out, f"M{n}.e")
    good = [(METAL[n], 0, 0, 0.4, 3), (METAL[n], 0.64, 0, 0.84, 3)]
    code, out = run(gds(tmp_path, good, name="good.gds"))
    assert code == 0, out


def test_m2f_fails(tmp_path):
    code, out = run(gds(tmp_path, [(METAL[2], 0, 0, 11, 12), (METAL[2], 11.5, 0, 11.8, 12)]))
    assert code == 1, out
    assert "FAIL" in line_of(out, "M2.f")


def test_tm2br_fails_and_ind_is_left_out(tmp_path):
    bad = [(METAL["TM2"], 0, 0, 6, 60), (METAL["TM2"], 10, 0, 12, 60)]      # 4 < 5 um over 60 um
    code, out = run(gds(tmp_path, bad))
    assert code == 1, out
    assert "FAIL" in line_of(out, "TM2.bR")
    code, out = run(gds(tmp_path, bad + [(IND, -1, -1, 13, 61)], name="ind.gds"))
    assert code == 0, out


def test_missing_gds_fails(tmp_path):
    code, out = run(tmp_path / "absent.gds")
    assert code == 2 and "no GDS" in out, out


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    code, out = run(path)
    assert code == 2 and "can't be read" in out, out


def test_missing_top_cell_fails(tmp_path):
    code, out = run(gds(tmp_path, tie_and_nplus(2)), "capture_ddr")
    assert code == 2 and "no cell capture_ddr" in out, out


def test_drawn_capture_ddr_passes(tmp_path):
    """The layout script's capture_ddr, drawn afresh, keeps both rules."""
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "core.py"), str(tmp_path)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    code, out = run(tmp_path / "capture_ddr.gds", "capture_ddr")
    assert code == 0, out
