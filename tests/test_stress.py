import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from tools import stress

CASES = pathlib.Path(__file__).parent / "cases"
FILES = ["stress_design.spice", "stress_kit.spice", "stress_top.cir", "stress_run.cir"]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The known-answer design run once in ngspice, binary and ascii raw files."""
    folder = tmp_path_factory.mktemp("stress")
    for name in FILES:
        shutil.copy(CASES / name, folder / name)
    result = subprocess.run(["ngspice", "-b", "stress_run.cir"], cwd=folder, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def design():
    return (CASES / "stress_design.spice").read_text()


def top():
    return (CASES / "stress_top.cir").read_text()


def figures_of(design_text, raw):
    devices, blocks = stress.hierarchy([design_text, top()])
    time, voltages = stress.read_raw(raw)
    return stress.report(devices, stress.stress(devices, time, voltages), blocks)


def swapped(text, first, second):
    lines = text.splitlines()
    a = next(k for k, line in enumerate(lines) if line.startswith(first + " "))
    b = next(k for k, line in enumerate(lines) if line.startswith(second + " "))
    lines[a], lines[b] = lines[b], lines[a]
    return "\n".join(lines) + "\n"


# known answer

@pytest.mark.parametrize("raw", ["stress.raw", "stress_ascii.raw"])
def test_known_answer(runs, raw):
    figures, lines = figures_of(design(), runs / raw)
    assert figures == pytest.approx({
        "stress_core_mos_max_v": 1.5,
        "stress_bip_vce_max_v": 1.4,
        "stress_mos_max_v": 1.5,
        "stress_vce_max_v": 1.4,
    }, abs=1e-9)
    assert "# worst core mos: xdut.xcore.xinner.xm1 db at 1.0000 ns, above the 1.32 V limit" in lines
    assert "# worst bip hbt: xdut.xbip.xq1 ce at 2.0000 ns" in lines
    assert "stress_mos_max_v = 1.5000" in lines
    assert "# pad has no MOS or HBT device" in lines


@pytest.mark.parametrize("order", ["as drawn", "swapped"])
def test_worst_whichever_comes_first(runs, order):
    text = design()
    if order == "swapped":
        text = swapped(swapped(text, "Xm1", "Xm2"), "XQ1", "XQ2")
        assert text.index("Xm2") < text.index("Xm1")
    figures, lines = figures_of(text, runs / "stress.raw")
    assert figures["stress_core_mos_max_v"] == pytest.approx(1.5)
    assert figures["stress_bip_vce_max_v"] == pytest.approx(1.4)
    assert "# worst core mos: xdut.xcore.xinner.xm1 db at 1.0000 ns, above the 1.32 V limit" in lines
    assert "# worst bip hbt: xdut.xbip.xq1 ce at 2.0000 ns" in lines


def test_negative_vce_is_not_the_worst():
    time = np.array([0.0, 1e-9, 2e-9])
    devices = [("hbt", ["xdut", "xb", "xq1"], ["c", "b", "e"])]
    voltages = {"c": np.array([0.1, 0.5, 0.1]), "b": np.zeros(3), "e": np.array([0.0, 0.0, 1.5])}
    worst = stress.stress(devices, time, voltages)
    assert worst[("b", "hbt")][0] == pytest.approx(0.5)
    assert worst[("b", "hbt")][3] == pytest.approx(1e-9)


def test_every_mos_pair_is_checked():
    time = np.array([0.0, 1e-9])
    nets = ["d", "g", "s", "b"]
    for high, low in [(a, b) for a in nets for b in nets if a != b]:
        voltages = {net: np.full(2, 0.5) for net in nets}
        voltages[high] = np.array([0.5, 1.4])
        voltages[low] = np.array([0.5, -0.1])
        worst = stress.stress([("mos", ["xdut", "xb", "xm"], nets)], time, voltages)
        value, _, terminals, when = worst[("b", "mos")]
        assert value == pytest.approx(1.5)
        assert set(terminals) == {high, low}
        assert when == 1e-9


def test_thick_oxide_mos_has_its_own_limit():
    text = (".subckt cell a b vcc vss\nXp a b vcc vcc sg13_hv_pmos w=1u l=0.6u\n"
            "Xn m b vss vss sg13_lv_nmos w=1u l=0.2u\n.ends\nXtop n1 n2 vcc 0 cell\n")
    devices = stress.flatten([text])
    assert [kind for kind, _, _ in devices] == ["hv", "mos"]
    time = np.array([0.0, 1e-9])
    for vcc, above in ((2.5, False), (3.4, True)):
        voltages = {"n1": np.zeros(2), "n2": np.zeros(2), "vcc": np.array([0.0, vcc]),
                    "xtop.m": np.array([0.0, 1.2])}
        figures, lines = stress.report(devices, stress.stress(devices, time, voltages), ["top"],
                                       kinds=("mos",))
        assert figures["stress_top_hv_mos_max_v"] == pytest.approx(vcc)
        assert figures["stress_mos_max_v"] == pytest.approx(1.2)
        limit = [line for line in lines if line.startswith("# worst top hv")]
        assert len(limit) == 1 and limit[0].endswith("above the 3.3 V limit") == above


# hierarchy

def test_ports_map_through_two_levels():
    devices = {".".join(path): nets for _, path, nets in stress.flatten([design(), top()])}
    assert devices["xdut.xcore.xinner.xm1"] == ["xdut.xcore.xinner.dr", "in",
                                                "xdut.xcore.xinner.src", "0"]
    assert devices["xdut.xcore.xinner.xm2"] == ["xdut.mid", "xdut.xcore.xinner.g2", "vdd", "vdd"]
    assert devices["xdut.xbip.xq1"] == ["xdut.xbip.c1", "xdut.xbip.b1", "xdut.xbip.e1"]
    assert stress.block(["xdut", "xcore", "xinner", "xm1"]) == "core"
    assert stress.block(["xdut", "xm1"]) == "top"


def test_save_lines_cover_every_net_but_ground():
    devices = stress.flatten([design(), top()])
    saved = " ".join(stress.save_lines(devices))
    assert "v(xdut.mid)" in saved and "v(in)" in saved and "v(xdut.xbip.e2)" in saved
    assert "v(0)" not in saved


def test_braced_parameters_and_continuations():
    text = (".subckt cell a b vss\nXr a b vss rppd w=1u l={(10/it - 72)*1.923e-9}\n"
            "Xm a b\n+ vss vss sg13_lv_nmos w = 1u l=0.13u $ note\n.ends\nXtop n1 n2 0 cell\n")
    devices = stress.flatten([text])
    assert devices == [("mos", ["xtop", "xm"], ["n1", "n2", "0", "0"])]


def test_step_deck_saves_every_device_net(tmp_path, monkeypatch):
    cells = ["refbuf", "pfd", "pump", "filter", "preset", "vco", "coil", "vcobuf", "outbuf",
             "cml_div2", "cml2cmos", "tspc_div2", "div4", "bias", "window", "vctrl_mon"]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((stress.ROOT / f"circuits/{cell}.spice").read_text()
                               for cell in cells))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    fragment = (stress.ROOT / "benches/loop/step.cir").read_text()
    text = "\n".join(stress.saves(fragment))
    assert "v(xdut.xpfd.nr1)" in text
    assert "v(xdut.xpump." in text
    assert "v(0)" not in text
    assert "write step.raw" in fragment
    with pytest.raises(stress.StressError):
        stress.saves("* no top instance\n")


# failures

def test_missing_node_fails(runs):
    text = design().replace("Vsrc src 0 0.2", "Vsrc src 0 0.2\nXm3 dr ghost src vss sg13_lv_nmos")
    with pytest.raises(stress.StressError, match="xdut.xcore.xinner.ghost"):
        figures_of(text, runs / "stress.raw")
    netlist = runs / "ghost.spice"
    netlist.write_text(text)
    assert stress.main([str(runs / "stress.raw"), str(CASES / "stress_top.cir"), str(netlist)]) == 1


def test_truncated_binary_fails(runs, tmp_path):
    raw = tmp_path / "short.raw"
    raw.write_bytes((runs / "stress.raw").read_bytes()[:-8])
    with pytest.raises(stress.StressError, match="data bytes"):
        stress.read_raw(raw)
    assert stress.main([str(raw), str(CASES / "stress_top.cir"),
                        str(CASES / "stress_design.spice")]) == 1


def test_garbled_ascii_fails(runs, tmp_path):
    text = (runs / "stress_ascii.raw").read_text()
    raw = tmp_path / "garbled.raw"
    raw.write_text(text.replace("1.000000000000000e-01", "1.0000x0e-01", 1))
    with pytest.raises(stress.StressError):
        stress.read_raw(raw)
    raw.write_text(text.replace("No. Points:", "No. Pts:"))
    with pytest.raises(stress.StressError):
        stress.read_raw(raw)
    raw.write_text("")
    with pytest.raises(stress.StressError):
        stress.read_raw(raw)


def test_missing_raw_file_fails(tmp_path):
    assert stress.main([str(tmp_path / "none.raw"), str(CASES / "stress_top.cir"),
                        str(CASES / "stress_design.spice")]) == 1


def test_unknown_cell_fails():
    text = ".subckt cell a b vss\nXm a b vss vss nokit_nmos w=1u l=0.45u\n.ends\nXtop n1 n2 0 cell\n"
    with pytest.raises(stress.StressError, match="nokit_nmos"):
        stress.flatten([text])


def test_primitive_device_fails():
    with pytest.raises(stress.StressError, match="primitive"):
        stress.flatten([".subckt cell a b\nM1 a b 0 0 nch\n.ends\nXtop n1 n2 cell\n"])


def test_port_count_mismatch_fails():
    with pytest.raises(stress.StressError, match="ports"):
        stress.flatten([".subckt cell a b\n.ends\nXtop n1 cell\n"])


def test_required_kinds():
    devices = [("mos", ["xtop", "xblock", "xm"], ["a", "b", "0", "0"])]
    time = np.array([0.0, 1e-9])
    voltages = {"a": np.array([0.2, 1.1]), "b": np.array([0.0, 0.3])}
    worst = stress.stress(devices, time, voltages)
    figures, _ = stress.report(devices, worst, ["block"], kinds=("mos",))
    assert figures["stress_mos_max_v"] == pytest.approx(1.1)
    with pytest.raises(stress.StressError, match="no hbt"):
        stress.report(devices, worst, ["block"])
