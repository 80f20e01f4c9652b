"""Reader and writer of the model's parameter file, and the synthetic parameter set for tests."""

import argparse
import dataclasses
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]

SCALARS = (
    "vdd", "r_ohm", "c1_f", "c2_f", "div_delay_s", "div4_delay_s",
    "window_up_s", "window_dn_s", "vctrl_low_v", "vctrl_high_v",
)
OPTIONAL_SCALARS = {"overlap_s": 1.2e-10}
# the corner's temperature, needed once tables at other temperatures are given
TEMPERATURE = "temp_c"
MAX_TEMPERATURES = 2
# what the filter and preset-tap run alone gives (the filter bench)
BLOCK_SCALARS = ("vdd", "r_ohm", "c1_f", "c2_f", "vctrl_low_v", "vctrl_high_v")
MIN_TUNE_POINTS = 5
MIN_PUMP_POINTS = 2
MIN_NODE_POINTS = 2


@dataclasses.dataclass
class Params:
    header: str
    corner: str
    scalars: dict
    preset_tap: dict  # sel -> (voltage, resistance)
    tune: dict  # band -> (vctrl, freq)
    pump: dict  # code -> (vctrl, i_up, i_dn)
    pulse: dict  # code -> (vctrl, icp_eff, offset)
    tune_temps: dict = dataclasses.field(default_factory=dict)  # temperature -> {band: (vctrl, freq)}
    node_c2: tuple = ()  # (vctrl, c2): the vctrl node's C2 as the top level loads it
    # code -> (vctrl, up slope, up charge, dn slope, dn charge): the pulsed charge's outer lines
    # on either side, charge at zero offset; without them the near-lock line runs out to a period
    pulse_outer: dict = dataclasses.field(default_factory=dict)

    def c2_at(self, vctrl):
        """C2 at vctrl from the node table, held at its ends, or c2_f where there is no table."""
        if not self.node_c2:
            return self.scalars["c2_f"]
        return float(np.interp(vctrl, *self.node_c2))

    def __getattr__(self, name):
        scalars = self.__dict__.get("scalars", {})
        if name in scalars:
            return scalars[name]
        raise AttributeError(name)


def _number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise ValueError(f"{where}: '{word}' is not a number") from None
    if not np.isfinite(value):
        raise ValueError(f"{where}: '{word}' is not finite")
    return value


def _integer(word, where, low, high):
    try:
        value = int(word)
    except ValueError:
        raise ValueError(f"{where}: '{word}' is not an integer") from None
    if not low <= value <= high:
        raise ValueError(f"{where}: {value} outside {low} to {high}")
    return value


def _table(rows, name, columns, min_points):
    tables = {}
    for key in sorted(rows):
        points = np.array(rows[key], dtype=float).reshape(-1, columns)
        if len(points) < min_points:
            raise ValueError(f"{name} {key} has {len(points)} points, needs {min_points}")
        if np.any(np.diff(points[:, 0]) <= 0):
            raise ValueError(f"{name} {key}: vctrl is not rising")
        tables[key] = tuple(points[:, column] for column in range(columns))
    return tables


