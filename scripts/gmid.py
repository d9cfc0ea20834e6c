#!/usr/bin/env python3
"""gm/ID and delay tables"""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ("nmos", "pmos")
LENGTHS_UM = (0.13, 0.2, 0.3, 0.5, 1.0)
VDS_VALUES = (0.5, 0.2)
WIDTH_UM = 10.0
FINGERS = 5
VGS_STEP = 0.005
VGS_MAX = 1.2
INVERTER_WN_UM = (1.0, 2.0, 4.0)
INVERTER_L_UM = 0.13
INVERTER_SUPPLIES = (1.0, 1.2)
TABLE_COLUMNS = ("l_um", "vgs", "id_w", "gm_id", "gm_gds", "ft", "cgg_w", "vth")
DELAY_COLUMNS = ("wn_um", "wp_um", "vdd", "rise_ps", "fall_ps", "cin_ff")
FIGURE_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.IGNORECASE)


class TableError(Exception):
    pass


def length_tag(length_um):
    return "l" + f"{length_um:g}".replace(".", "p")


def vds_tag(vds):
    return "vds" + f"{vds:g}".replace(".", "p")


def table_path(out_dir, device, corner, vds):
    return Path(out_dir) / f"{device}_{corner}_{vds_tag(vds)}.csv"


def delay_path(out_dir, corner):
    return Path(out_dir) / f"inverter_{corner}.csv"


def kit_osdi_dir(header_text):
    match = re.search(r"^\s*\.lib\s+(\S+)/models/cornerMOSlv\.lib", header_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise TableError("header has no cornerMOSlv.lib line, cannot locate the kit")
    return Path(match.group(1)) / "osdi"


def header_supply(header_text):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.]+)", header_text, re.MULTILINE | re.IGNORECASE)
    return float(match.group(1)) if match else None


def write_spiceinit(run_dir, header_text):
    osdi = kit_osdi_dir(header_text)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi {osdi / name}")
    (run_dir / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(run_dir, deck_name):
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(run_dir), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=run_dir, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_dir / (Path(deck_name).stem + ".log")).write_text(log)
    if result.returncode != 0:
        raise TableError(f"ngspice failed in {run_dir}/{deck_name}")
    return log


# Device sweep deck

def instance_name(length_um, vds):
    return f"xm_{length_tag(length_um)}_{vds_tag(vds)}"


