#!/usr/bin/env python3
# =============================================================================
# gmid.py  gm/ID and fT sizing tables from ngspice
# =============================================================================

import argparse
import math
import os
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_OUT = ROOT / "build" / "sizing"
PLOT_PATH = ROOT / "doc" / "gmid_ft.png"
GENERATOR = "sizing/gmid.py"

# =============================================================================
# Sweep settings
# =============================================================================

KIT = "ihp-sg13g2"
CORNER_LIB = "cornerMOSlv.lib"

DEVICES = {
    "nmos": "sg13_lv_nmos",
    "pmos": "sg13_lv_pmos",
}
CORNERS = {
    "tt":     ("mos_tt", 27.0),
    "ss_hot": ("mos_ss", 85.0),
}

LENGTHS_UM   = (0.13, 0.26, 0.52)
WIDTH_UM     = 10.0
FINGERS      = 5
VDS_V        = (0.3, 0.6)
VGS_START_V  = 0.2
VGS_STOP_V   = 1.2
VGS_STEP_V   = 0.01
SUPPLY_V     = 1.2
RON_VDS_V    = 0.02
PROCESSES    = 2
RUN_TIMEOUT  = 120

OP_PARAMS = ("ids", "gm", "gds", "cgg", "cgs", "cgsol", "cgdol", "vth")
NODES = ("v(g)", "v(d)", "v(s)")

COLUMNS = (
    "l_um", "vds_v", "vgs_v", "id_ua_per_um", "gm_id", "ft_ghz",
    "gm_gds", "cgs_ff_per_um", "cgg_ff_per_um", "vth_v",
)
FORMATS = {"l_um": "{:.2f}", "vds_v": "{:.2f}", "vgs_v": "{:.3f}"}
LOOKUP_KEYS = ("gm_id", "id_ua_per_um", "vgs_v")


class SweepError(RuntimeError):
    pass


def vgs_grid():
    count = round((VGS_STOP_V - VGS_START_V) / VGS_STEP_V) + 1
    return np.round(VGS_START_V + VGS_STEP_V * np.arange(count), 6)


def length_tag(length_um):
    return f"l{length_um:.2f}".replace(".", "p")

# =============================================================================
# Kit and ngspice setup
# =============================================================================


def kit_files():
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise SweepError("PDK_ROOT is not set, so the SG13G2 models cannot be found")

    ngspice_dir = Path(pdk_root) / KIT / "libs.tech" / "ngspice"
    corner_lib = ngspice_dir / "models" / CORNER_LIB
    if not corner_lib.is_file():
        raise SweepError(f"kit not found: {corner_lib} is missing (PDK_ROOT={pdk_root})")

    osdi_files = sorted((ngspice_dir / "osdi").glob("*.osdi"))
    if not osdi_files:
        raise SweepError(f"kit incomplete: no *.osdi files in {ngspice_dir / 'osdi'}")

    return corner_lib, osdi_files


def write_spiceinit(folder, osdi_files):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set rndseed=1"]
    lines += [f"osdi {path}" for path in osdi_files]
    text = "\n".join(lines) + "\n"

    # Parallel runs share this file. It is rewritten only when its contents
    # change, and then by rename, so a starting run cannot read half of it.
    path = folder / ".spiceinit"
    folder.mkdir(parents=True, exist_ok=True)
    if path.is_file() and path.read_text() == text:
        return
    temporary = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    temporary.write_text(text)
    temporary.replace(path)


def instance_vector(device, param):
    return f"@n.xm1.n{DEVICES[device]}[{param}]"


