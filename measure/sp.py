# -----------------------------------------------------------------------------
# measure/sp.py  input match and stability from hg.s2p and lg.s2p
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, command

BAND        = (2.40e9, 2.50e9)
K_SWEEP     = (0.1e9, 10e9)
LOAD        = 1.0
Z0          = 100.0


# =============================================================================
# Touchstone
# =============================================================================

def _option_line(path, line):
    tokens = line[1:].upper().split()
    if any(token in ("Y", "Z", "H", "G") for token in tokens):
        raise MeasureError(f"{path}: holds no S-parameters ({line})")

    resistance = 50.0
    if "R" in tokens:
        position = tokens.index("R")
        try:
            resistance = float(tokens[position + 1])
        except (IndexError, ValueError):
            raise MeasureError(f"{path}: option line has no reference after R") from None
    return resistance


def _check_text(path):
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None

    references, rows = [], 0
    for number, line in enumerate(text.splitlines(), 1):
        content = line.split("!", 1)[0].strip()
        if not content:
            continue
        if content.startswith("#"):
            references.append(_option_line(path, content))
            continue
        if content.startswith("["):
            raise MeasureError(f"{path}: Touchstone 2 keywords are not supported")

        fields = content.split()
        if len(fields) != 9:
            raise MeasureError(f"{path}: line {number} has {len(fields)} numbers, not 9")
        try:
            [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds a non-number") from None
        rows += 1

    if len(references) != 1:
        raise MeasureError(f"{path}: {len(references)} option lines, one expected")
    if rows < 2:
        raise MeasureError(f"{path}: fewer than two frequency points")
    return references[0], rows


def load(path, z0=Z0):
    """Frequency in Hz and S as an (n, 2, 2) array from a 2-port Touchstone file."""
    import skrf

    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    reference, rows = _check_text(path)
    if abs(reference - z0) > 1e-9 * z0:
        raise MeasureError(f"{path}: reference impedance is {reference:g} ohm, not {z0:g}")

    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasureError(f"{path}: scikit-rf cannot read it ({error})") from None

    freq = np.asarray(network.f, dtype=float)
    s = np.asarray(network.s)
    if s.shape != (rows, 2, 2) or freq.shape != (rows,):
        raise MeasureError(f"{path}: read {s.shape} S-parameters from {rows} lines")
    if not (np.all(np.isfinite(s)) and np.all(np.isfinite(freq))):
        raise MeasureError(f"{path}: holds NaN or inf")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{path}: frequencies are not increasing")
    return freq, s


# =============================================================================
# Figures
# =============================================================================

def gamma_in(s, load=LOAD):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    with np.errstate(divide="ignore", invalid="ignore"):
        return s11 + s12 * s21 * load / (1.0 - s22 * load)


def rollett_k(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return ((1.0 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2)
                / (2.0 * np.abs(s12 * s21)))


def edwards_sinsky_mu(s):
    """Geometric stability factor; above 1 alone is necessary and sufficient."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return ((1.0 - np.abs(s11) ** 2)
                / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)))


def worst_return_db(freq, gamma, low=BAND[0], high=BAND[1]):
    """Largest 20 log10 |gamma| over [low, high], band edges interpolated."""
    if freq[0] > low or freq[-1] < high:
        raise MeasureError(f"sweep {freq[0]:.6g} to {freq[-1]:.6g} Hz misses the band")
    with np.errstate(divide="ignore"):
        level = 20.0 * np.log10(np.abs(gamma))
    inside = (freq >= low) & (freq <= high)
    values = np.concatenate((np.interp([low, high], freq, level), level[inside]))
    if not np.all(np.isfinite(values)):
        raise MeasureError("input reflection is not finite in the band")
    return float(values.max())


def least_factor(freq, factor, name, low=K_SWEEP[0], high=K_SWEEP[1]):
    """Least stability factor over [low, high]; the sweep must cover both ends."""
    if freq[0] > low * (1 + 1e-6) or freq[-1] < high * (1 - 1e-6):
        raise MeasureError(
            f"sweep {freq[0]:.6g} to {freq[-1]:.6g} Hz does not cover {low:.6g} to {high:.6g} Hz")
    if not np.all(np.isfinite(factor)):
        raise MeasureError(f"{name} is not finite over the sweep")
    return float(np.min(factor))


def figures(name, freq, s):
    return {
        f"s11_{name}_db": worst_return_db(freq, gamma_in(s)),
        f"k_{name}_min":  least_factor(freq, rollett_k(s), "Rollett K"),
        f"mu_{name}_min": least_factor(freq, edwards_sinsky_mu(s), "mu"),
    }


# =============================================================================
# Command
# =============================================================================

def options(parser):
    parser.add_argument("--z0", type=float, default=Z0,
                        help="reference impedance the files must carry (ohm)")


def compute(folder, args):
    result = {}
    for name in ("hg", "lg"):
        path = folder / f"{name}.s2p"
        freq, s = load(path, args.z0)
        try:
            result.update(figures(name, freq, s))
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
    return result


def main(argv=None):
    return command("measure.sp", compute, options, argv)


if __name__ == "__main__":
    sys.exit(main())
