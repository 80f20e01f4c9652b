import pathlib

import numpy as np
import pytest

from tools import osc_pieces

ROOT = pathlib.Path(__file__).resolve().parents[1]
NS = 1e-9


def osc_deck():
    return osc_pieces.parse_deck((ROOT / "benches/osc.sp").read_text().split("\n", 1)[1])


def pwl_value(points, time):
    times = np.array([t for t, _ in points])
    values = np.array([float(v) for _, v in points])
    return float(np.interp(time, times, values))


def piece_sources(text):
    sources = {}
    for line in text.splitlines():
        match = osc_pieces.SOURCE.match(line)
        if match:
            sources[match.group(1)] = osc_pieces.parse_pwl(match.group(4))
    return sources


def test_seconds_reads_suffixes():
    assert osc_pieces.seconds("163.050n") == pytest.approx(163.05e-9)
    assert osc_pieces.seconds("2p") == pytest.approx(2e-12)
    assert osc_pieces.seconds("3e-9") == pytest.approx(3e-9)


@pytest.mark.parametrize("text", ["", "n", "1.5x", "3 n"])
def test_seconds_rejects_garbled(text):
    with pytest.raises(ValueError):
        osc_pieces.seconds(text)


def test_pwl_rejects_odd_and_falling_lists():
    with pytest.raises(ValueError):
        osc_pieces.parse_pwl("0n 0.3 8n")
    with pytest.raises(ValueError):
        osc_pieces.parse_pwl("0n 0.3 8n 0.3 5n 0.4")


def test_osc_deck_schedule_and_sources():
    deck = osc_deck()
    assert deck["schedule"] == {"start_s": 3e-9, "slot_s": 5e-9, "settle_s": 3.5e-9, "points": 72}
    assert sorted(deck["sources"]) == ["Vb0", "Vb1", "Vb2", "Vb3", "Vctl"]
    assert deck["analysis"][0].startswith(".tran")


def test_deck_without_transient_or_schedule_fails():
    text = (ROOT / "benches/osc.sp").read_text()
    with pytest.raises(ValueError):
        osc_pieces.parse_deck(text.replace(".tran", "* tran"))
    with pytest.raises(ValueError):
        osc_pieces.parse_deck(text.replace('echo "slot_s 5e-9"', 'echo "slot 5e-9"'))


def test_plan_covers_every_point_once():
    assert osc_pieces.plan(72, 3) == [(0, 23), (24, 47), (48, 71)]
    assert osc_pieces.plan(7, 2) == [(0, 3), (4, 6)]
    with pytest.raises(ValueError):
        osc_pieces.plan(2, 3)


def test_shifted_holds_then_follows():
    points = [(0.0, "0.3"), (8 * NS, "0.3"), (9.5 * NS, "0.4"), (13 * NS, "0.4"), (14.5 * NS, "0.45")]
    moved = osc_pieces.shifted(points, 8 * NS, 3 * NS)
    assert [t / NS for t, _ in moved] == pytest.approx([0, 3, 4.5, 8, 9.5])
    assert [v for _, v in moved] == ["0.3", "0.3", "0.4", "0.4", "0.45"]
    with pytest.raises(ValueError):
        osc_pieces.shifted(points, 9 * NS, 3 * NS)


def test_piece_reads_the_same_controls_as_the_whole_deck():
    deck = osc_deck()
    start, slot, settle = 3 * NS, 5 * NS, 3.5 * NS
    for first, last in osc_pieces.plan(72, 3):
        text, shift, stop = osc_pieces.piece(deck, first, last, "* tail")
        assert stop == pytest.approx(start + (last + 1) * slot + shift)
        assert f".tran 2p {stop / NS:.3f}n 0 2p" in text
        sources = piece_sources(text)
        for point in range(max(first - 1, 0), last + 1):
            middle = start + point * slot + (settle + slot) / 2
            whole = pwl_value(deck["sources"]["Vctl"][2], middle)
            assert pwl_value(sources["Vctl"], middle + shift) == pytest.approx(whole)
    _, shift, stop = osc_pieces.piece(deck, 24, 47, "")
    assert (shift / NS, stop / NS) == pytest.approx((-115.0, 128.0))


def test_piece_outside_schedule_fails():
    with pytest.raises(ValueError):
        osc_pieces.piece(osc_deck(), 70, 72, "")


def synthetic(schedule, pieces):
    """Piece waves of a 1 GHz sine and of the deck's own time, as the pieces would record them."""
    start, slot = schedule["start_s"], schedule["slot_s"]
    waves, shifts = [], []
    for first, last in pieces:
        shift = 0.0 if first == 0 else -(first - 1) * slot
        begin = 0.0 if first == 0 else start + (first - 1) * slot
        time = np.arange(0.0, start + (last + 1) * slot + shift + 1e-12, 1e-11)
        original = time - shift
        waves.append({"time": time, "vd": np.sin(2 * np.pi * 1e9 * original),
                      "index": np.where(original < begin, -1.0, original)})
        shifts.append(shift)
    return waves, shifts


def test_join_restores_the_deck_time():
    schedule = {"start_s": 3e-9, "slot_s": 5e-9, "settle_s": 3.5e-9, "points": 9}
    pieces = osc_pieces.plan(9, 3)
    waves, shifts = synthetic(schedule, pieces)
    joined = osc_pieces.join(waves, pieces, shifts, schedule)
    assert joined["time"][0] == 0.0
    assert joined["time"][-1] == pytest.approx(48e-9)
    assert np.all(np.diff(joined["time"]) > 0)
    assert joined["index"] == pytest.approx(joined["time"], abs=1e-18)


def test_join_with_shifts_of_the_wrong_sign_fails():
    schedule = {"start_s": 3e-9, "slot_s": 5e-9, "settle_s": 3.5e-9, "points": 9}
    pieces = osc_pieces.plan(9, 3)
    waves, shifts = synthetic(schedule, pieces)
    with pytest.raises(ValueError):
        osc_pieces.join(waves, pieces, [-shift for shift in shifts], schedule)


def test_join_rejects_missing_column_and_short_piece():
    schedule = {"start_s": 3e-9, "slot_s": 5e-9, "settle_s": 3.5e-9, "points": 9}
    pieces = osc_pieces.plan(9, 3)
    waves, shifts = synthetic(schedule, pieces)
    del waves[1]["index"]
    with pytest.raises(ValueError):
        osc_pieces.join(waves, pieces, shifts, schedule)
    waves, shifts = synthetic(schedule, pieces)
    short = waves[2]["time"] < 20e-9
    waves[2] = {name: values[short] for name, values in waves[2].items()}
    with pytest.raises(ValueError):
        osc_pieces.join(waves, pieces, shifts, schedule)
    with pytest.raises(ValueError):
        osc_pieces.join(waves[:2], pieces, shifts, schedule)
