from pathlib import Path

import pytest

from fingers import merge

CASES = Path(__file__).resolve().parent / "cases"
OTA = (CASES / "fingers" / "ota.spice").read_text()


def device(text, name):
    line = next(line for line in text.splitlines() if line.split()[0] == name)
    words = line.split()
    return words[1:6], dict(word.split("=") for word in words[6:])


def test_fingers_drawn_either_way_round_merge():
    text, before, after = merge(OTA)
    assert (before, after) == (6, 5)
    nets, params = device(text, "X0")
    assert nets == ["src", "g1", "vdd", "vdd", "sg13_lv_pmos"]
    assert float(params["w"]) == pytest.approx(16e-6)
    assert params["ng"] == "2" and params["l"] == "1u" and params["pre_layout"] == "0"
    # X0 is turned round, so its source junction joins X1's drain junction on src
    assert float(params["ad"]) == pytest.approx(2.72e-12 + 1.5e-12)
    assert float(params["as"]) == pytest.approx(2.72e-12 + 2.72e-12)
    assert float(params["pd"]) == pytest.approx(16.68e-6 + 10e-6)
    assert float(params["ps"]) == pytest.approx(2 * 16.68e-6)
    assert "X1" not in [line.split()[0] for line in text.splitlines() if line.strip()]


def test_other_length_gate_or_width_stays_apart():
    text, _, _ = merge(OTA)
    names = [line.split()[0] for line in text.splitlines() if line.strip()]
    assert {"X2", "X3", "X4", "X5"} <= set(names)


def test_schematic_devices_and_other_lines_untouched():
    text, _, _ = merge(OTA)
    assert "xmp y a vdd vdd sg13_lv_pmos w=1u l=0.13u" in text
    assert "xmq y a vdd vdd sg13_lv_pmos w=1u l=0.13u" in text
    assert "C0 y vss 1.5f" in text and text.count(".ends") == 2


def test_continued_lines_are_read():
    text, before, after = merge(".subckt s d g\nX0 d g 0 0 sg13_lv_nmos w=1u l=1u\n+ ad=1p pd=4u as=1p ps=4u\n"
                                "X1 0 g d 0 sg13_lv_nmos w=1u l=1u ad=1p pd=4u as=1p ps=4u\n.ends s\n")
    assert (before, after) == (2, 1)
    assert float(device(text, "X0")[1]["w"]) == pytest.approx(2e-6)


def test_fingers_of_two_subcircuits_stay_apart():
    cell = "X0 d g 0 0 sg13_lv_nmos w=1u l=1u ad=1p pd=4u as=1p ps=4u\n"
    text, before, after = merge(f".subckt one d g\n{cell}.ends one\n.subckt two d g\n{cell}.ends two\n")
    assert (before, after) == (2, 2)
    assert text.count("X0 ") == 2


@pytest.mark.parametrize("line", [
    "X0 d g s b sg13_lv_nmos as=1p ad=1p ps=4u w=1u l=1u",
    "X0 d g s b sg13_lv_nmos as=1p ad=1p pd=4u ps=4u w=wide l=1u",
    "X0 d g s b sg13_lv_nmos as=1p ad=1p pd=4u ps=4u w=1u l=1u stray",
])
def test_garbled_device_fails(line):
    with pytest.raises(ValueError):
        merge(f".subckt s d g s b\n{line}\n.ends s\n")
