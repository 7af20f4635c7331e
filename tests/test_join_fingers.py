from pathlib import Path

import pytest

from layout import join_fingers

CASES = Path(__file__).parent / "cases" / "layout"


def devices(text):
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[-1].startswith("pre_layout"):
            params = dict(token.split("=") for token in tokens if "=" in token)
            found[tokens[0]] = (tokens[1:6], {key: float(number) for key, number in params.items()})
    return found


def test_fingers_join_with_areas_on_their_own_nets():
    text = join_fingers.join((CASES / "fingers.spice").read_text())
    joined = devices(text)
    assert sorted(joined) == ["X0", "X3"]

    nets, params = joined["X0"]
    assert nets == ["OUT", "IN", "mid", "VSS", "sg13_lv_nmos"]
    assert params["ng"] == 3
    assert params["w"] == pytest.approx(12e-6)
    assert params["l"] == pytest.approx(0.13e-6)
    # OUT collects 0.76p + 0.76p + 0.76p, mid 1.36p + 1.36p + 0.76p
    assert params["ad"] == pytest.approx(2.28e-12)
    assert params["as"] == pytest.approx(3.48e-12)
    assert params["pd"] == pytest.approx(13.14e-6)
    assert params["ps"] == pytest.approx(21.74e-6)

    nets, params = joined["X3"]
    assert nets == ["OUT", "IN", "VDD", "VDD", "sg13_lv_pmos"]
    assert params["ng"] == 1
    assert params["w"] == pytest.approx(1e-6)


def test_every_joined_device_keeps_the_kits_overlap_estimate():
    text = join_fingers.join((CASES / "fingers.spice").read_text())
    joined = devices(text)
    assert [params["pre_layout"] for _, params in joined.values()] == [1, 1]
    assert "pre_layout=0" not in text


def test_everything_else_is_kept():
    text = join_fingers.join((CASES / "fingers.spice").read_text())
    for line in ("X4 IN mid cap_cmim l=9u w=9u", "X5 mid VSS VSS rppd l=20u w=0.5u b=0",
                 "Cw0 OUT VSS 2.5e-15", "Cw1 IN mid 1.2f", ".subckt pair VDD VSS IN OUT", ".ends pair"):
        assert line in text.splitlines()


def test_garbled_transistor_fails():
    with pytest.raises(join_fingers.NetlistError, match="line 4"):
        join_fingers.join((CASES / "garbled.spice").read_text())


def test_bad_capacitor_value_fails():
    text = (CASES / "fingers.spice").read_text().replace("2.5e-15", "2.5e-1x5")
    with pytest.raises(join_fingers.NetlistError, match="not a number"):
        join_fingers.join(text)


def test_joined_devices_take_the_schematic_names(tmp_path):
    target = tmp_path / "pair.spice"
    join_fingers.main([str(CASES / "fingers.spice"), str(CASES / "pair.sp"), str(target)])
    assert sorted(devices(target.read_text())) == ["XMn", "XMp"]


def test_missing_file_fails(tmp_path):
    for arguments in ([tmp_path / "absent.spice", CASES / "pair.sp"],
                      [CASES / "fingers.spice", tmp_path / "absent.sp"]):
        with pytest.raises(SystemExit, match="missing"):
            join_fingers.main([str(path) for path in arguments] + [str(tmp_path / "out.spice")])
        assert not (tmp_path / "out.spice").exists()
