"""tools/gmid.py: look-ups, I_spec and delays on synthetic tables with known answers.

The synthetic device is the charge-based EKV long-channel model in saturation:
  (VGS - VT0)/(n UT) = 2 q + ln q,   IC = q^2 + q,   ID = I_spec * IC * W/L,
  gm/ID = 1/(n UT (1 + q)).
No ngspice here: `python3 tools/gmid.py --check` reruns the real sweeps.
"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import gmid  # noqa: E402

N, UT, VT0 = 1.3, 0.02585, 0.35
ISPEC = 300e-9                      # A per square
LS = (0.5, 1.0)                     # um; a factor of 2 apart, so a wrong L shows


def ekv_rows():
    rows = []
    for l_um in LS:
        for q in np.logspace(-4, 1.5, 400):
            vgs = VT0 + N * UT * (2 * q + math.log(q))
            id_w = ISPEC * (q * q + q) / l_um                  # A/um for W in um
            gm_id = 1 / (N * UT * (1 + q))
            cgg_w = 10e-15 * l_um                              # F/um, flat
            rows.append((l_um, vgs, id_w, gm_id, 0.1, cgg_w, gm_id * id_w / (2 * math.pi * cgg_w)))
    return rows


@pytest.fixture
def tables(tmp_path):
    gmid.write_csv(tmp_path / "gmid_sg13_lv_nmos_tt.csv", gmid.GMID_UNITS, gmid.GMID_COLS, ekv_rows())
    gmid.write_csv(tmp_path / "delay.csv", gmid.DELAY_UNITS, gmid.DELAY_COLS,
                   [("tt", 1, 0.15, 0.3, 20e-12, 30e-12, 25e-12),
                    ("tt", 4, 0.15, 0.3, 60e-12, 80e-12, 70e-12)])
    return tmp_path


@pytest.mark.parametrize("l_um", LS)
@pytest.mark.parametrize("gm_id", (5.0, 15.0, 25.0))
def test_lookup_id_w_at_gm_id(tables, l_um, gm_id):
    q = 1 / (gm_id * N * UT) - 1
    want = ISPEC * (q * q + q) / l_um
    t = gmid.load("sg13_lv_nmos", "tt", tables)
    got = gmid.lookup(t, l_um, "gm_id", gm_id, "id_w")
    assert got == pytest.approx(want, rel=0.01)


def test_lookup_inverse_and_vgs(tables):
    t = gmid.load("sg13_lv_nmos", "tt", tables)
    id_w = gmid.lookup(t, 1.0, "gm_id", 20.0, "id_w")
    assert gmid.lookup(t, 1.0, "id_w", id_w, "gm_id") == pytest.approx(20.0, rel=1e-3)
    q = 1 / (20.0 * N * UT) - 1
    vgs = VT0 + N * UT * (2 * q + math.log(q))
    assert gmid.lookup(t, 1.0, "gm_id", 20.0, "vgs") == pytest.approx(vgs, abs=1e-3)


@pytest.mark.parametrize("l_um", LS)
def test_ispec_per_square(tables, l_um):
    assert gmid.ispec_per_square("sg13_lv_nmos", "tt", l_um, tables) == pytest.approx(ISPEC, rel=0.02)


def test_inverter_delay(tables):
    assert gmid.inverter_delay("tt", 4, tables) == pytest.approx(70e-12)
    assert gmid.inverter_delay("tt", 1, tables) == pytest.approx(25e-12)
    with pytest.raises(gmid.TableError, match="fanout"):
        gmid.inverter_delay("tt", 3, tables)


def test_length_not_in_table(tables):
    t = gmid.load("sg13_lv_nmos", "tt", tables)
    with pytest.raises(gmid.TableError, match="L = 0.75 um not in the table"):
        gmid.lookup(t, 0.75, "gm_id", 15.0, "id_w")


def test_value_out_of_range(tables):
    t = gmid.load("sg13_lv_nmos", "tt", tables)
    with pytest.raises(gmid.TableError, match="outside"):
        gmid.lookup(t, 1.0, "gm_id", 40.0, "id_w")      # above 1/(n UT) = 29.8 /V
    with pytest.raises(gmid.TableError, match="unknown column"):
        gmid.lookup(t, 1.0, "gm_over_id", 15.0, "id_w")


def test_missing_table(tmp_path):
    with pytest.raises(FileNotFoundError, match="gmid_sg13_lv_pmos_tt.csv"):
        gmid.load("sg13_lv_pmos", "tt", tmp_path)
    with pytest.raises(FileNotFoundError, match="delay.csv"):
        gmid.inverter_delay("tt", 4, tmp_path)
    with pytest.raises(gmid.TableError, match="unknown corner"):
        gmid.load("sg13_lv_nmos", "nokit", tmp_path)


def test_garbled_line(tables):
    path = tables / "gmid_sg13_lv_nmos_tt.csv"
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace(",", ",x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.TableError, match=r"gmid_sg13_lv_nmos_tt.csv:11: .* not a number"):
        gmid.load("sg13_lv_nmos", "tt", tables)


def test_short_line_and_foreign_file(tables):
    path = tables / "delay.csv"
    path.write_text(path.read_text() + "tt,4,0.15\n")
    with pytest.raises(gmid.TableError, match="3 fields, expected 7"):
        gmid.inverter_delay("tt", 4, tables)
    path.write_text("corner,fanout\n")
    with pytest.raises(gmid.TableError, match="not a table written by tools/gmid.py"):
        gmid.inverter_delay("tt", 4, tables)


def test_check_compare(tables, tmp_path_factory):
    rerun = tmp_path_factory.mktemp("rerun")
    for f in tables.glob("*.csv"):
        (rerun / f.name).write_text(f.read_text())
    assert gmid.compare(rerun, tables) == []
    path = rerun / "delay.csv"
    path.write_text(path.read_text().replace("7.000000e-11", "7.100000e-11"))
    assert gmid.compare(rerun, tables) == ["delay.csv:5: committed 7.000000e-11, rerun 7.100000e-11"]