def sweep_deck(device, corner, length_um, vds_values, corner_lib, data_file):
    section, temp_c = CORNERS[corner]
    polarity = 1.0 if device == "nmos" else -1.0
    source_v = 0.0 if device == "nmos" else SUPPLY_V
    vectors = [instance_vector(device, param) for param in OP_PARAMS] + list(NODES)

    # Gate and drain sources are referenced to the source node, so the sweep
    # variable is Vgs itself for both polarities.
    vds_first = polarity * vds_values[0]
    if len(vds_values) > 1:
        vds_step = polarity * (vds_values[1] - vds_values[0])
        vds_sweep = f" vd {vds_first:.4f} {polarity * vds_values[-1]:.4f} {vds_step:.4f}"
    else:
        vds_sweep = ""

    return "\n".join([
        f"* gm/ID sweep {DEVICES[device]} {section} {temp_c:g} C L={length_um:.2f}u",
        f".lib {corner_lib} {section}",
        f".temp {temp_c:g}",
        "",
        f"vsup s 0 {source_v:g}",
        "vg g s 0",
        f"vd d s {vds_first:.4f}",
        f"XM1 d g s s {DEVICES[device]} w={WIDTH_UM:g}u l={length_um:.2f}u ng={FINGERS}",
        "",
        ".control",
        "save " + " ".join(vectors),
        f"dc vg {polarity * VGS_START_V:.4f} {polarity * VGS_STOP_V:.4f} "
        f"{polarity * VGS_STEP_V:.4f}{vds_sweep}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata {data_file} " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ])

# =============================================================================
# Running and parsing
# =============================================================================


def read_wrdata(path, vectors):
    if not path.is_file():
        raise SweepError(f"ngspice wrote no data file {path}")

    lines = path.read_text().splitlines()
    if not lines:
        raise SweepError(f"{path} is empty")

    header = lines[0].split()
    if header[1:] != vectors:
        raise SweepError(f"{path}: unexpected header {lines[0].strip()!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
        if len(values) != len(vectors) + 1:
            raise SweepError(f"{path}:{number}: expected {len(vectors) + 1} fields, got {len(values)}")
        rows.append(values[1:])

    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path}: non-finite values in ngspice output")
    return {name: data[:, index] for index, name in enumerate(vectors)}


