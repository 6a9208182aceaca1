import os

import pytest

from merge_fingers import main, merge

CASE = os.path.join(os.path.dirname(__file__), "cases", "fingers.spice")


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X") and "mos" in line}


def params(line):
    return dict(item.split("=") for item in line.split()[6:])


def test_fingers_of_one_device_merge_with_their_junctions():
    with open(CASE) as handle:
        merged = devices(merge(handle.readlines()))
    assert set(merged) == {"X0", "X3", "X5"}
    first = params(merged["X0"])
    assert first["ng"] == "3"
    assert float(first["w"]) == pytest.approx(3e-6)
    # X1 is drawn the other way round, so its source area joins the drain side
    assert float(first["as"]) == pytest.approx(0.34e-12 + 0.19e-12 + 0.19e-12)
    assert float(first["ad"]) == pytest.approx(3 * 0.19e-12)


def test_other_length_and_bulk_stay_apart_and_dummies_go():
    with open(CASE) as handle:
        merged = merge(handle.readlines())
    assert "l=0.8u" in devices(merged)["X3"]
    assert params(devices(merged)["X5"])["ng"] == "1"
    assert not any(line.startswith("X4") for line in merged)
    assert any(line.startswith("X6") for line in merged)
    assert any(line.startswith("Cw0") for line in merged)


def test_garbled_width_fails():
    with pytest.raises(ValueError):
        merge(["X0 a g b vssa sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=wide l=0.4u\n"])


def test_netlist_without_transistors_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n.subckt none a\n.ends\n")
    with pytest.raises(SystemExit):
        main([str(empty), "--output", str(tmp_path / "out.spice")])
