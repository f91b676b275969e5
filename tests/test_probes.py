from pathlib import Path

import pytest

from probes import cmfb_capacitors

ROOT = Path(__file__).resolve().parent.parent

EXTRACTED = (ROOT / "tests" / "cases" / "probes" / "ota_extracted.spice").read_text()


def test_schematic_names():
    found = cmfb_capacitors((ROOT / "blocks" / "ota.spice").read_text())
    assert found == {"sense_p": "xccp", "sense_n": "xccn", "charge_p": "xcsp", "charge_n": "xcsn"}


def test_extracted_names_by_plates():
    found = cmfb_capacitors(EXTRACTED)
    assert found == {"sense_p": "x3", "sense_n": "x4", "charge_p": "x5", "charge_n": "x7"}


def test_swapped_plates_are_not_taken():
    text = EXTRACTED.replace("X3 cmc outp", "X3 outp cmc")
    with pytest.raises(ValueError, match="sense_p"):
        cmfb_capacitors(text)


def test_duplicate_capacitor_fails():
    text = EXTRACTED.replace("C0 cmc vss 1.2f", "X9 cmc outp cap_cmim w=1u l=1u")
    with pytest.raises(ValueError, match="two capacitors"):
        cmfb_capacitors(text)


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        cmfb_capacitors(".subckt inv a y vdd vss\n.ends\n")


def test_unterminated_subcircuit_fails():
    with pytest.raises(ValueError, match="no .ends"):
        cmfb_capacitors(EXTRACTED.replace(".ends", ""))
