#!/usr/bin/env python3
# Nanrail datasheet plots

import csv
import re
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
SIGNOFF = ROOT / "build/signoff/nanrail/spec"
INPUT_SIGNOFF = ROOT / "build/signoff/nanrail_input/spec"
EXTRA = ROOT / "build/plots"
CORNERS = {"tt": "tt, 3.3 V, 27 C", "ss": "ss, 3.0 V, 0 C", "ff": "ff, 3.6 V, 110 C"}
LOADS_PF = [10, 22, 47, 100, 220]
CURRENTS_MA = [0.5, 1, 2, 3, 4, 5]
MODEL_LINE = re.compile(r"^model ugf_point (\S+) (\S+) (\S+)\s*$", re.M)


def need(path):
    if not path.exists():
        raise SystemExit(f"{path} is missing: run make signoff first")
    return path


def simulate(bench, corner, at):
    """Run one bench at one corner with --at values into build/plots, and return its spec folder."""
    out = EXTRA / f"{bench}_{corner}"
    print(f"running {bench} at {corner} with {at}")
    options = [word for value in at for word in ("--at", value)]
    # Points beyond a row's limit, such as 5 mA of load, make signoff sim exit with 1 while every run is kept
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out), *options],
                          cwd=ROOT, stdout=subprocess.DEVNULL)
    if done.returncode not in (0, 1):
        raise SystemExit(f"signoff sim of {bench} at {corner} failed with {done.returncode}")
    return out / "spec" / bench


def printed(text, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise SystemExit(f"expected one {name} line, found {len(found)}")
    return float(found[0])


def finish(figure, axes, xlabel, ylabel, title, name, legend=True):
    """Label, grid and save one plot."""
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    if legend:
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / name)
    plt.close(figure)
    print(f"wrote {name}")


def plot_ugf_and_gm():
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner, label in CORNERS.items():
        text = need(SIGNOFF / "ugf" / corner / "run.log").read_text()
        points = sorted(measure.read_points(text, "ugf_point", 2))
        axes.plot([cm for cm, _ in points], [ugf / 1e6 for _, ugf in points], label=label)
    finish(figure, axes, "input common mode (V)", "UGF (MHz)",
           "Open-loop UGF into 100 pF (signoff run, input, sum and DACs extracted)", "doc/ugf_vs_cm.png")

    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner, label in CORNERS.items():
        text = need(INPUT_SIGNOFF / "gm" / corner / "run.log").read_text()
        points = sorted(measure.read_points(text, "gm_point", 2))
        axes.plot([cm for cm, _ in points], [gm * 1e6 for _, gm in points], label=label)
    finish(figure, axes, "input common mode (V)", "input gm (uS)",
           "Input-stage gm (signoff run, extracted layout)", "doc/gm_vs_cm.png")


def plot_model():
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner, label in CORNERS.items():
        text = need(SIGNOFF / "model" / corner / "command.log").read_text()
        rows = sorted((float(cm), float(model), float(transistor)) for cm, model, transistor in MODEL_LINE.findall(text))
        if not rows:
            raise SystemExit(f"no model points at {corner}")
        line, = axes.plot([row[0] for row in rows], [row[2] / 1e6 for row in rows], label=f"{label}, transistors")
        axes.plot([row[0] for row in rows], [row[1] / 1e6 for row in rows], "--", color=line.get_color(),
                  label=f"{label}, model")
    finish(figure, axes, "input common mode (V)", "UGF (MHz)", "Model against transistors (signoff run, model bench)",
           "doc/model_vs_transistors.png")


