"""tools/probes.py: a schematic device's current found again in an extraction."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import probes as P  # noqa: E402

SCH = open(os.path.join(HERE, "cases", "probes_schematic.spice")).read()
EXT = open(os.path.join(HERE, "cases", "probes_extracted.spice")).read()


def test_schematic_gives_the_device_itself():
    assert P.current(SCH, SCH, "mir", "XMO", "xm") == "(@n.xm.xmo.nsg13_lv_nmos[ids])"


def test_fingers_and_units_added_whichever_way_round():
    # PSP's ids has the same sign both ways round (tools/probes.py), so every weight is 1
    assert P.find(EXT, SCH, "mir", "xmd") == [("x0", 1)]
    assert P.find(EXT, SCH, "mir", "xmo") == [("x1", 1), ("x2", 1)]
    assert P.find(EXT, SCH, "mir", "xmp") == [("x3", 1), ("x4", 1), ("x5", 1), ("x6", 1)]
    e = P.current(EXT, SCH, "mir", "xmq", "a.b")
    assert e == "(@n.a.b.x7.nsg13_lv_pmos[ids])"
    assert P.vectors(P.current(EXT, SCH, "mir", "xmo", "xm")) == [
        "@n.xm.x1.nsg13_lv_nmos[ids]", "@n.xm.x2.nsg13_lv_nmos[ids]"]


def test_widths_that_do_not_add_up_fail():
    short = EXT.replace("X6 OUT VSS VVDD VVDD sg13_lv_pmos\n+ w=1u l=5u\n", "")
    with pytest.raises(P.ProbeError, match="add up"):
        P.find(short, SCH, "mir", "xmp")


def test_missing_device_subckt_or_nets_fail():
    with pytest.raises(P.ProbeError, match="no device"):
        P.find(EXT, SCH, "mir", "xmz")
    with pytest.raises(P.ProbeError, match="no subcircuit"):
        P.find(EXT, SCH, "nokit_cell", "xmd")
    with pytest.raises(P.ProbeError, match="has its nets"):
        P.find(EXT.replace("X0 IN IN VSS", "X0 IN OUT VSS"), SCH, "mir", "xmd")


def test_garbled_width_fails():
    with pytest.raises(P.ProbeError, match="not a number"):
        P.find(EXT.replace("X2 VSS IN OUT VSS sg13_lv_nmos w=1u", "X2 VSS IN OUT VSS sg13_lv_nmos w=x1u"),
               SCH, "mir", "xmo")


def test_deckrun_resolves_a_deck(tmp_path):
    import deckrun
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "aurbit.spice").write_text("* no top here\n")
    (tmp_path / "cells" / "mir.spice").write_text(SCH)
    deck = ("* deck\nXD in out vdd 0 mir\n.save v(out) @n.xd.xmo.nsg13_lv_nmos[ids]\n"
            "set vecs = ( v(out) @n.xd.xmp.nsg13_lv_pmos[ids] )\n")
    out, found = deckrun.resolve(deck, EXT, root=str(tmp_path))
    assert ".save v(out) @n.xd.x1.nsg13_lv_nmos[ids] @n.xd.x2.nsg13_lv_nmos[ids]\n" in out
    assert found["@n.xd.xmo.nsg13_lv_nmos[ids]"] == [("@n.xd.x1.nsg13_lv_nmos[ids]", 1),
                                                     ("@n.xd.x2.nsg13_lv_nmos[ids]", 1)]
    assert len(found["@n.xd.xmp.nsg13_lv_pmos[ids]"]) == 4
    same, _ = deckrun.resolve(deck, SCH, root=str(tmp_path))
    assert same == deck
    with pytest.raises(P.ProbeError, match="no instance xq"):
        deckrun.resolve(deck.replace("@n.xd.xmo", "@n.xq.xmo"), EXT, root=str(tmp_path))


def test_reduce_merges_parallel_devices_keeping_junctions():
    import reduce as R
    text = EXT.replace("X1 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.4u",
                       "X1 OUT IN VSS VSS sg13_lv_nmos ad=0.3p pd=2u as=0.1p ps=1u w=1u l=0.4u")
    text = text.replace("X2 VSS IN OUT VSS sg13_lv_nmos w=1u l=0.4u",
                        "X2 VSS IN OUT VSS sg13_lv_nmos ad=0.2p pd=1.5u as=0.5p ps=3u w=1u l=0.4u")
    out, before, after = R.reduce(text)
    assert (before, after) == (8, 4)
    xmo = [ln for ln in out.splitlines() if ln.startswith("X1 ")][0]
    # X2 is turned round: its source (OUT) area counts as the group's drain
    assert "ad=0.4p" in xmo and "as=0.15p" in xmo and "pd=2.5u" in xmo and xmo.endswith(" m=2")
    assert [ln for ln in out.splitlines() if ln.startswith("X3 ")][0].endswith(" m=4")
    assert not any(ln.startswith(("X2 ", "X4 ", "X5 ", "X6 ")) for ln in out.splitlines())
    # the result stands for the schematic's devices as the extraction did
    assert P.find(out, SCH, "mir", "xmp") == [("x3", 1)]


def test_reduce_refuses_a_device_that_has_m():
    import reduce as R
    with pytest.raises(ValueError, match="already has m"):
        R.reduce(SCH)