def device_deck(device, corner, header):
    sign = 1 if device == "nmos" else -1
    lines = [f"* {device} gm/ID sweep at {corner}", f".include {header}", "vg g 0 0"]
    for vds in VDS_VALUES:
        lines.append(f"vd_{vds_tag(vds)} d_{vds_tag(vds)} 0 {sign * vds:g}")
    for length in LENGTHS_UM:
        for vds in VDS_VALUES:
            lines.append(f"{instance_name(length, vds)} d_{vds_tag(vds)} g 0 0 sg13_lv_{device} "
                         f"w={WIDTH_UM:g}u l={length:g}u ng={FINGERS}")

    # Collect operating point of each instance
    quantities = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth")
    saves, lets, names = [], [], []
    for length in LENGTHS_UM:
        for vds in VDS_VALUES:
            inner = f"@n.{instance_name(length, vds)}.nsg13_lv_{device}"
            for quantity in quantities:
                saves.append(f"{inner}[{quantity}]")
                name = f"{quantity}_{length_tag(length)}_{vds_tag(vds)}"
                lets.append(f"let {name} = {inner}[{quantity}]")
                names.append(name)
    lines += [".control", "save " + " ".join(saves),
              f"dc vg 0 {sign * VGS_MAX:g} {sign * VGS_STEP:g}"]
    lines += lets
    lines += ["set wr_singlescale", "set wr_vecnames", "wrdata sweep.txt " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_wrdata(path):
    text = Path(path).read_text().split("\n")
    rows = [line.split() for line in text if line.strip()]
    if len(rows) < 2:
        raise TableError(f"{path} holds no data")
    header = rows[0]
    columns = {name: [] for name in header}
    for row in rows[1:]:
        if len(row) != len(header):
            raise TableError(f"{path} has a row of {len(row)} fields, expected {len(header)}")
        for name, value in zip(header, row):
            columns[name].append(float(value))
    return columns


def device_rows(columns, length_um, vds):
    suffix = f"_{length_tag(length_um)}_{vds_tag(vds)}"
    scale = next(iter(columns))
    rows = []
    for k, vgs in enumerate(columns[scale]):
        current = abs(columns["ids" + suffix][k])
        gm = abs(columns["gm" + suffix][k])
        gds = abs(columns["gds" + suffix][k])

        # Add overlap capacitance because the model's cgg leaves it out
        cgg = columns["cgg" + suffix][k] + columns["cgsol" + suffix][k] + columns["cgdol" + suffix][k]
        width = WIDTH_UM * 1e-6
        rows.append({
            "l_um": length_um,
            "vgs": round(abs(vgs), 6),
            "id_w": current / width,
            "gm_id": gm / current if current > 0 else 0.0,
            "gm_gds": gm / gds if gds > 0 else 0.0,
            "ft": gm / (2 * math.pi * cgg) if cgg > 0 else 0.0,
            "cgg_w": cgg / width,
            "vth": abs(columns["vth" + suffix][k]),
        })
    return rows


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{row[key]:.6g}" for key in columns})


def build_device(device, corner, header, out_dir, run_root):
    run_dir = run_root / f"gmid-{device}-{corner}"
    run_dir.mkdir(parents=True, exist_ok=True)
    header_text = Path(header).read_text()
    write_spiceinit(run_dir, header_text)
    (run_dir / "sweep.sp").write_text(device_deck(device, corner, Path(header).resolve()))
    run_ngspice(run_dir, "sweep.sp")
    columns = read_wrdata(run_dir / "sweep.txt")
    written = []
    for vds in VDS_VALUES:
        rows = []
        for length in LENGTHS_UM:
            rows += device_rows(columns, length, vds)
        path = table_path(out_dir, device, corner, vds)
        write_csv(path, TABLE_COLUMNS, rows)
        written.append(path)
    return written


# Inverter delay deck

def inverter_stage(name, supply, input_node, output_node, wn):
    return (f"x{name}n {output_node} {input_node} 0 0 sg13_lv_nmos w={wn:g}u l={INVERTER_L_UM:g}u ng=1\n"
            f"x{name}p {output_node} {input_node} {supply} {supply} sg13_lv_pmos w={2 * wn:g}u "
            f"l={INVERTER_L_UM:g}u ng=1")


def chain_tag(wn, vdd):
    return f"w{wn:g}_v{vdd:g}".replace(".", "p")


def delay_deck(corner, header, supplies):
    lines = [f"* inverter fan-out-of-4 delay at {corner}", f".include {header}"]
    measures = []
    for vdd in supplies:
        for wn in INVERTER_WN_UM:
            tag = chain_tag(wn, vdd)
            supply = f"s_{tag}"
            lines.append(f"vs_{tag} {supply} 0 {vdd:g}")

            # Shape the input edge with an inverter that also drives fan-out 4
            lines.append(f"vp_{tag} p_{tag} 0 pulse(0 {vdd:g} 100p 20p 20p 500p 1n)")
            lines.append(inverter_stage(f"sh_{tag}", supply, f"p_{tag}", f"a_{tag}", wn))
            lines.append(f"vin_{tag} a_{tag} i_{tag} 0")
            for k in range(3):
                lines.append(inverter_stage(f"sd{k}_{tag}", supply, f"a_{tag}", f"sdo{k}_{tag}", wn))

            # Device under test with four equal loads
            lines.append(inverter_stage(f"dut_{tag}", supply, f"i_{tag}", f"o_{tag}", wn))
            for k in range(4):
                lines.append(inverter_stage(f"ld{k}_{tag}", supply, f"o_{tag}", f"ldo{k}_{tag}", wn))

            half = vdd / 2
            measures += [
                f".meas tran fall_{tag} trig v(i_{tag}) val={half:g} rise=2 targ v(o_{tag}) val={half:g} fall=2",
                f".meas tran rise_{tag} trig v(i_{tag}) val={half:g} fall=2 targ v(o_{tag}) val={half:g} rise=2",
                f".meas tran charge_{tag} integ i(vin_{tag}) from=1.6n to=2.05n",
            ]
    lines += measures
    lines += [".tran 0.2p 2.1n 0 0.5p", ".options method=trap", ".end"]
    return "\n".join(lines) + "\n"


def parse_figures(log):
    figures = {}
    for line in log.split("\n"):
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def delay_rows(figures, supplies):
    rows = []
    for vdd in supplies:
        for wn in INVERTER_WN_UM:
            tag = chain_tag(wn, vdd).lower()
            try:
                rise, fall, charge = figures[f"rise_{tag}"], figures[f"fall_{tag}"], figures[f"charge_{tag}"]
            except KeyError as missing:
                raise TableError(f"delay measure {missing} did not complete") from None
            rows.append({"wn_um": wn, "wp_um": 2 * wn, "vdd": vdd, "rise_ps": rise * 1e12,
                         "fall_ps": fall * 1e12, "cin_ff": charge / vdd * 1e15})
    return rows


def build_delay(corner, header, out_dir, run_root):
    run_dir = run_root / f"gmid-inverter-{corner}"
    run_dir.mkdir(parents=True, exist_ok=True)
    header_text = Path(header).read_text()
    write_spiceinit(run_dir, header_text)
    supplies = list(INVERTER_SUPPLIES)
    corner_supply = header_supply(header_text)
    if corner_supply is not None and all(abs(corner_supply - vdd) > 1e-6 for vdd in supplies):
        supplies.append(corner_supply)
    (run_dir / "delay.sp").write_text(delay_deck(corner, Path(header).resolve(), supplies))
    log = run_ngspice(run_dir, "delay.sp")
    rows = delay_rows(parse_figures(log), supplies)
    path = delay_path(out_dir, corner)
    write_csv(path, DELAY_COLUMNS, rows)
    return [path]


# Table reading

def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"table {path} does not exist")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not set(TABLE_COLUMNS) <= set(reader.fieldnames):
            raise TableError(f"table {path} lacks the columns {', '.join(TABLE_COLUMNS)}")
        try:
            rows = [{key: float(row[key]) for key in TABLE_COLUMNS} for row in reader]
        except (TypeError, ValueError):
            raise TableError(f"table {path} has a field that is not a number") from None
    if not rows:
        raise TableError(f"table {path} holds no rows")
    return rows