def sweep(device, corner, length_um, workdir, vds_values=VDS_V):
    """Run one ngspice sweep and return the raw instance quantities."""
    if device not in DEVICES:
        raise SweepError(f"unknown device {device!r} (use {', '.join(DEVICES)})")
    if corner not in CORNERS:
        raise SweepError(f"unknown corner {corner!r} (use {', '.join(CORNERS)})")

    corner_lib, osdi_files = kit_files()
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SweepError("ngspice is not on PATH")

    workdir = Path(workdir)
    write_spiceinit(workdir, osdi_files)
    stem = f"{device}_{corner}_{length_tag(length_um)}"
    if len(vds_values) == 1:
        stem += f"_vds{vds_values[0] * 1000:.0f}mv"
    deck_file = workdir / f"{stem}.sp"
    data_file = workdir / f"{stem}.txt"
    log_file = workdir / f"{stem}.log"
    data_file.unlink(missing_ok=True)
    deck_file.write_text(sweep_deck(device, corner, length_um, vds_values, corner_lib, data_file.name))

    env = dict(os.environ, SPICE_USERINIT_DIR=str(workdir))
    result = subprocess.run(
        [ngspice, "-b", deck_file.name], cwd=workdir, env=env,
        capture_output=True, text=True, timeout=RUN_TIMEOUT,
    )
    log_file.write_text(result.stdout + result.stderr)
    errors = [line for line in result.stderr.splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors:
        detail = "\n".join((errors or result.stderr.splitlines())[-5:])
        raise SweepError(f"ngspice failed on {deck_file} (exit {result.returncode}, log {log_file})\n{detail}")

    vectors = [instance_vector(device, param) for param in OP_PARAMS] + list(NODES)
    raw = read_wrdata(data_file, vectors)
    out = {param: raw[instance_vector(device, param)] for param in OP_PARAMS}

    # PMOS quantities are tabulated as magnitudes.
    polarity = 1.0 if device == "nmos" else -1.0
    out["vgs"] = polarity * (raw["v(g)"] - raw["v(s)"])
    out["vds"] = polarity * (raw["v(d)"] - raw["v(s)"])
    if device == "pmos":
        for param in ("ids", "gm", "gds", "vth"):
            out[param] = np.abs(out[param])

    # Check the grid
    expected_vgs = np.tile(vgs_grid(), len(vds_values))
    expected_vds = np.repeat(np.array(vds_values, dtype=float), len(vgs_grid()))
    if len(out["vgs"]) != len(expected_vgs):
        raise SweepError(f"{data_file}: {len(out['vgs'])} points, expected {len(expected_vgs)}")
    if np.max(np.abs(out["vgs"] - expected_vgs)) > 1e-6 or np.max(np.abs(out["vds"] - expected_vds)) > 1e-6:
        raise SweepError(f"{data_file}: bias points do not match the sweep grid")

    for param in ("ids", "gm", "gds", "cgg", "cgsol", "cgdol"):
        if np.any(out[param] <= 0.0):
            raise SweepError(f"{data_file}: {param} is not positive at every point")

    out["l_um"] = np.full(len(expected_vgs), length_um)
    return out


def tabulate(raw):
    cgg_total = raw["cgg"] + raw["cgsol"] + raw["cgdol"]
    cgs_total = raw["cgs"] + raw["cgsol"]
    return {
        "l_um":          raw["l_um"],
        "vds_v":         raw["vds"],
        "vgs_v":         raw["vgs"],
        "id_ua_per_um":  raw["ids"] * 1e6 / WIDTH_UM,
        "gm_id":         raw["gm"] / raw["ids"],
        "ft_ghz":        raw["gm"] / (2.0 * math.pi * cgg_total) * 1e-9,
        "gm_gds":        raw["gm"] / raw["gds"],
        "cgs_ff_per_um": cgs_total * 1e15 / WIDTH_UM,
        "cgg_ff_per_um": cgg_total * 1e15 / WIDTH_UM,
        "vth_v":         raw["vth"],
    }


def on_resistance(device, corner, length_um, vgs_values, workdir, vds_v=RON_VDS_V):
    """Ron*W in ohm*um at a small |Vds|, on the sweep grid."""
    raw = sweep(device, corner, length_um, workdir, vds_values=(vds_v,))
    grid = raw["vgs"]
    result = []
    for vgs in vgs_values:
        index = np.flatnonzero(np.abs(grid - vgs) < 1e-6)
        if len(index) != 1:
            raise SweepError(f"|Vgs| = {vgs} V is not on the {VGS_STEP_V * 1000:g} mV sweep grid")
        ids = raw["ids"][index[0]]
        result.append((vgs, ids * 1e6 / WIDTH_UM, vds_v / ids * WIDTH_UM))
    return result

# =============================================================================
# Table files
# =============================================================================


def table_path(out_dir, device, corner):
    return Path(out_dir) / f"{device}_{corner}.csv"


def merge(tables):
    return {column: np.concatenate([table[column] for table in tables]) for column in COLUMNS}


def write_table(path, table, device, corner):
    section, temp_c = CORNERS[corner]
    lines = [
        f"# Generated by {GENERATOR} from ngspice sweeps of {DEVICES[device]} "
        f"({section}, {temp_c:g} C, W = {WIDTH_UM:g} um, ng = {FINGERS}), do not edit",
        ",".join(COLUMNS),
    ]
    for index in range(len(table["l_um"])):
        fields = [FORMATS.get(column, "{:.6g}").format(table[column][index]) for column in COLUMNS]
        lines.append(",".join(fields))

    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"table not found: {path} (build it with python3 {GENERATOR})")

    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("#"):
        raise SweepError(f"{path}: missing generator line or data")
    if tuple(lines[1].split(",")) != COLUMNS:
        raise SweepError(f"{path}: unexpected columns {lines[1]!r}")

    rows = []
    for number, line in enumerate(lines[2:], start=3):
        try:
            rows.append([float(field) for field in line.split(",")])
        except ValueError:
            raise SweepError(f"{path}:{number}: cannot parse {line!r}") from None
        if len(rows[-1]) != len(COLUMNS):
            raise SweepError(f"{path}:{number}: expected {len(COLUMNS)} fields")

    data = np.array(rows)
    return {column: data[:, index] for index, column in enumerate(COLUMNS)}


