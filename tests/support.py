# -----------------------------------------------------------------------------
# tests/support.py  raw writer, ngspice and command helpers for tests
# -----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"([a-z0-9_]+) = (\S+)")


# =============================================================================
# Raw files in ngspice layout
# =============================================================================

def raw_plot(vectors, plotname="Transient Analysis", title="synthetic record", binary=True):
    """Bytes of one plot; the first entry of vectors is the scale."""
    names = list(vectors)
    columns = [np.asarray(vectors[name]) for name in names]
    is_complex = any(np.iscomplexobj(column) for column in columns)
    points = len(columns[0])

    lines = [
        f"Title: {title}",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = name if name in ("time", "frequency") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")

    table = np.column_stack(columns).astype(complex if is_complex else float)
    if binary:
        lines.append("Binary:")
        if is_complex:
            pairs = np.empty(table.shape + (2,))
            pairs[..., 0], pairs[..., 1] = table.real, table.imag
            table = pairs
        return ("\n".join(lines) + "\n").encode() + table.astype("<f8").tobytes()

    lines.append("Values:")
    for point, row in enumerate(table):
        if is_complex:
            cells = [f"{value.real:.15e},{value.imag:.15e}" for value in row]
        else:
            cells = [f"{value:.15e}" for value in row]
        lines.append(f" {point}\t{cells[0]}")
        lines.extend(f"\t{cell}" for cell in cells[1:])
        lines.append("")
    return ("\n".join(lines) + "\n").encode()


def write_raw(path, vectors, **options):
    Path(path).write_bytes(raw_plot(vectors, **options))
    return Path(path)


def truncate(path, keep=0.6):
    content = Path(path).read_bytes()
    Path(path).write_bytes(content[:int(len(content) * keep)])


def uneven_time(end, typical, seed, start=0.0):
    """Increasing time points from start to end, spaced 0.4 to 1.6 typical."""
    rng = np.random.default_rng(seed)
    count = int((end - start) / typical * 1.2) + 10
    time = start + np.concatenate(([0.0], np.cumsum(typical * rng.uniform(0.4, 1.6, count))))
    return np.append(time[time < end], end)


# =============================================================================
# ngspice
# =============================================================================

def run_deck(deck, folder):
    """Run tests/cases/deck in folder with ngspice in batch mode."""
    folder = Path(folder)
    shutil.copy(CASES / deck, folder / deck)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result


# =============================================================================
# Commands
# =============================================================================

def run_module(module, folder=None, *arguments, env_folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if env_folder is not None:
        environment["SIGNOFF_DIR"] = str(env_folder)
    command = [sys.executable, "-m", f"measure.{module}"]
    if folder is not None:
        command.append(str(folder))
    command.extend(arguments)
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=300)


def figures(result):
    """Parse name = number lines, insisting that every line parses."""
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.fullmatch(line)
        assert match, f"unparsed line {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


def assert_failed(result):
    assert result.returncode != 0
    assert result.stdout == ""
    reason = result.stderr.strip()
    assert reason and "\n" not in reason, result.stderr
    return reason
