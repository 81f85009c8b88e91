#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tables.py   gm/ID and inverter delay tables from kit sweeps
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dentil.spice import Corner, SimulationError, figures, header, run, waveforms  # noqa: E402

CORNERS = {
    "tt":      Corner("tt",      "tt", 1.80,  27),
    "ss_hot":  Corner("ss_hot",  "ss", 1.71, 125, "high", "high"),
    "ff_cold": Corner("ff_cold", "ff", 1.89, -40, "low",  "low"),
}

# Device sweep
DEVICES = {
    "nfet":     ("sky130_fd_pr__nfet_01v8",     "n", [0.15, 0.3, 0.5, 1.0]),
    "pfet":     ("sky130_fd_pr__pfet_01v8",     "p", [0.15, 0.3, 0.5, 1.0]),
    "nfet_lvt": ("sky130_fd_pr__nfet_01v8_lvt", "n", [0.15, 0.3, 0.5, 1.0]),
    "pfet_lvt": ("sky130_fd_pr__pfet_01v8_lvt", "p", [0.35, 0.5, 1.0]),
}
DRAIN_VOLTAGES = [0.9, 0.3]
QUANTITIES = ("id", "gm", "gds", "cgg")
VGS_STEP = 0.005
WIDTH = 1.0

# Inverter delay
INVERTER_WIDTHS = [0.42, 0.6, 0.84, 1.0, 1.5, 2.0, 3.0, 4.0]
FANOUT = 4
WIRE_FF = 5
PERIOD_NS = 2.0

SUMMARY_GM_ID = [20, 15, 10, 5]


def junctions(width):
    return f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def tag(device, length, vds):
    return f"{device}_{round(length * 100):03d}_{round(vds * 10):02d}"


def device_lines():
    """Every device and drain voltage on one swept gate node."""
    lines, probes = [], {}
    for device, (model, polarity, lengths) in DEVICES.items():
        for length in lengths:
            for vds in DRAIN_VOLTAGES:
                name = tag(device, length, vds)
                instance = f"xm_{name}"
                # PMOS sits with source and bulk on the sweep and gate at ground, so VSG follows the sweep.
                if polarity == "n":
                    lines.append(f"vd_{name} d_{name} 0 {vds}")
                    lines.append(f"{instance} d_{name} gate 0 0 {model} w={WIDTH} l={length} nf=1 {junctions(WIDTH)}")
                else:
                    lines.append(f"vd_{name} d_{name} gate {-vds}")
                    lines.append(f"{instance} d_{name} 0 gate gate {model} w={WIDTH} l={length} nf=1 {junctions(WIDTH)}")
                probes[name] = f"@m.{instance}.m{model}"
    return lines, probes


def inverter_lines(vdd):
    """A shaping stage with FO4, the inverter under test and its four loads, at each width."""
    lines = [f"vsup sup 0 {vdd}",
             f"vpulse pulse 0 pulse(0 {vdd} 0.2n 50p 50p {PERIOD_NS / 2 - 0.05:.3f}n {PERIOD_NS}n)"]
    for index, wn in enumerate(INVERTER_WIDTHS):
        wp = 2 * wn

        def inverter(name, a, y):
            return [f"xp{name} {y} {a} sup sup sky130_fd_pr__pfet_01v8 w={wp:.4g} l=0.15 nf=1 {junctions(wp)}",
                    f"xn{name} {y} {a} 0 0 sky130_fd_pr__nfet_01v8 w={wn:.4g} l=0.15 nf=1 {junctions(wn)}"]

        lines.append(f"rsrc{index} pulse src{index} 50")
        lines += inverter(f"s{index}", f"src{index}", f"in{index}")
        for copy in range(FANOUT - 1):
            lines += inverter(f"d{index}_{copy}", f"in{index}", f"dummy{index}_{copy}")
            lines.append(f"cwd{index}_{copy} dummy{index}_{copy} 0 {WIRE_FF}f")
        lines += inverter(f"u{index}", f"in{index}", f"out{index}")
        for copy in range(FANOUT):
            lines += inverter(f"l{index}_{copy}", f"out{index}", f"load{index}_{copy}")
            lines.append(f"cwl{index}_{copy} load{index}_{copy} 0 {WIRE_FF}f")
        lines += [f"cwi{index} in{index} 0 {WIRE_FF}f", f"cwo{index} out{index} 0 {WIRE_FF}f"]
    return lines


def measure_lines(vdd):
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    lines = []
    for index in range(len(INVERTER_WIDTHS)):
        i, o = f"v(in{index})", f"v(out{index})"
        lines += [f"meas tran tpr{index} trig {i} val={half} fall=1 targ {o} val={half} rise=1",
                  f"meas tran tpf{index} trig {i} val={half} rise=2 targ {o} val={half} fall=2",
                  f"meas tran tr{index} trig {o} val={low} rise=1 targ {o} val={high} rise=1",
                  f"meas tran tf{index} trig {o} val={high} fall=2 targ {o} val={low} fall=2"]
        for edge in ("tpr", "tpf", "tr", "tf"):
            lines.append(f'echo "{edge}{index} = $&{edge}{index}"')
    return lines


