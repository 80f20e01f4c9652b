import importlib.util
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

@pytest.fixture(scope="session")
def jitter_bench():
    """benches/jitter.py as a module."""
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("jitter_bench", ROOT / "benches" / "jitter.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


PERIOD = 3.2e-9
RELEASE = 0.2e-6
FIRST_EDGE = 1.0e-9
EDGE_TIME = 40e-12


def _clock_points(edges, period, high):
    times, values = [], []
    for edge in edges:
        fall = edge + period / 2
        times += [edge - EDGE_TIME / 2, edge + EDGE_TIME / 2, fall - EDGE_TIME / 2, fall + EDGE_TIME / 2]
        values += [0.0, high, high, 0.0]
    return np.array(times), np.array(values)


class LoopRun:
    """Synthetic loop.dat and loop.env with a chosen phase error for every cycle after release."""

    def __init__(self, folder, errors_ps, vdd=1.2, window_ps=20, hold_cycles=64, drop=(), tail=0.7 * PERIOD):
        self.folder = pathlib.Path(folder)
        self.release = RELEASE
        errors = np.asarray(errors_ps, dtype=float) * 1e-12

        ref_edges = FIRST_EDGE + PERIOD * np.arange(int((RELEASE - FIRST_EDGE) / PERIOD) + 1 + errors.size)
        self.released = ref_edges[ref_edges >= RELEASE]
        before = ref_edges.size - self.released.size
        fb_errors = np.concatenate((np.full(before, 700e-12), errors))
        fb_edges = np.delete(ref_edges + fb_errors, [before + index for index in drop])
        self.t_stop = ref_edges[-1] + tail

        ref_t, ref_v = _clock_points(ref_edges, PERIOD, vdd)
        fb_t, fb_v = _clock_points(fb_edges, PERIOD, vdd)
        grid = np.arange(0.0, self.t_stop, 1e-9)
        time = np.unique(np.concatenate((ref_t, fb_t, grid, [self.t_stop])))
        time = time[(time >= 0) & (time <= self.t_stop)]
        vctrl = np.where(time < RELEASE, 0.6, 0.42 + 0.18 * np.exp(-(time - RELEASE) / 50e-9))
        self.columns = {
            "time": time,
            "ref": np.interp(time, ref_t, ref_v, left=0.0, right=0.0),
            "fb": np.interp(time, fb_t, fb_v, left=0.0, right=0.0),
            "vctrl": vctrl,
        }

        self.data = self.folder / "loop.dat"
        self.env = self.folder / "loop.env"
        rows = np.column_stack(list(self.columns.values()))
        with open(self.data, "w") as handle:
            handle.write(" " + "".join(f"{name:<16}" for name in self.columns) + "\n")
            for row in rows:
                handle.write("".join(f" {value: .8e} " for value in row).rstrip() + " \n")
        self.env.write_text(
            f"vdd = {vdd}\nwindow_ps = {window_ps}\nhold_cycles = {hold_cycles}\n"
            f"t_preset_release = {RELEASE}\n"
        )


@pytest.fixture
def loop_run(tmp_path):
    def make(errors_ps, **options):
        return LoopRun(tmp_path, errors_ps, **options)

    return make