def parse(text, source="<text>", blocks_only=False):
    """Parameters from the text of a file; with blocks_only, only the filter and taps are needed."""
    lines = text.splitlines()
    header = lines[0][1:].strip() if lines and lines[0].startswith("#") else ""
    corner = None
    scalars = {}
    taps = {}
    rows = {"tune": {}, "pump": {}, "pulse": {}, "pulse_outer": {}}
    temperature_rows = {}
    node_rows = []

    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{source} line {number}"
        key, values = words[0], words[1:]

        if key == "corner":
            if len(values) != 1 or corner is not None:
                raise ValueError(f"{where}: corner takes one word, once")
            corner = values[0]
        elif key in SCALARS or key in OPTIONAL_SCALARS or key == TEMPERATURE:
            if len(values) != 1:
                raise ValueError(f"{where}: {key} takes one number")
            if key in scalars:
                raise ValueError(f"{where}: {key} given twice")
            scalars[key] = _number(values[0], where)
        elif key == "preset_tap":
            if len(values) != 3:
                raise ValueError(f"{where}: preset_tap takes sel, voltage and resistance")
            sel = _integer(values[0], where, 1, 3)
            if sel in taps:
                raise ValueError(f"{where}: preset_tap {sel} given twice")
            voltage, resistance = (_number(word, where) for word in values[1:])
            if resistance <= 0:
                raise ValueError(f"{where}: preset_tap resistance must be positive")
            taps[sel] = (voltage, resistance)
        elif key == "tune":
            if len(values) != 3:
                raise ValueError(f"{where}: tune takes band, vctrl and frequency")
            band = _integer(values[0], where, 0, 15)
            vctrl, freq = (_number(word, where) for word in values[1:])
            if freq <= 0:
                raise ValueError(f"{where}: frequency must be positive")
            rows["tune"].setdefault(band, []).append((vctrl, freq))
        elif key == "tune_temp":
            if len(values) != 4:
                raise ValueError(f"{where}: tune_temp takes temperature, band, vctrl and frequency")
            temperature = _number(values[0], where)
            band = _integer(values[1], where, 0, 15)
            vctrl, freq = (_number(word, where) for word in values[2:])
            if freq <= 0:
                raise ValueError(f"{where}: frequency must be positive")
            if temperature not in temperature_rows and len(temperature_rows) >= MAX_TEMPERATURES:
                raise ValueError(f"{where}: more than {MAX_TEMPERATURES} tune_temp temperatures")
            temperature_rows.setdefault(temperature, {}).setdefault(band, []).append((vctrl, freq))
        elif key == "node_c2":
            if len(values) != 2:
                raise ValueError(f"{where}: node_c2 takes vctrl and capacitance")
            vctrl, capacitance = (_number(word, where) for word in values)
            if capacitance <= 0:
                raise ValueError(f"{where}: node_c2 capacitance must be positive")
            node_rows.append((vctrl, capacitance))
        elif key == "pulse_outer":
            if len(values) != 6:
                raise ValueError(f"{where}: pulse_outer takes code, vctrl and two slopes and charges")
            code = _integer(values[0], where, 1, 31)
            numbers = tuple(_number(word, where) for word in values[1:])
            if numbers[1] <= 0 or numbers[3] <= 0:
                raise ValueError(f"{where}: pulse_outer slopes must be positive")
            rows[key].setdefault(code, []).append(numbers)
        elif key in ("pump", "pulse"):
            if len(values) != 4:
                raise ValueError(f"{where}: {key} takes code, vctrl and two numbers")
            code = _integer(values[0], where, 1, 31)
            rows[key].setdefault(code, []).append(tuple(_number(word, where) for word in values[1:]))
        else:
            raise ValueError(f"{where}: unknown key '{key}'")

    missing = [key for key in (BLOCK_SCALARS if blocks_only else SCALARS) if key not in scalars]
    missing += [f"preset_tap {sel}" for sel in (1, 2, 3) if sel not in taps]
    if not blocks_only:
        missing += [key for key in ("tune", "pump", "pulse") if not rows[key]]
    if corner is None:
        missing.insert(0, "corner")
    if missing:
        raise ValueError(f"{source} lacks {', '.join(missing)}")
    if not blocks_only:
        for key, default in OPTIONAL_SCALARS.items():
            scalars.setdefault(key, default)
    for key in ("vdd", "r_ohm", "c1_f", "c2_f", "overlap_s", "window_up_s", "window_dn_s"):
        if key in scalars and scalars[key] <= 0:
            raise ValueError(f"{source}: {key} must be positive")

    tune = _table(rows["tune"], "tune band", 2, MIN_TUNE_POINTS)
    tune_temps = {}
    if temperature_rows and TEMPERATURE not in scalars:
        raise ValueError(f"{source}: tune_temp rows need {TEMPERATURE}")
    for temperature, bands in sorted(temperature_rows.items()):
        if temperature == scalars[TEMPERATURE]:
            raise ValueError(f"{source}: tune_temp at the corner's own {temperature:g} C")
        if sorted(bands) != sorted(tune):
            raise ValueError(f"{source}: tune_temp at {temperature:g} C has bands {sorted(bands)}, "
                             f"tune has {sorted(tune)}")
        tune_temps[temperature] = _table(bands, f"tune_temp {temperature:g} C band", 2, MIN_TUNE_POINTS)

    node_c2 = _table({"table": node_rows}, "node_c2", 2, MIN_NODE_POINTS)["table"] if node_rows else ()

    pulse = _table(rows["pulse"], "pulse code", 3, MIN_PUMP_POINTS)
    outer = _table(rows["pulse_outer"], "pulse_outer code", 5, MIN_PUMP_POINTS)
    if outer:
        if sorted(outer) != sorted(pulse):
            raise ValueError(f"{source}: pulse_outer has codes {sorted(outer)}, pulse has {sorted(pulse)}")
        for code in outer:
            if not np.array_equal(outer[code][0], pulse[code][0]):
                raise ValueError(f"{source}: pulse_outer code {code} is not at the pulse rows' vctrl points")

    return Params(
        header=header,
        corner=corner,
        scalars=scalars,
        preset_tap=taps,
        tune=tune,
        pump=_table(rows["pump"], "pump code", 3, MIN_PUMP_POINTS),
        pulse=pulse,
        tune_temps=tune_temps,
        node_c2=node_c2,
        pulse_outer=outer,
    )