def lookup(device, corner, length_um, gm_id, vds=0.5, tables=None):
    """Return the table row whose gm/ID is nearest, on the strong-inversion side of the peak."""
    tables = Path(tables) if tables else ROOT / "build" / "tables"
    rows = [row for row in read_table(table_path(tables, device, corner, vds))
            if abs(row["l_um"] - length_um) < 1e-6]
    if not rows:
        raise TableError(f"no rows at L={length_um:g} um in the {device} {corner} table")
    rows.sort(key=lambda row: row["vgs"])

    # Skip the subthreshold rise because gm/ID is double-valued there
    peak = max(range(len(rows)), key=lambda k: rows[k]["gm_id"])
    candidates = rows[peak:]
    if gm_id > rows[peak]["gm_id"] * 1.001:
        raise TableError(f"gm/ID {gm_id:g} exceeds the peak {rows[peak]['gm_id']:.3g} "
                         f"of {device} {corner} L={length_um:g}")
    return min(candidates, key=lambda row: abs(row["gm_id"] - gm_id))


# Headline document

HEADLINE_GM_ID = (10, 15, 20)
HEADLINE_LENGTHS = (0.13, 0.3)

GUIDE = """# gm/ID and delay tables

The device tables give the small-signal figures of the kit's sg13_lv_nmos and sg13_lv_pmos against gate voltage,
so that you can size a transistor from its gm/ID. The delay tables give the fan-out-of-4 delay of a
minimum-length inverter. `python3 scripts/gmid.py` builds both into build/tables/ from the kit models of each corner.

## Building the tables

Run all three corners from the corner model headers (three ngspice runs at once, one thread each):

    python3 scripts/gmid.py --corners tt=HEADER_TT slow=HEADER_SLOW fast=HEADER_FAST --out build/tables --doc doc/tables.md

Run one corner from one header, or from $SIGNOFF_HEADER when `--header` is left out:

    python3 scripts/gmid.py --header HEADER --corner tt --out build/tables

The runs go in build/runs/gmid-*. A run takes well under a minute.

## Device tables

Each device is one instance of W = 10 um in 5 fingers of 2 um, with source and bulk at ground (the PMOS is
simulated with negative voltages). The gate is swept from 0 to 1.2 V in 5 mV steps at |VDS| = 0.5 V and,
in a second set, 0.2 V. There is one file per device, corner and drain voltage, for example
`nmos_slow_vds0p5.csv`, holding every length (0.13, 0.2, 0.3, 0.5 and 1.0 um).

| Column | Meaning | Unit |
|---|---|---|
| l_um | drawn gate length | um |
| vgs | gate-source voltage magnitude | V |
| id_w | drain current per drawn width | A/m (equal to uA/um) |
| gm_id | transconductance efficiency | 1/V |
| gm_gds | intrinsic gain | V/V |
| ft | gm / (2 pi Cgg) | Hz |
| cgg_w | total gate capacitance per width, overlap included | F/m (1e-9 F/m is 1 fF/um) |
| vth | threshold voltage reported by the model at that bias | V |

Note that the model's own cgg excludes the gate overlap capacitance, so the script adds the source and drain
overlap terms. The resulting fT matches the model's unity-gain frequency. The figures per width were
simulated with 2 um fingers, so they apply directly to devices with fingers close to 2 um.
Each corner's header sets its temperature (27 °C typical, 125 °C slow, -40 °C fast).

To size a device, you pick gm/ID and L, read id_w, and set W = ID / id_w. The function
`lookup(device, corner, length_um, gm_id, vds=0.5)` in scripts/gmid.py returns the row nearest the given gm/ID
on the strong-inversion side of the gm/ID peak. Cite an entry in a circuit comment by device, corner, L and
gm/ID, for example "gm/ID 12 at slow for 5 mA, see nmos table L=0.13".

## Delay tables

The inverter has Wn = 1, 2 or 4 um and Wp = 2 Wn at L = 0.13 um, one finger. It is driven by an equal
inverter that also drives fan-out 4 and it drives four equal inverters. Rise and fall are the output's
50% crossing delays after the input's 50% crossing. The input capacitance is the charge taken by the
input on its rising edge divided by the supply, so it includes the Miller effect of the switching stage.
The supplies are 1.0 V (vdd10) and 1.2 V, with the corner's own vdd12 (1.14 V slow, 1.26 V fast) added.
There is one file per corner, for example `inverter_tt.csv`. Cite an entry as "fan-out-of-4 delay table,
Wn=2 at slow, 1.0 V".
"""


