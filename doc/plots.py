#!/usr/bin/env python3
# Nanrail datasheet plots

import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CONFIG = "signoff/nanrail.toml"
CORNERS = {"tt": "tt, 3.3 V, 27 C", "ss": "ss, 3.0 V, 0 C", "ff": "ff, 3.6 V, 110 C"}


def simulate(bench, corner, keep):
    """Run one bench at one corner and copy its run folder aside."""
    print(f"running {bench} at {corner}")
    subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner],
                   cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    folders = list((ROOT / "build/signoff" / f"nanrail.sim.{bench}/spec" / bench).glob(f"{corner}*"))
    if len(folders) != 1:
        raise SystemExit(f"expected one run folder of {bench} at {corner}, found {len(folders)}")
    target = keep / f"{bench}_{corner}"
    shutil.copytree(folders[0], target, dirs_exist_ok=True)
    return target


def finish(figure, axes, xlabel, ylabel, title, name):
    """Label, grid and save one plot."""
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(ROOT / name)
    print(f"wrote {name}")


def plot_ugf(keep):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, label in CORNERS.items():
        text = (simulate("ugf", corner, keep) / "run.log").read_text()
        points = sorted(measure.read_points(text, "ugf_point", 2))
        axes.plot([cm for cm, _ in points], [ugf / 1e6 for _, ugf in points], label=label)
    finish(figure, axes, "input common mode (V)", "unity-gain frequency (MHz)",
           "UGF into 100 pF, output at mid-supply (extracted input)", "doc/ugf_vs_cm.png")


def plot_wake(keep):
    folder = simulate("wake", "ss", keep)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for path, label in ((folder / "wake_code_-32", "code -32"), (folder / "wake_code_31", "code +31")):
        times, values = measure.read_waveform(path)
        axes.plot([time * 1e6 for time in times], values, label=label)
    axes.set_xlim(0, 6)
    finish(figure, axes, "time (us), pd falls at 1 us", "out (V)",
           "Wake into a discharged 100 pF at ss, 3.0 V, 0 C (extracted input stage)", "doc/wake.png")


def main():
    keep = ROOT / "build/plots"
    keep.mkdir(parents=True, exist_ok=True)
    plot_ugf(keep)
    plot_wake(keep)


if __name__ == "__main__":
    main()
