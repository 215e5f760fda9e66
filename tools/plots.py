#!/usr/bin/env python3
"""Draw the datasheet's pictures (doc/ds_*.png) from the runs that `make datasheet-runs` leaves
under build/ds/. Each picture's title names the bench and the corner of its run; the datasheet
says whether the run was schematic or extracted.

    python3 tools/plots.py butterfly build/ds          -> doc/ds_butterfly.png
    python3 tools/plots.py read build/ds               -> doc/ds_read.png
    python3 tools/plots.py split build/ds              -> doc/ds_split.png
    python3 tools/plots.py standby build/ds            -> doc/ds_standby.png

A missing run, figure or column stops the script with an error; nothing is drawn from a guess.
"""
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss", "ff", "slow_n_fast_p", "fast_n_slow_p"]
OUT = pathlib.Path("doc")


def figure(text: str, name: str) -> float:
    """The value printed once as `name = value` (or `name=value` in a summary line)."""
    found = re.findall(rf"(?:^|[\s,]){name}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not found:
        raise SystemExit(f"plots: {name} not printed")
    return float(found[-1])


def need(path: pathlib.Path) -> pathlib.Path:
    if not path.is_file():
        raise SystemExit(f"plots: {path} missing (make datasheet-runs)")
    return path


def columns(path: pathlib.Path) -> dict:
    """A wrdata file written with wr_singlescale and wr_vecnames: a header row, then numbers."""
    lines = need(path).read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:])
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SystemExit(f"plots: {path} has {data.shape} values for {len(names)} names")
    return {n: data[:, i] for i, n in enumerate(names)}


def butterfly(runs: pathlib.Path):
    fig, ax = plt.subplots(figsize=(4.6, 4.4))
    for corner, style in (("tt", "-"), ("fast_n_slow_p", "--")):
        folder = runs / f"hsnm_{corner}" / "spec" / "hsnm" / corner
        text = need(folder / "command.log").read_text()
        snm, vg = figure(text, "hsnm_mv"), figure(text, "vg_ret_mv")
        c = columns(folder / "hsnm_vtc.txt")
        vin = c["v-sweep"]
        line, = ax.plot(vin, c["v(q1)"], style, label=f"{corner}: VGND {vg:.0f} mV, SNM {snm:.0f} mV")
        ax.plot(c["v(qb2)"], vin, style, color=line.get_color())
    ax.set_xlabel("QB, V")
    ax.set_ylabel("Q, V")
    ax.set_title("hold butterfly, footer engaged\n(hsnm, nominal, extracted cell)", fontsize=9)
    ax.legend(fontsize=7, loc="upper right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUT / "ds_butterfly.png", dpi=110)


def read(runs: pathlib.Path):
    folder = runs / "read_wave" / "spec" / "read_wave" / "tt"
    c = columns(folder / "read_waves.txt")
    t = c["time"] * 1e9 if "time" in c else c[next(iter(c))] * 1e9
    # the third read: word 15 (0xAAAA) after word 0 (0x5555); the converge deck's clock edges
    # come every 15 ns from 40 ns, reads from the third edge
    t0, t1 = 98.0, 110.0
    keep = (t >= t0) & (t <= t1)
    fig, axes = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True)
    for n, lab in (("v(clk)", "CLK"), ("v(xm.wl15)", "WL15"), ("v(xm.rwl)", "RWL"),
                   ("v(xm.endn)", "ENDN")):
        axes[0].plot(t[keep], c[n][keep], label=lab)
    for n, lab in (("v(xm.rbln)", "RBL"), ("v(xm.bl0)", "BL0"), ("v(xm.blb0)", "BLB0"),
                   ("v(xm.bl1)", "BL1"), ("v(xm.blb1)", "BLB1")):
        axes[1].plot(t[keep], c[n][keep], label=lab)
    for n, lab in (("v(xm.sae)", "SAE"), ("v(xm.lat)", "LAT"), ("v(q0)", "Q0"), ("v(q1)", "Q1"),
                   ("v(rdy)", "RDY")):
        axes[2].plot(t[keep], c[n][keep], label=lab)
    for ax in axes:
        ax.set_ylabel("V")
        ax.legend(fontsize=7, ncol=5, loc="upper right")
        ax.grid(alpha=0.3)
    axes[-1].set_xlabel("time, ns")
    axes[0].set_title("a read of word 15 after word 0 (read_wave, tt, array extracted)", fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT / "ds_read.png", dpi=100)


def split(runs: pathlib.Path):
    macro, model = [], []
    for corner in CORNERS:
        text = need(runs / f"model_{corner}" / "spec" / "model" / corner / "command.log").read_text()
        macro.append(figure(text, "split_macro_mv"))
        model.append(figure(text, "split_model_mv"))
    x = np.arange(len(CORNERS))
    fig, ax = plt.subplots(figsize=(6.0, 3.6))
    ax.bar(x - 0.18, macro, 0.36, label="transistors (macro read)")
    ax.bar(x + 0.18, model, 0.36, label="error model")
    ax.axhspan(80, 400, color="green", alpha=0.07, label="limits 80-400 mV")
    ax.set_xticks(x, CORNERS, fontsize=8)
    ax.set_ylabel("split at SAE, mV")
    ax.set_title("bitline split at sense-enable over the corners (model bench)", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / "ds_split.png", dpi=110)


def standby(runs: pathlib.Path):
    temps, cur = [], []
    for folder in sorted(p for p in runs.glob("retention_t*") if p.is_dir()):
        temp = float(folder.name[len("retention_t"):].replace("m", "-"))
        logs = list(folder.glob("spec/retention/*/run.log"))
        if len(logs) != 1:
            raise SystemExit(f"plots: {folder} holds {len(logs)} retention runs")
        temps.append(temp)
        cur.append(figure(logs[0].read_text(), "i_standby_na"))
    if len(temps) < 2:
        raise SystemExit("plots: fewer than two retention runs over temperature")
    order = np.argsort(temps)
    fig, ax = plt.subplots(figsize=(5.0, 3.6))
    ax.semilogy(np.array(temps)[order], np.array(cur)[order], "o-")
    ax.axhline(20, color="red", ls="--", lw=0.8, label="limit at 27 C: 20 nA")
    ax.set_xlabel("temperature, C")
    ax.set_ylabel("standby current, nA")
    ax.set_title("retention standby over temperature (retention, tt, 1.8 V)", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(OUT / "ds_standby.png", dpi=110)


def main(argv):
    if len(argv) != 3 or argv[1] not in ("butterfly", "read", "split", "standby"):
        raise SystemExit(__doc__)
    globals()[argv[1]](pathlib.Path(argv[2]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