def headline_document(out_dir, corners):
    lines = [GUIDE, "## Headline entries", "",
             "This section is generated by scripts/gmid.py from the tables at |VDS| = 0.5 V (nearest 5 mV row).", ""]
    lines += ["| Device | Corner | L (um) | gm/ID (1/V) | ID/W (uA/um) | fT (GHz) | gm/gds | VGS (V) |",
              "|---|---|---|---|---|---|---|---|"]
    for device in DEVICES:
        for corner in corners:
            for length in HEADLINE_LENGTHS:
                for target in HEADLINE_GM_ID:
                    row = lookup(device, corner, length, target, 0.5, out_dir)
                    lines.append(f"| {device} | {corner} | {length:g} | {row['gm_id']:.1f} | {row['id_w']:.2f} | "
                                 f"{row['ft'] / 1e9:.1f} | {row['gm_gds']:.1f} | {row['vgs']:.3f} |")
    lines += ["", "| Corner | Supply (V) | Wn (um) | Rise (ps) | Fall (ps) | Input capacitance (fF) |",
              "|---|---|---|---|---|---|"]
    for corner in corners:
        with open(delay_path(out_dir, corner), newline="") as handle:
            for row in csv.DictReader(handle):
                lines.append(f"| {corner} | {float(row['vdd']):g} | {float(row['wn_um']):g} | "
                             f"{float(row['rise_ps']):.1f} | {float(row['fall_ps']):.1f} | {float(row['cin_ff']):.2f} |")
    return "\n".join(lines) + "\n"