def read(path, blocks_only=False):
    path = pathlib.Path(path)
    return parse(path.read_text(), str(path), blocks_only)


def format_params(params):
    lines = [f"# {params.header}", f"corner {params.corner}"]
    for key in SCALARS[:6]:
        if key in params.scalars:
            lines.append(f"{key} {params.scalars[key]:.9g}")
    if params.node_c2:
        for vctrl, capacitance in zip(*params.node_c2):
            lines.append(f"node_c2 {vctrl:.6g} {capacitance:.9g}")
    for sel in sorted(params.preset_tap):
        voltage, resistance = params.preset_tap[sel]
        lines.append(f"preset_tap {sel} {voltage:.6g} {resistance:.6g}")
    for band in sorted(params.tune):
        for vctrl, freq in zip(*params.tune[band]):
            lines.append(f"tune {band} {vctrl:.6g} {freq:.12g}")
    for code in sorted(params.pump):
        for vctrl, i_up, i_dn in zip(*params.pump[code]):
            lines.append(f"pump {code} {vctrl:.6g} {i_up:.9g} {i_dn:.9g}")
    for code in sorted(params.pulse):
        for vctrl, icp, offset in zip(*params.pulse[code]):
            lines.append(f"pulse {code} {vctrl:.6g} {icp:.9g} {offset:.9g}")
    for code in sorted(params.pulse_outer):
        for vctrl, *values in zip(*params.pulse_outer[code]):
            lines.append(f"pulse_outer {code} {vctrl:.6g} " + " ".join(f"{value:.9g}" for value in values))
    for key in SCALARS[6:] + tuple(OPTIONAL_SCALARS):
        if key in params.scalars:
            lines.append(f"{key} {params.scalars[key]:.9g}")
    if params.tune_temps or TEMPERATURE in params.scalars:
        lines.append(f"{TEMPERATURE} {params.scalars[TEMPERATURE]:.6g}")
    for temperature in sorted(params.tune_temps):
        for band in sorted(params.tune_temps[temperature]):
            for vctrl, freq in zip(*params.tune_temps[temperature][band]):
                lines.append(f"tune_temp {temperature:.6g} {band} {vctrl:.6g} {freq:.12g}")
    return "\n".join(lines) + "\n"


def write(params, path):
    pathlib.Path(path).write_text(format_params(params))


def synthetic():
    """Linear bands 100 MHz apart at 330 MHz/V and a pump of 10 uA a code, with the nominal filter."""
    vdd = 1.2
    grid = np.round(np.arange(0.10, 1.1001, 0.05), 3)
    tune = {band: (grid, 10.9e9 - 100e6 * band + 330e6 * (grid - 0.6)) for band in range(16)}

    # the switches leave saturation within 0.2 V of either rail
    pump_grid = np.round(np.arange(0.05, 1.1501, 0.05), 3)
    pulse_grid = np.round(np.arange(0.30, 0.9001, 0.05), 3)
    pump, pulse = {}, {}
    for code in (1, 4, 8, 12, 16, 20, 24, 28, 31):
        unit = 10e-6 * code
        pump[code] = (
            pump_grid,
            unit * np.minimum(1.0, (vdd - pump_grid) / 0.2),
            unit * np.minimum(1.0, pump_grid / 0.2),
        )
        pulse[code] = (pulse_grid, np.full(pulse_grid.size, unit), np.zeros(pulse_grid.size))

    scalars = {
        "vdd": vdd, "r_ohm": 6000.0, "c1_f": 50e-12, "c2_f": 3.9e-12,
        "div_delay_s": 450e-12, "div4_delay_s": 200e-12,
        "window_up_s": 100e-12, "window_dn_s": 100e-12, "vctrl_low_v": 0.25 * vdd, "vctrl_high_v": 0.75 * vdd,
    }
    return Params(
        header="generated by model/params.py synthetic, corner tt: linear bands 100 MHz apart at 330 MHz/V, "
               "pump of 10 uA a code, nominal filter",
        corner="tt",
        scalars=scalars,
        preset_tap={1: (0.25 * vdd, 2300.0), 2: (0.5 * vdd, 2300.0), 3: (0.75 * vdd, 2300.0)},
        tune=tune,
        pump=pump,
        pulse=pulse,
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("check", help="read a parameter file and print its size")
    check.add_argument("path")
    make = commands.add_parser("synthetic", help="write the synthetic parameter set")
    make.add_argument("path")
    options = parser.parse_args(argv)

    if options.command == "synthetic":
        write(synthetic(), options.path)
        return 0
    try:
        params = read(options.path)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"corner {params.corner}: {len(params.tune)} bands, {len(params.pump)} pump codes, "
          f"{len(params.pulse)} pulse codes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
