#!/usr/bin/env python3
"""Phase noise by source from a noise bench run"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import jitter  # noqa: E402

SPECTRA = Path("noise_runs") / "spectra.json"


class PlotError(RuntimeError):
    pass


def load(run):
    """The result of a noise bench run folder (or its spectra file) as jitter.plot takes it."""
    path = Path(run)
    if path.is_dir():
        path = path / SPECTRA
    try:
        saved = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    try:
        freq = np.array(saved["freq"], dtype=float)
        shaped = {name: np.array(saved["shaped"][name], dtype=float) for name in jitter.SOURCES}
        free = np.array(saved["free"], dtype=float)
        result = {"jitter_ps": float(saved["jitter_ps"]), "loop": dict(saved["loop"]),
                  "spectra": {"freq": freq, "shaped": shaped, "free": free}}
        label = str(saved["label"])
    except (KeyError, TypeError, ValueError) as error:
        raise PlotError(f"{path} lacks or garbles {error}") from error
    if freq.size < 2 or any(values.shape != freq.shape for values in [free, *shaped.values()]):
        raise PlotError(f"{path}: the spectra do not share one frequency grid")
    return result, label


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the noise bench's run folder, for example build/signoff/.../noise/tt")
    parser.add_argument("png", nargs="?", default="doc/plots/phase_noise.png")
    parser.add_argument("--title", help="the plot's title in place of the run's own label, naming the run")
    args = parser.parse_args(argv)
    print(f"reading {args.run}")
    try:
        result, label = load(args.run)
    except PlotError as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    jitter.plot(result, args.png, args.title or label)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