def build_tables(out_dir=DEFAULT_OUT, devices=tuple(DEVICES), corners=tuple(CORNERS),
                 lengths=LENGTHS_UM, vds_values=VDS_V):
    out_dir = Path(out_dir)
    workdir = out_dir / "ngspice"
    write_spiceinit(workdir, kit_files()[1])

    jobs = [(device, corner, length) for device in devices for corner in corners for length in lengths]
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        futures = [pool.submit(sweep, device, corner, length, workdir, vds_values) for device, corner, length in jobs]
        raws = [future.result() for future in futures]

    # Write only after every run has succeeded, to avoid a partial set.
    written = []
    for device in devices:
        for corner in corners:
            parts = [tabulate(raw) for job, raw in zip(jobs, raws) if job[:2] == (device, corner)]
            path = table_path(out_dir, device, corner)
            write_table(path, merge(parts), device, corner)
            written.append(path)
    return written

# =============================================================================
# Lookup
# =============================================================================


def lookup(table, length_um, key, value, vds_v=VDS_V[0]):
    """Interpolate every column at one value of gm_id, id_ua_per_um or vgs_v."""
    if key not in LOOKUP_KEYS:
        raise SweepError(f"cannot look up by {key!r} (use {', '.join(LOOKUP_KEYS)})")

    select = (np.abs(table["l_um"] - length_um) < 1e-6) & (np.abs(table["vds_v"] - vds_v) < 1e-6)
    if not np.any(select):
        lengths = ", ".join(f"{length:g}" for length in np.unique(table["l_um"]))
        raise SweepError(f"no rows at L = {length_um} um and |Vds| = {vds_v} V (L in table: {lengths})")

    rows = {column: values[select] for column, values in table.items()}
    order = np.argsort(rows["vgs_v"])
    rows = {column: values[order] for column, values in rows.items()}

    # gm/ID is only single-valued above its peak, so the weak-inversion
    # shoulder below the peak is left out.
    if key == "gm_id":
        start = int(np.argmax(rows["gm_id"]))
        rows = {column: values[start:][::-1] for column, values in rows.items()}

    axis = rows[key]
    if np.any(np.diff(axis) <= 0.0):
        raise SweepError(f"{key} is not monotonic in this table, so it cannot be interpolated")
    if not axis[0] <= value <= axis[-1]:
        raise SweepError(f"{key} = {value} is outside the table ({axis[0]:.4g} to {axis[-1]:.4g})")

    return {column: float(np.interp(value, axis, rows[column])) for column in COLUMNS}

# =============================================================================
# Plot
# =============================================================================


def plot(out_dir=DEFAULT_OUT, png_path=PLOT_PATH, vds_v=VDS_V[0]):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise SweepError("matplotlib is required for the plot (pip install matplotlib)") from None

    tables = {corner: read_table(table_path(out_dir, "nmos", corner)) for corner in CORNERS}
    styles = {"tt": "-", "ss_hot": "--"}
    colours = ("tab:blue", "tab:orange", "tab:green")

    figure, axes = plt.subplots(figsize=(7.0, 4.5), dpi=100)
    for corner, table in tables.items():
        section, temp_c = CORNERS[corner]
        for length, colour in zip(LENGTHS_UM, colours):
            select = (np.abs(table["l_um"] - length) < 1e-6) & (np.abs(table["vds_v"] - vds_v) < 1e-6)
            if not np.any(select):
                raise SweepError(f"no NMOS {corner} rows at L = {length} um, |Vds| = {vds_v} V")
            axes.plot(table["gm_id"][select], table["ft_ghz"][select], styles[corner], color=colour,
                      linewidth=1.4, label=f"L = {length:.2f} um, {corner} ({temp_c:g} C)")

    axes.set_xlabel("gm/ID (1/V)")
    axes.set_ylabel("fT (GHz)")
    axes.set_title(f"sg13_lv_nmos, W = {WIDTH_UM:g} um, ng = {FINGERS}, Vds = {vds_v:g} V", fontsize=10)
    axes.set_xlim(left=0.0)
    axes.set_ylim(bottom=0.0)
    axes.grid(True, linewidth=0.5, alpha=0.5)
    axes.legend(fontsize=8, ncol=2)
    figure.tight_layout()

    png_path = Path(png_path)
    png_path.parent.mkdir(parents=True, exist_ok=True)
    metadata = {"Software": GENERATOR, "Title": "NMOS fT against gm/ID",
                "Description": f"Generated by {GENERATOR} plot"}
    figure.savefig(png_path, dpi=100, metadata=metadata)
    plt.close(figure)
    return png_path

