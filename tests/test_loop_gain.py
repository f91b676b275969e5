from pathlib import Path

import pytest

from loop_gain import compose, figures, rename_probes
from test_probes import EXTRACTED

CASES = Path(__file__).resolve().parent / "cases" / "loop_gain"
FOUND = {"sense_p": "x3", "sense_n": "x4", "charge_p": "x5", "charge_n": "x7"}


def test_probes_follow_the_extracted_names():
    renamed = rename_probes((CASES / "probes.sp").read_text(), FOUND)
    assert "xint.xota.x3.1 xint.xota.cmc" in renamed
    assert "r.xint.xota.x7.r1" in renamed
    assert "xint.xota.cmc 1e6" in renamed


def test_compose_includes_header_and_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    text = compose(CASES / "int1_ac.sp", "/h/header.spice", netlist)
    lines = text.splitlines()
    assert lines[0] == "int1 loop gain"
    assert lines[1] == ".include /h/header.spice" and lines[2] == f".include {netlist}"
    assert "xint.xota.x5.1" in text and "$ROOT" not in text


def test_figures_read_once_each():
    log = (CASES / "figures.log").read_text()
    assert figures(log) == {"gain_db": 52.5, "ota_ua": 200.1, "pm_deg": 91, "cm_pm_deg": 95.5, "ugf_mhz": 31.2}


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="pm_deg"):
        figures((CASES / "figures_no_pm.log").read_text())
