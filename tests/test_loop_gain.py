import pytest

from loop_gain import compose, figures, rename_probes
from test_probes import EXTRACTED

FOUND = {"sense_p": "x3", "sense_n": "x4", "charge_p": "x5", "charge_n": "x7"}


def test_probes_follow_the_extracted_names():
    deck = ("vcmp xint.xota.xccp.1 xint.xota.cmc dc 0 ac 0\n"
            "alter r.xint.xota.xcsn.r1 resistance = 1e15\n"
            "lcmc shiftc xint.xota.cmc 1e6\n")
    renamed = rename_probes(deck, FOUND)
    assert "xint.xota.x3.1 xint.xota.cmc" in renamed
    assert "r.xint.xota.x7.r1" in renamed
    assert "xint.xota.cmc 1e6" in renamed


def test_compose_includes_header_and_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    deck = tmp_path / "int1_ac.sp"
    deck.write_text("int1 loop gain\n.include $ROOT/top/int1.spice\nvcsp xint.xota.xcsp.1 xint.xota.sharep dc 0\n.end\n")
    text = compose(deck, "/h/header.spice", netlist)
    lines = text.splitlines()
    assert lines[0] == "int1 loop gain"
    assert lines[1] == ".include /h/header.spice" and lines[2] == f".include {netlist}"
    assert "xint.xota.x5.1" in text and "$ROOT" not in text


def test_figures_read_once_each():
    log = "gain_db = 52.5\nota_ua = 200.1\npm_deg = 91\ncm_pm_deg = 95.5\nugf_mhz = 31.2\nnoise = 3\n"
    assert figures(log) == {"gain_db": 52.5, "ota_ua": 200.1, "pm_deg": 91, "cm_pm_deg": 95.5, "ugf_mhz": 31.2}


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="pm_deg"):
        figures("gain_db = 52.5\nota_ua = 200\ncm_pm_deg = 95\nugf_mhz = 31\n")