# =============================================================================
# Command line
# =============================================================================


def parse_point(text):
    key, separator, number = text.partition("=")
    if not separator or key not in LOOKUP_KEYS:
        raise argparse.ArgumentTypeError(f"expected KEY=VALUE with KEY one of {', '.join(LOOKUP_KEYS)}")
    try:
        return key, float(number)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {number!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID and fT sizing tables for the SG13G2 LV MOSFETs.")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, help="table folder (default build/sizing)")
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--out", type=Path, default=argparse.SUPPRESS, help="table folder (default build/sizing)")
    commands = parser.add_subparsers(dest="command")

    build = commands.add_parser("build", parents=[common], help="run the sweeps and write the tables (default)")
    build.add_argument("--plot", action="store_true", help="also write doc/gmid_ft.png")

    look = commands.add_parser("lookup", parents=[common], help="interpolate one row of a table")
    look.add_argument("device", choices=DEVICES)
    look.add_argument("corner", choices=CORNERS)
    look.add_argument("length", type=float, help="L in um")
    look.add_argument("point", type=parse_point, help="gm_id=9.3, id_ua_per_um=25 or vgs_v=0.65")
    look.add_argument("--vds", type=float, default=VDS_V[0], help="|Vds| in V (default 0.3)")

    figure = commands.add_parser("plot", parents=[common], help="write doc/gmid_ft.png from the NMOS tables")
    figure.add_argument("--png", type=Path, default=PLOT_PATH)

    ron = commands.add_parser("ron", parents=[common], help="Ron*W at small |Vds|")
    ron.add_argument("device", choices=DEVICES)
    ron.add_argument("corner", choices=CORNERS)
    ron.add_argument("length", type=float, help="L in um")
    ron.add_argument("vgs", type=float, nargs="+", help="|Vgs| in V")
    ron.add_argument("--vds", type=float, default=RON_VDS_V, help="|Vds| in V (default 0.02)")

    args = parser.parse_args(argv)
    try:
        if args.command in (None, "build"):
            for path in build_tables(args.out):
                print(f"wrote {path}")
            if getattr(args, "plot", False):
                print(f"wrote {plot(args.out)}")

        elif args.command == "lookup":
            table = read_table(table_path(args.out, args.device, args.corner))
            key, value = args.point
            row = lookup(table, args.length, key, value, args.vds)
            print(f"{DEVICES[args.device]} {args.corner}, interpolated at {key} = {value:g}")
            for column in COLUMNS:
                print(f"  {column:<15} {row[column]:10.5g}")

        elif args.command == "plot":
            print(f"wrote {plot(args.out, args.png)}")

        elif args.command == "ron":
            points = on_resistance(args.device, args.corner, args.length, args.vgs,
                                   Path(args.out) / "ngspice", args.vds)
            print(f"{DEVICES[args.device]} {args.corner}, L = {args.length:.2f} um, |Vds| = {args.vds:g} V")
            print(f"  {'vgs_v':>7} {'id_ua_per_um':>13} {'ron_ohm_um':>11}")
            for vgs, current, ron_w in points:
                print(f"  {vgs:7.3f} {current:13.4g} {ron_w:11.1f}")

    except SweepError as error:
        print(f"gmid.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
