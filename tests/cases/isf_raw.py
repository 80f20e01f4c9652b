#!/usr/bin/env python3
# writes isf_noise.raw, isf_noise_truncated.raw, isf_noise_nan.raw, isf_noise_complex.raw,
# isf_noise_mismatch.raw and isf_start_op.raw into the folder given (tests write them at run time)
"""Synthetic ngspice ASCII raw files for the ISF parser tests.

No simulation writes these files. The noise file gives two devices round noise powers, so that
the parser's device totals have a known answer, in the layout that ngspice's `write` uses with
filetype=ascii, without the Command line and with only the components the tests need. The four
variants are that file edited: cut after the third value of the second point, one value made
nan, the flags made complex, and the output spectrum at 1 MHz raised by half. The operating-point
file is hand-set voltages under the names that the oscillator's held deck gives its nodes.
isf_noise_ngspice.cir writes a real noise file of the same kind for comparison."""

import math
import pathlib
import sys

FREQUENCIES = (1e3, 1e6)
GAIN = 2.0


def noise_powers(frequency):
    """V^2/Hz at the output for each component, as (device, part) -> power."""
    return {
        ("q.xvco.xq1.qnpn13g2", "ic"): 3e-18,
        ("q.xvco.xq1.qnpn13g2", "ib"): 1e-18,
        # squared from the density, so that the files match to the last digit
        ("n.xvco.xrt.nr1", "body 1/f noise"): 8e-18 * math.sqrt(1e3 / frequency) ** 2,
        ("n.xvco.xrt.nr1", "body thermal noise"): 1e-18,
    }


def written(value):
    return float(f"{value:.15e}")


def noise_table():
    names = [("frequency", "frequency"), ("inoise_spectrum", "current-density"),
             ("onoise_spectrum", "voltage-density")]
    devices = ["q.xvco.xq1.qnpn13g2", "n.xvco.xrt.nr1"]
    for device in devices:
        names.append((f"onoise_{device}", "voltage-density"))
        names += [(f"onoise_{device}_{part}", "voltage-density")
                  for owner, part in noise_powers(1.0) if owner == device]
    rows = []
    for frequency in FREQUENCIES:
        powers = noise_powers(frequency)
        # the output adds the totals as written, to 16 digits
        totals = {device: written(math.sqrt(sum(power for (owner, _), power in powers.items() if owner == device)))
                  for device in devices}
        output = math.hypot(*totals.values())
        row = [frequency, output / GAIN, output]
        for device in devices:
            row.append(totals[device])
            row += [math.sqrt(power) for (owner, _), power in powers.items() if owner == device]
        rows.append(row)
    return names, rows


def raw_text(title, date, plot, flags, names, rows):
    lines = [f"Title: {title}", f"Date: {date}", f"Plotname: {plot}", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def noise_files():
    names, rows = noise_table()
    text = lambda flags="real", table=rows: raw_text(  # noqa: E731
        "isf test deck", "Mon Dec 21 08:30:11  2026", "Noise Spectral Density Curves", flags, names, table)
    files = {"isf_noise.raw": text()}

    lines = files["isf_noise.raw"].splitlines(keepends=True)
    last_point = lines.index(f" 1\t{FREQUENCIES[1]:.15e}\n")
    files["isf_noise_truncated.raw"] = "".join(lines[:last_point + 4])

    first_device = [name for name, _ in names].index("onoise_q.xvco.xq1.qnpn13g2")
    nan_lines = list(lines)
    nan_lines[lines.index(" 0\t" + f"{FREQUENCIES[0]:.15e}\n") + first_device] = "\tnan\n"
    files["isf_noise_nan.raw"] = "".join(nan_lines)

    files["isf_noise_complex.raw"] = text("complex")

    mismatch = [list(row) for row in rows]
    mismatch[1][2] *= 1.5
    files["isf_noise_mismatch.raw"] = text(table=mismatch)
    return files


def start_file():
    voltages = [("v(vccv)", 2.375), ("v(tankp)", 2.0604), ("v(tankn)", 2.0604), ("v(sp)", 2.0605),
                ("v(sn)", 2.0605), ("v(ret)", 4.2e-3), ("v(ct)", 2.19), ("v(vb)", 1.1987),
                ("v(xbias.e1)", 0.4125), ("v(xbias.xqref.t)", 1.528), ("v(xvco.vsa)", 0.91),
                ("v(xcoil.np)", 2.0604), ("v(n.xbias.xre.nr1#i1)", 0.206)]
    names = [(name, "voltage") for name, _ in voltages] + [("i(vpp)", "current"), ("vpn#branch", "current")]
    row = [value for _, value in voltages] + [-0.012, 0.012]
    return raw_text("isf test deck, tank held balanced", "Mon Dec 21 10:08:54  2026", "Operating Point",
                    "real", names, [row])


def write_all(folder):
    files = noise_files()
    files["isf_start_op.raw"] = start_file()
    for name, text in files.items():
        (pathlib.Path(folder) / name).write_text(text)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: isf_raw.py FOLDER")
    write_all(sys.argv[1])