def deck(corner, probes, devices, inverters):
    lets = [f"let {name}_{quantity} = {probe}[{quantity}]" for name, probe in probes.items() for quantity in QUANTITIES]
    vectors = [f"{name}_{quantity}" for name in probes for quantity in QUANTITIES]
    saves = " ".join(f"{probe}[{quantity}]" for probe in probes.values() for quantity in QUANTITIES)
    return "\n".join([
        f"gm/ID and inverter delay sweeps, {corner}",
        header(corner).rstrip(),
        "",
        "vgate gate 0 0",
        *devices,
        "",
        *inverters,
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saves}",
        f"dc vgate 0 1.8 {VGS_STEP}",
        *lets,
        f"wrdata devices.dat {' '.join(vectors)}",
        "reset",
        "save all",
        f"tran 1p {2 * PERIOD_NS + 0.2}n",
        *measure_lines(corner.vdd),
        ".endc",
        ".end",
    ])


def device_table(data, device, lengths):
    rows = []
    for length in lengths:
        for vds in DRAIN_VOLTAGES:
            name = tag(device, length, vds)
            vgs = data["v-sweep"]
            current = np.abs(data[f"{name}_id"])
            gm = np.abs(data[f"{name}_gm"])
            gds = np.abs(data[f"{name}_gds"])
            cgg = np.abs(data[f"{name}_cgg"])
            keep = (vgs > 0) & (current > 0) & (gds > 0) & (cgg > 0)
            for v, i, g, o, c in zip(vgs[keep], current[keep], gm[keep], gds[keep], cgg[keep]):
                rows.append((length, v, vds, i / WIDTH * 1e6, g / i, g / o, g / (2 * np.pi * c) / 1e9))
    return np.array(rows)


def write_csv(path, rows, columns, formats):
    with open(path, "w") as handle:
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(f % value for f, value in zip(formats, row)) + "\n")


def summary(tables, delays, corner):
    lines = [f"Kit device tables, {corner}, W = {WIDTH:g} um, nf = 1, VDS = 0.9 V",
             "PMOS figures are magnitudes (VSG, VSD, drain current).", ""]
    lines.append(f"{'device':<10}{'L um':>6}{'gm/ID':>7}{'ID uA/um':>10}{'VGS V':>8}{'gm/gds':>8}{'fT GHz':>8}")
    for device, table in tables.items():
        for length in DEVICES[device][2]:
            part = table[(table[:, 0] == length) & (table[:, 2] == 0.9)]
            for target in SUMMARY_GM_ID:
                # Search down from strong inversion because the short PMOS has a second gm/ID hump near VSG 0.55 V.
                above = np.nonzero(part[:, 4] >= target)[0]
                if len(above) == 0 or above[-1] == len(part) - 1:
                    continue
                low, high = part[above[-1]], part[above[-1] + 1]
                share = (low[4] - target) / (low[4] - high[4])
                value = [low[column] + share * (high[column] - low[column]) for column in (3, 1, 5, 6)]
                lines.append(f"{device:<10}{length:>6.2f}{target:>7.0f}{value[0]:>10.3g}{value[1]:>8.3f}"
                             f"{value[2]:>8.1f}{value[3]:>8.2g}")
        lines.append("")
    lines.append(f"Inverter, L = 0.15 um, Wp = 2 Wn, fan-out {FANOUT}, {WIRE_FF} fF wire on each net")
    lines.append("")
    lines.append(f"{'Wn um':>6}{'tpd rise ps':>13}{'tpd fall ps':>13}{'tr ps':>8}{'tf ps':>8}")
    for row in delays:
        lines.append(f"{row[0]:>6.2f}{row[4]:>13.1f}{row[5]:>13.1f}{row[6]:>8.1f}{row[7]:>8.1f}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="gm/ID and inverter delay tables of the kit devices")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--out", default="build/tables")
    arguments = parser.parse_args()
    corner = CORNERS[arguments.corner]
    out = Path(arguments.out)
    folder = out / "run"

    # Simulate
    devices, probes = device_lines()
    log = run(deck(corner, probes, devices, inverter_lines(corner.vdd)), folder, f"tables_{corner.name}")

    # Device tables
    names = ["v-sweep"] + [f"{name}_{quantity}" for name in probes for quantity in QUANTITIES]
    data = waveforms(folder / "devices.dat", names)
    columns = ["l_um", "vgs", "vds", "id_per_um", "gm_over_id", "gm_over_gds", "ft_ghz"]
    formats = ["%.2f", "%.3f", "%.2f", "%.6g", "%.5g", "%.5g", "%.5g"]
    tables = {}
    for device, (_, _, lengths) in DEVICES.items():
        tables[device] = device_table(data, device, lengths)
        write_csv(out / f"{device}_gmid.csv", tables[device], columns, formats)

    # Delay table
    edges = ("tpr", "tpf", "tr", "tf")
    values = figures(log, [f"{edge}{index}" for index in range(len(INVERTER_WIDTHS)) for edge in edges])
    delays = []
    for index, wn in enumerate(INVERTER_WIDTHS):
        figure = [values[f"{edge}{index}"] for edge in edges]
        if min(figure) <= 0:
            raise SimulationError(f"non-positive delay at Wn = {wn} um")
        delays.append((wn, 2 * wn, FANOUT, WIRE_FF, *(value * 1e12 for value in figure)))
    write_csv(out / "inverter_delay.csv", delays,
              ["wn_um", "wp_um", "fanout", "wire_ff", "tpd_rise_ps", "tpd_fall_ps", "rise_ps", "fall_ps"],
              ["%.2f", "%.2f", "%d", "%g", "%.2f", "%.2f", "%.2f", "%.2f"])

    text = summary(tables, delays, corner)
    (out / "summary.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(f"tables: {error}")
