import pathlib

import pytest

from tools import merge_fingers

CASES = pathlib.Path(__file__).parent / "cases"


def devices(text):
    found = {}
    for line in text.splitlines():
        parsed = merge_fingers.parse_mos(line)
        if parsed:
            found[parsed[0]] = parsed
    return found


def test_parallel_fingers_become_one_device():
    text, before, after = merge_fingers.merge((CASES / "merge_fingers.spice").read_text())
    assert (before, after) == (6, 4)
    merged = devices(text)
    name, drain, gate, source, bulk, model, params = merged["X0"]
    assert (drain, gate, source, bulk) == ("a", "g", "vdd", "vdd")
    assert merge_fingers.value(params["w"]) == pytest.approx(15e-6)
    assert params["ng"] == "3"
    # X1 is drawn with a and vdd exchanged, so its as= is area on net a
    assert merge_fingers.value(params["ad"]) == pytest.approx(2.5e-12)
    assert merge_fingers.value(params["as"]) == pytest.approx(7e-12)
    assert merge_fingers.value(params["pd"]) == pytest.approx(15e-6)
    assert merge_fingers.value(params["ps"]) == pytest.approx(26e-6)


def test_other_length_gate_and_type_stay_apart():
    text, _, _ = merge_fingers.merge((CASES / "merge_fingers.spice").read_text())
    merged = devices(text)
    assert merge_fingers.value(merged["X3"][6]["w"]) == pytest.approx(5e-6)
    assert merged["X3"][6]["l"] == "2u"
    assert merged["X4"][2] == "h"
    assert merged["X5"][5] == "sg13_lv_nmos"
    assert "X6 a vss cap_cmim l=10u w=10u" in text
    assert "Cw0 a b 1.5e-15" in text


def test_total_width_is_kept_whatever_the_order():
    lines = merge_fingers.logical_lines((CASES / "merge_fingers.spice").read_text())
    body = lines[3:-3]
    forward, _, _ = merge_fingers.merge("\n".join(lines))
    backward, _, _ = merge_fingers.merge("\n".join(lines[:3] + body[::-1] + lines[-3:]))

    def total(text):
        return sum(merge_fingers.value(d[6]["w"]) for d in devices(text).values())

    assert total(forward) == pytest.approx(total(backward)) == pytest.approx(26e-6)


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt"),
    (".subckt cell a\nX0 a g vdd vdd sg13_lv_pmos w=5u l=1u\n", "no .ends"),
    (".subckt cell a\nX0 a g vdd vdd sg13_lv_pmos w=5q l=1u\n.ends\n", "not a number"),
    (".subckt cell a\nX0 a g vdd vdd sg13_lv_pmos l=1u\n.ends\n", "no w="),
    (".subckt cell a\nX0 a g vdd vdd sg13_lv_pmos 5u l=1u\n.ends\n", "positional"),
    ("+ w=1u\n.subckt cell a\n.ends\n", "continuation"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(ValueError, match=message):
        merge_fingers.merge(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
