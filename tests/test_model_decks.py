import shutil
import string
from pathlib import Path

import pytest

import model
from model import curve_deck, dac_deck, next_stage_load, noise_deck, quantizer_deck, step_deck, step_timing

ROOT = Path(__file__).resolve().parent.parent
HEADER, NETLIST = "/h/header.spice", "/n/cells.spice"

DECKS = {
    "dac_units.sp.in": lambda: dac_deck(HEADER, NETLIST, 1.08),
    "model_quantizer.sp.in": lambda: quantizer_deck(HEADER, NETLIST, 5),
    "model_curves.sp.in": lambda: curve_deck(HEADER, NETLIST),
    "model_step.sp.in": lambda: step_deck(HEADER, NETLIST, 1.08),
    "model_noise.sp.in": lambda: noise_deck(HEADER, NETLIST, 1.08),
}


def fields(name):
    text = (ROOT / "benches" / name).read_text()
    return {field for _, field, _, _ in string.Formatter().parse(text) if field}


@pytest.mark.parametrize("name", sorted(DECKS))
def test_every_field_of_a_template_is_filled(name):
    deck = DECKS[name]()
    assert fields(name)
    for field in fields(name):
        assert "{" + field not in deck
    lines = deck.splitlines()
    assert lines[0].startswith("* ")
    assert lines[1] == f".include {HEADER}" and lines[2] == f".include {NETLIST}"
    assert lines[-1] == ".end"


def test_quantizer_deck_is_the_bench_with_its_search_cut():
    bench = (ROOT / "benches" / "quantizer.sp").read_text().splitlines()[1:]
    deck = quantizer_deck(HEADER, NETLIST, 5).splitlines()[3:]
    assert deck == [line.replace("while pass lt 9", "while pass lt 5") for line in bench]
    assert "while pass lt 9" in quantizer_deck(HEADER, NETLIST)


def test_curve_deck_holds_the_swing_circuit():
    bench = (ROOT / "benches" / "ota_swing.sp").read_text().replace("$ROOT", str(ROOT))
    circuit = bench.split(".control")[0].splitlines()[1:]
    deck = curve_deck(HEADER, NETLIST).splitlines()
    assert deck[3:3 + len(circuit)] == circuit
    assert "wrdata curves_up.txt v(xint1.sumn)-v(xint1.sump) v(outp1)-v(outn1) v(xint2.sumn)-v(xint2.sump) v(outp2)-v(outn2)" in deck


def test_step_deck_by_hand():
    deck = step_deck(HEADER, NETLIST, 1.08).splitlines()
    _, stop = step_timing()
    assert deck[0] == "* int1 step response for the loop model: one normal cycle, then ph2 held 120 ns longer"
    assert f"tran 5n {stop:.6e}" in deck
    assert "vvcmi vcmi_s 0 0.27" in deck and "let half = 0.54" in deck
    assert f".include {ROOT}/top/int1.spice" in deck
    assert "xlcsp loadtp loadbp cap_cmim w=48.96u l=48.96u" in deck
    assert sum(line.startswith("meas tran") for line in deck) == 3 * 2 + 3 * 2


def test_noise_deck_by_hand():
    deck = noise_deck(HEADER, NETLIST, 1.08).splitlines()
    assert "vdd vdd 0 1.08" in deck and "vin vin 0 dc 0.54 ac 1" in deck
    assert ".nodeset v(xint1.sump)=0.27 v(xint1.sumn)=0.27 v(xint2.sump)=0.27 v(xint2.sumn)=0.27" in deck
    for probe in ("ecsp1 csp1 0 xint1.xcsp.1 xint1.botp 1", "ecsn2 csn2 0 xint2.xcsn.1 xint2.botn 1",
                  "eloadp loadp 0 xlcsp.1 loadbp 1"):
        assert probe in deck
    sweeps = [line for line in deck if line.startswith("noise ")]
    assert sweeps == ["noise v(loadp,loadn) vin dec 10 10 100g", "noise v(csp1,csn1) vin dec 10 10 100g",
                      "noise v(csp2,csn2) vin dec 10 10 100g"]
    assert "xlcsp loadtp loadbp cap_cmim w=48.96u l=48.96u" in deck


def test_next_stage_load_follows_int2():
    lines = next_stage_load("outp", "outn").splitlines()
    assert len(lines) == len(model.LOAD_DEVICES) + 2
    assert "xlmsip loadbp ph1d outp 0 sg13_lv_nmos w=14u l=0.13u ng=2" in lines
    assert "vlsump loadsp vcmi 0" in lines


@pytest.fixture
def scratch_root(tmp_path, monkeypatch):
    for folder in ("benches", "top"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    monkeypatch.setattr(model, "ROOT", tmp_path)
    return tmp_path


@pytest.mark.parametrize("change", [lambda t: t.replace("xmshort ", "xmshorted "),
                                    lambda t: t.replace("xcsp ", "xcsp x\nxcsp ", 1)],
                         ids=["missing", "twice"])
def test_next_stage_load_rejects_a_changed_int2(scratch_root, change):
    path = scratch_root / "top" / "int2.spice"
    path.write_text(change(path.read_text()))
    with pytest.raises(ValueError):
        next_stage_load("outp", "outn")


def test_quantizer_deck_rejects_a_changed_search(scratch_root):
    path = scratch_root / "benches" / "quantizer.sp"
    path.write_text(path.read_text().replace("while pass lt 9", "while pass lt npass"))
    with pytest.raises(ValueError):
        quantizer_deck(HEADER, NETLIST, 5)
