# -----------------------------------------------------------------------------
# measure/__init__.py  shared errors and post-command plumbing
# -----------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path


class MeasureError(ValueError):
    pass


class _Parser(argparse.ArgumentParser):
    # argparse prints usage over several lines and exits 2; the sign-off tool
    # wants one line of reason, so the error is raised and reported like any other
    def error(self, message):
        raise MeasureError(message)


def parser(module):
    result = _Parser(prog=f"python3 -m {module}", add_help=True)
    result.add_argument("run_dir", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    return result


def run_folder(argument):
    name = argument or os.environ.get("SIGNOFF_DIR")
    if not name:
        raise MeasureError("no run folder given and SIGNOFF_DIR is not set")
    folder = Path(name)
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
        lines.append(f"{name} = {value!r}\n")
    return "".join(lines)


def command(module, compute, options=None, argv=None):
    """Run compute(folder, args) and print its figures; return the exit code."""
    arguments = parser(module)
    if options is not None:
        options(arguments)

    try:
        args = arguments.parse_args(argv)
        folder = run_folder(args.run_dir)
        text = format_figures(compute(folder, args))
    except (ValueError, OSError) as error:
        reason = " ".join(str(error).split()) or type(error).__name__
        print(f"{module}: {reason}", file=sys.stderr)
        return 1

    sys.stdout.write(text)
    return 0