def plot_offsets():
    values = need(SIGNOFF / "values.csv")
    trimmed = []
    with values.open() as handle:
        for record in csv.DictReader(handle):
            if record["row"] == "offset_trimmed":
                trimmed.append(float(record["value"]))
    untrimmed, signed = [], []
    for folder in sorted((SIGNOFF / "trim").glob("tt_sample_*")):
        text = (folder / "command.log").read_text()
        untrimmed.append(printed(text, "offset_untrimmed_mv"))
        found = re.findall(r"^trim: mid found \S+ offset (\S+) uV\s*$", text, re.M)
        if len(found) != 1:
            raise SystemExit(f"{folder} gives no found offset")
        signed.append(float(found[0]) / 1000)
    if len(signed) != 30 or len(trimmed) != 30:
        raise SystemExit(f"expected 30 trimmed samples, found {len(signed)} and {len(trimmed)}")
    figure, (left, right) = plt.subplots(1, 2, figsize=(6, 3.0), dpi=100)
    left.hist(untrimmed, bins=12, color="tab:gray")
    left.set_xlabel("untrimmed offset (mV)")
    left.set_ylabel("samples")
    left.grid(True, alpha=0.3)
    right.hist(signed, bins=12, color="tab:blue")
    right.set_xlabel("trimmed offset (mV)")
    right.grid(True, alpha=0.3)
    figure.suptitle("30 mismatch samples at tt (signoff run, input, sum and DACs extracted)", fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/offset_histogram.png")
    plt.close(figure)
    print("wrote doc/offset_histogram.png")


def plot_trimmed_span():
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    folders = sorted((SIGNOFF / "trim").glob("tt_sample_*"))
    if len(folders) != 30:
        raise SystemExit(f"expected 30 trim samples, found {len(folders)}")
    for folder in folders:
        rows = []
        for line in need(folder / "trim_sweep.txt").read_text().splitlines():
            if line.split():
                _, level, offset = (float(word) for word in line.split())
                rows.append((level, offset * 1e3))
        axes.plot([level for level, _ in rows], [offset for _, offset in rows], color="tab:blue", alpha=0.4, lw=0.8)
    for limit in (-1.0, 1.0):
        axes.axhline(limit, color="tab:red", lw=0.8)
    finish(figure, axes, "input common mode (V)", "trimmed offset (mV)",
           "Offset after the three searches, 30 samples at tt (signoff run)", "doc/trimmed_offset_vs_cm.png",
           legend=False)


def plot_step_temperature():
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    temperatures = (0, 27, 110)
    for corner, label in CORNERS.items():
        text = need(SIGNOFF / "model" / corner / "command.log").read_text()
        axes.plot(temperatures, [printed(text, f"trim_step_{temperature}c_uv") for temperature in temperatures], "o-",
                  label=", ".join(label.split(", ")[:2]))
    finish(figure, axes, "temperature (C)", "trim step (uV)",
           "Trim step against temperature (signoff run, model bench)",
           "doc/trim_step_vs_temperature.png")


def one_run(folder, name):
    """The run folder of one point; signoff adds the rows' own points to the --at values."""
    run = folder / name
    if not (run / "run.log").exists():
        raise SystemExit(f"no run {run}")
    return (run / "run.log").read_text()


def plot_phase_margin():
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    loads = ",".join(f"{load * 1e-12:g}" for load in LOADS_PF)
    for corner, label in CORNERS.items():
        folder = simulate("loop", corner, [f"cl={loads}", "cmfrac=0.5"])
        for suffix, style, text in (("", "o-", ""), ("_rl_300", "s--", ", with 300 ohm")):
            margins = [printed(one_run(folder, f"{corner}_cl_{load * 1e-12:g}_cmfrac_0.5{suffix}"), "pm_deg")
                       for load in LOADS_PF]
            axes.semilogx(LOADS_PF, margins, style, label=label + text)
    finish(figure, axes, "load capacitance (pF)", "phase margin (deg)",
           "Phase margin, mid-supply common mode (input, sum and DACs extracted)", "doc/pm_vs_load.png")


def plot_swing():
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    currents = ",".join(f"{current * 1e-3:g}" for current in CURRENTS_MA)
    folder = simulate("swing", "ss", [f"iload={currents}"])
    for temperature in (0, 110):
        texts = [one_run(folder, f"ss_iload_{current * 1e-3:g}_temp_{temperature}") for current in CURRENTS_MA]
        axes.plot(CURRENTS_MA, [printed(text, "swing_high_v") for text in texts], "o-",
                  label=f"to vdd, sourcing, {temperature} C")
        axes.plot(CURRENTS_MA, [printed(text, "swing_low_v") for text in texts], "s--",
                  label=f"to ground, sinking, {temperature} C")
    finish(figure, axes, "load current (mA)", "headroom (V)", "Output headroom at ss, 3.0 V (input, sum and DACs extracted)",
           "doc/swing_vs_current.png")


def plot_wake():
    folder = simulate("wake", "ss", ["vdd=3.0"])
    runs = list(folder.glob("ss*"))
    if len(runs) != 1:
        raise SystemExit(f"expected one wake run, found {len(runs)}")
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    records = ((runs[0] / "wake_code_-32", "codes at their lowest"), (runs[0] / "wake_code_31", "codes at their highest"))
    for path, label in records:
        times, values = measure.read_waveform(path)
        axes.plot([time * 1e6 for time in times], values, label=label)
    axes.set_xlim(0, 6)
    finish(figure, axes, "time (us), pd falls at 1 us", "out (V)",
           "Wake into a discharged 100 pF at ss, 3.0 V, 0 C (input, sum and DACs extracted)", "doc/wake.png")


def main():
    # signoff sim writes only into folders of its own, so earlier plot runs are cleared
    shutil.rmtree(EXTRA, ignore_errors=True)
    EXTRA.mkdir(parents=True)
    plot_ugf_and_gm()
    plot_model()
    plot_offsets()
    plot_trimmed_span()
    plot_step_temperature()
    plot_phase_margin()
    plot_swing()
    plot_wake()


if __name__ == "__main__":
    main()
