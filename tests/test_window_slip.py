import numpy as np
import pytest

from tools import window_slip

VDD = 1.2
PERIOD = 3.2e-9


# leads

def test_leads_grow_with_fast_fb():
    ref = PERIOD * np.arange(1, 6)
    fb = ref - 33e-12 * np.arange(5)
    leads = window_slip.dn_leads(ref, fb, PERIOD)
    assert leads == pytest.approx(33e-12 * np.arange(5), abs=1e-16)


def test_lead_after_a_slip():
    # fb gains 1 ns a cycle, so two fb edges land in the cycle before 9.6 ns and the first counts
    ref = np.array([0.0, 3.2, 6.4, 9.6, 12.8]) * 1e-9
    fb = np.array([0.0, 2.2, 4.4, 6.6, 8.8, 11.0]) * 1e-9
    leads = window_slip.dn_leads(ref, fb, PERIOD)
    assert leads == pytest.approx(np.array([0.0, 1.0, 2.0, 3.0, 1.8]) * 1e-9, abs=1e-16)


def test_late_fb_gives_a_negative_lead():
    ref = PERIOD * np.arange(1, 4)
    leads = window_slip.dn_leads(ref, ref + 50e-12, PERIOD)
    assert leads == pytest.approx([-50e-12] * 3, abs=1e-16)
    leads = window_slip.dn_leads(ref, ref - 50e-12, PERIOD)
    assert leads == pytest.approx([50e-12] * 3, abs=1e-16)


def test_garbled_edges_fail():
    ref = PERIOD * np.arange(1, 4)
    with pytest.raises(ValueError):
        window_slip.dn_leads(ref, [], PERIOD)
    with pytest.raises(ValueError):
        window_slip.dn_leads(ref[::-1], ref, PERIOD)
    with pytest.raises(ValueError):
        window_slip.dn_leads([PERIOD, np.nan], ref, PERIOD)
    with pytest.raises(ValueError, match="ends the pulse"):
        window_slip.dn_leads(ref, ref[:2] + 0.1e-9, PERIOD)
    with pytest.raises(ValueError, match="swallowed"):
        window_slip.dn_leads(ref, ref[:1] + 0.3 * PERIOD + 2.5 * PERIOD * np.arange(2), PERIOD)


# levels

def test_levels():
    time = np.array([0.0, 1.0, 1.1, 3.0]) * 1e-9
    wave = np.array([0.0, 0.0, VDD, VDD])
    assert list(window_slip.levels(time, wave, [0.5e-9, 2e-9], VDD)) == [0, 1]


def test_levels_between_rails_or_garbled_fail():
    time = np.array([0.0, 1.0, 1.1, 3.0]) * 1e-9
    wave = np.array([0.0, 0.0, VDD, VDD])
    with pytest.raises(ValueError, match="between the rails"):
        window_slip.levels(time, wave, [1.05e-9], VDD)
    with pytest.raises(ValueError, match="outside"):
        window_slip.levels(time, wave, [4e-9], VDD)
    with pytest.raises(ValueError):
        window_slip.levels(time, np.array([0.0, np.nan, VDD, VDD]), [0.5e-9], VDD)
    with pytest.raises(ValueError):
        window_slip.levels(time, wave[:-1], [0.5e-9], VDD)


# looks

def test_looks_blank_three_and_two():
    looks = window_slip.rtl_looks([1] * 9, 3)
    assert [index for index, (look, _) in enumerate(looks) if look] == [0, 4, 8]
    looks = window_slip.rtl_looks([1] * 9, 2)
    assert [index for index, (look, _) in enumerate(looks) if look] == [0, 3, 6]


def test_clean_look_ends_the_blanking_run():
    # a look that reads clean keeps looking on the next edge
    looks = window_slip.rtl_looks([1, 0, 0, 0, 1, 1], 2)
    assert looks == [(1, 1), (0, 0), (0, 0), (1, 0), (1, 1), (0, 0)]


def test_garbled_look_input_fails():
    with pytest.raises(ValueError):
        window_slip.rtl_looks([1, 2], 3)
    with pytest.raises(ValueError):
        window_slip.rtl_looks([1], 0)


def readings(synced, blank):
    expected = window_slip.rtl_looks(synced, blank)
    sample = list(synced[1:]) + [0]
    look = [entry[0] for entry in expected]
    seen = [entry[1] for entry in expected]
    clear = [0] + seen[:-1]
    return sample, list(synced), look, seen, clear


def test_check_logic_passes_the_rtl():
    synced = [0, 1, 1, 1, 1, 0, 1, 1, 1]
    assert window_slip.check_logic(*readings(synced, 3), 3) == window_slip.rtl_looks(synced, 3)


def test_check_logic_catches_a_wrong_blank_or_clear():
    synced = [0, 1, 1, 1, 1, 1, 1, 1, 1]
    with pytest.raises(ValueError, match="RTL"):
        window_slip.check_logic(*readings(synced, 2), 3)
    sample, synced, look, seen, clear = readings(synced, 3)
    clear[2], clear[3] = clear[3], clear[2]
    with pytest.raises(ValueError, match="window_clear"):
        window_slip.check_logic(sample, synced, look, seen, clear, 3)
    sample, synced, look, seen, clear = readings([0, 1, 1, 0, 1], 3)
    sample[1] = 0
    with pytest.raises(ValueError, match="synchronizer"):
        window_slip.check_logic(sample, synced, look, seen, clear, 3)
    with pytest.raises(ValueError):
        window_slip.check_logic(sample[:-1], synced, look, seen, clear, 3)


def test_in_a_row():
    assert window_slip.in_a_row([1, 1, 0, 1, 1, 1]) == [1, 2, 0, 1, 2, 3]
    assert window_slip.in_a_row([0, 1, 0, 1]) == [0, 1, 0, 1]
    with pytest.raises(ValueError):
        window_slip.in_a_row([1, None])