# Command line

def build_corner(corner, header, out_dir, run_root):
    written = []
    for device in DEVICES:
        written += build_device(device, corner, header, out_dir, run_root)
    written += build_delay(corner, header, out_dir, run_root)
    return written


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Build gm/ID and inverter delay tables from the kit models.")
    parser.add_argument("--header", help="corner model header (default $SIGNOFF_HEADER)")
    parser.add_argument("--corner", default="tt", help="corner name used in the file names")
    parser.add_argument("--corners", nargs="+", metavar="NAME=HEADER", help="build several corners at once")
    parser.add_argument("--out", default=str(ROOT / "build" / "tables"))
    parser.add_argument("--doc", help="write the guide with headline entries to this file")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    if arguments.corners:
        corners = dict(item.split("=", 1) for item in arguments.corners)
    else:
        header = arguments.header or os.environ.get("SIGNOFF_HEADER")
        if not header:
            print("gmid: give --header, --corners or $SIGNOFF_HEADER", file=sys.stderr)
            return 2
        corners = {arguments.corner: header}
    for corner, header in corners.items():
        if not Path(header).is_file():
            print(f"gmid: header {header} for {corner} does not exist", file=sys.stderr)
            return 2

    out_dir = Path(arguments.out)
    out_dir.mkdir(parents=True, exist_ok=True)
    run_root = ROOT / "build" / "runs"
    start = time.monotonic()

    # Run one task per device and corner
    tasks = []
    for corner, header in corners.items():
        for device in DEVICES:
            tasks.append((f"{device} sweep at {corner}", build_device, (device, corner, header, out_dir, run_root)))
        tasks.append((f"inverter delay at {corner}", build_delay, (corner, header, out_dir, run_root)))
    failed = False
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(arguments.jobs, 3))) as pool:
        futures = {pool.submit(function, *task_arguments): label for label, function, task_arguments in tasks}
        print(f"gmid: {len(tasks)} runs, {min(arguments.jobs, 3)} at once", flush=True)
        for future in concurrent.futures.as_completed(futures):
            label = futures[future]
            try:
                paths = future.result()
            except TableError as error:
                failed = True
                print(f"gmid: {label} failed: {error}", flush=True)
                continue
            print(f"gmid: {label} done after {time.monotonic() - start:.0f} s, "
                  f"wrote {', '.join(path.name for path in paths)}", flush=True)
    if failed:
        return 1

    if arguments.doc:
        Path(arguments.doc).write_text(headline_document(out_dir, list(corners)))
        print(f"gmid: wrote {arguments.doc}", flush=True)
    print(f"gmid: finished in {time.monotonic() - start:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
