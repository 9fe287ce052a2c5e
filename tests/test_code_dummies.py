import re
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"
CODE_PINS = ["a0", "a1", "at0", "at1", "at2", "b0", "b1", "bt0", "bt1", "bt2"]


def instances(cell):
    """Instance lines of a cell file as lists of words, comments dropped."""
    lines = (CELLS / f"{cell}.sp").read_text().splitlines()
    return [line.split(" $ ")[0].split() for line in lines if line[:1].upper() == "X"]


def code_units(cell, enable_suffix):
    """gm_unit instances enabled by a code pin: name to (input, output, pin, enable bar, wscale)."""
    units = {}
    for words in instances(cell):
        if "gm_unit" not in words:
            continue
        name, node_in, node_out, enable, enable_bar = words[:5]
        match = re.fullmatch(rf"(\w+){enable_suffix}", enable)
        if not match or match.group(1) not in CODE_PINS:
            continue
        scale = next((float(word.split("=")[1]) for word in words if word.startswith("wscale=")), 1.0)
        units[name] = (node_in, node_out, match.group(1), enable_bar, scale)
    return units


def inverter_outputs(cell):
    """Gate node to drain node for every driver inverter of a cell."""
    outputs = {}
    for words in instances(cell):
        if words[0].startswith("XD") and words[0].endswith(("N1", "N2")):
            outputs[words[2]] = words[1]
    return outputs


def test_every_code_group_has_a_dummy_of_the_same_size():
    stage = {**code_units("precursor", "_en"), **code_units("postcursor", "_en")}
    dummies = code_units("code_dummies", "_off")
    print(f"checking {len(stage)} code groups against {len(dummies)} dummies")
    assert len(stage) == 20
    assert set(dummies) == set(stage)
    for name, (_, _, pin, _, scale) in stage.items():
        assert dummies[name][2] == pin, name
        assert dummies[name][4] == scale, name


def test_dummies_are_enabled_while_their_code_is_off():
    outputs = inverter_outputs("code_dummies")
    for name, (_, _, pin, enable_bar, _) in code_units("code_dummies", "_off").items():
        assert outputs[pin] == f"{pin}_off", name
        assert outputs[f"{pin}_off"] == enable_bar == f"{pin}_on", name


def test_stage_enables_follow_their_code():
    outputs = {**inverter_outputs("precursor"), **inverter_outputs("postcursor")}
    for pin in CODE_PINS:
        assert outputs[pin] == f"{pin}_enb"
        assert outputs[f"{pin}_enb"] == f"{pin}_en"


def test_each_dummy_is_a_diode_on_its_own_node():
    dummies = code_units("code_dummies", "_off")
    nodes = [words[1:-1] for words in instances("code_dummies")]
    for name, (node_in, node_out, _, _, _) in dummies.items():
        assert node_in == node_out, name
        users = [words for words in nodes if node_in in words]
        assert len(users) == 2, name
    assert len({unit[0] for unit in dummies.values()}) == len(dummies)
