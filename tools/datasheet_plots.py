import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import noise  # noqa: E402
import post  # noqa: E402
from measure import MeasureError, cds_weight, column, crossings, line_fit, load, reads, settle_time, value_at  # noqa: E402

CORNER = "tt"
SETTLE_BAND_V = 1e-3    # the read's settling band (benches/read.sp, settle_ns)
WAKE_WINDOW_S = 30e-6   # the wake bench watches 30 us from PD falling (benches/wake.sp)
WAKE_LIMIT_US = 5.0     # the specification's wake-up time
WAKE_BAND_V = 1e-3      # each output within 1 mV of its value at the window's end (post.wake)
FIGSIZE = (6.4, 4.2)    # inches at 100 dpi: 640 x 420 pixels
DPI = 100


class PlotError(MeasureError):
    """A curve cannot be drawn: its run folder, data file or a column is missing or garbled."""


# the run

def run_folder(root, bench, corner=CORNER):
    """RUN/spec/BENCH/CORNER, which signoff sim writes for each bench run; it must exist."""
    folder = os.path.join(root, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise PlotError(f"no run folder {folder}: was {bench} run at {corner} into {root}?")
    return folder


def deck_value(path, pattern):
    """The number that the regular expression's group 1 finds on a line of a deck."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    found = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise PlotError(f"{path}: nothing matches {pattern!r}")
    try:
        return float(found.group(1))
    except ValueError:
        raise PlotError(f"{path}: {found.group(1)!r} is not a number") from None


def vdig(folder):
    """The sequencer's rail of the run (.param vdig in its deck): the control pins' 50% level is half."""
    return deck_value(os.path.join(folder, "run.sp"), r"^\.param\s+vdig\s*=\s*(\S+)")


def netlists(folder):
    """What the run simulated, from the 'CELL, extracted by Magic' banners in its cells.spice."""
    path = os.path.join(folder, "cells.spice")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    if ".subckt" not in text.lower():
        raise PlotError(f"{path} holds no subcircuit")
    extracted = sorted(set(re.findall(r"^\*\s*(\w+), extracted by Magic", text, re.MULTILINE)))
    if not extracted:
        return "all blocks schematic"
    if extracted == ["buffer_pair", "sample_bank"]:
        return "core extracted, other blocks schematic"
    return f"{', '.join(extracted)} extracted, other blocks schematic"


def stamp(root):
    """(commit, command) from RUN/stamp: lines 'commit HASH' and 'command SIGNOFF SIM ...'."""
    path = os.path.join(root, "stamp")
    try:
        with open(path) as handle:
            lines = [line.rstrip("\n") for line in handle if line.strip()]
    except OSError as error:
        raise PlotError(f"cannot read {path} (make datasheet-plots writes it after the run): {error}") from None
    fields = dict(line.split(" ", 1) for line in lines if " " in line)
    if not re.fullmatch(r"[0-9a-f]{4,40}(\+changes)?", fields.get("commit", "")):
        raise PlotError(f"{path}: no line 'commit HASH'")
    if not fields.get("command", "").startswith("signoff sim "):
        raise PlotError(f"{path}: no line 'command signoff sim ...'")
    return fields["commit"], fields["command"]


def caption(root, folder, bench, what):
    """Two lines naming what made a curve: the netlists, the commit and the bench, then the command."""
    commit, command = stamp(root)
    kind = "schematic/extracted" if "extracted" in what else "schematic"
    return f"{kind} run at commit {commit}, bench {bench} at {CORNER} ({what}), made by:\n{command}"


def bench_data(root, bench, needs):
    """The run folder, its data and vdig for a channel bench, with each needed column checked."""
    folder = run_folder(root, bench)
    data = load(os.path.join(folder, f"{bench}.dat"))
    for name in needs:
        column(data, name)
    return folder, data, vdig(folder)


# the curves

def line_deviation(x, y):
    """(offset, slope, deviations) about the least-squares line, in y's unit."""
    offset, slope = line_fit(x, y)
    return offset, slope, [b - offset - slope * a for a, b in zip(x, y)]


def linearity_curve(data, vd):
    """The linearity bench's readings against post.LINEARITY_NA, their line, deviations and INL (mV)."""
    currents = post.LINEARITY_NA
    found = post.need_reads(reads(data, vd), len(currents), "linearity")[: len(currents)]
    cds = [r[2] for r in found]
    offset, slope, deviation = line_deviation(currents, cds)
    deviation_mv = [1e3 * d for d in deviation]
    return {"na": list(currents), "cds_v": cds, "offset_v": offset, "slope_v_per_na": slope,
            "deviation_mv": deviation_mv, "inl_mv": max(abs(d) for d in deviation_mv)}


def read_curve(data, vd):
    """OUTS - OUTR from ST rising to ST falling, its final value and its 1 mV settling time."""
    t = column(data, "time")
    edge, pair, final, _, _ = post.need_reads(reads(data, vd), 1, "read")[0]
    rises = [x for x in crossings(t, column(data, f"v(st{pair})"), vd / 2, "rise") if x < edge]
    if not rises:
        raise PlotError("read: no rising edge of ST before its falling edge")
    start = rises[-1]
    settle_ns = post.read(data, vd)["settle_ns"]
    outr, outs = column(data, "v(outr)"), column(data, "v(outs)")
    shown = [i for i, x in enumerate(t) if start - 0.1 * (edge - start) <= x <= edge]
    if len(shown) < 10:
        raise PlotError(f"read: {len(shown)} points during the read")
    return {"t_ns": [1e9 * (t[i] - start) for i in shown], "cds_v": [outs[i] - outr[i] for i in shown],
            "final_v": final, "settle_ns": settle_ns, "st_ns": 1e9 * (edge - start), "pair": pair}


def wake_curve(data, vd):
    """OUTR, OUTS, OUTS - OUTR and VC over 30 us from PD's last fall, and each output's settling."""
    t = column(data, "time")
    falls = crossings(t, column(data, "v(pd)"), vd / 2, "fall")
    if not falls:
        raise PlotError("wake: PD never falls")
    t0 = falls[-1]  # the release, not a blip at time zero
    end = t0 + WAKE_WINDOW_S
    traces = {"OUTR": column(data, "v(outr)"), "OUTS": column(data, "v(outs)")}
    traces["OUTS - OUTR"] = [s - r for r, s in zip(traces["OUTR"], traces["OUTS"])]
    vc_names = [k for k in data if k.lower() == "v(xdut.vc)"]
    if vc_names:
        traces["VC"] = data[vc_names[0]]
    settle_us = {name: 1e6 * settle_time(t, v, t0, value_at(t, v, end), WAKE_BAND_V)
                 for name, v in traces.items() if name != "VC"}
    shown = [i for i, x in enumerate(t) if t0 <= x <= end]
    return {"t_us": [1e6 * (t[i] - t0) for i in shown],
            "traces": {name: [v[i] for i in shown] for name, v in traces.items()},
            "settle_us": settle_us, "wake_us": max(settle_us.values())}


def overload_curve(data, vd):
    """The overload bench's readings against post.OVERLOAD_NA, with full scale and the margin."""
    figures = post.overload(data, vd)  # checks the count and the pairs read
    currents = post.OVERLOAD_NA
    cds = [r[2] for r in reads(data, vd)[: len(currents)]]
    fullscale = cds[currents.index(1.2)]
    return {"na": list(currents), "cds_v": cds, "fullscale_v": fullscale,
            "over_margin_mv": figures["over_margin_mv"], "recover_mv": figures["recover_mv"]}


def noise_curve(folder):
    """The noise bench's spectra as densities at the read, with noise.estimate's terms (V rms)."""
    low, high, followers = (noise.spectrum(folder, name) for name in ("ctia_low.dat", "ctia_high.dat", "followers.dat"))
    kelvin = deck_value(os.path.join(folder, "header.spice"), r"^\.temp\s+(\S+)") + 273.15
    ctia_v, followers_v, ktc_v, total_v = noise.estimate(low, high, followers, kelvin)
    weight = cds_weight(noise.T_CDS)
    low_pairs = [(f, d) for f, d in zip(*low) if f < noise.F_SPLIT]
    ctia_f = [f for f, _ in low_pairs] + high[0]
    ctia_d = [d for _, d in low_pairs] + high[1]
    weighted = [d * math.sqrt(weight(f)) for f, d in low_pairs] + [d * math.sqrt(2) for d in high[1]]
    return {"ctia_f": ctia_f, "ctia_d": ctia_d, "ctia_cds_d": weighted,
            "followers_f": followers[0], "followers_d": followers[1],
            "ctia_uv": 1e6 * ctia_v, "followers_uv": 1e6 * followers_v, "ktc_uv": 1e6 * ktc_v,
            "total_uv": 1e6 * total_v}


def gather(root):
    """Every curve's data and caption, read and checked before anything is drawn."""
    channel = ("v(outr)", "v(outs)", "v(st1)", "v(st2)")
    found = {}
    for bench, curve, needs in (("linearity", linearity_curve, channel), ("read", read_curve, channel),
                                ("wake", wake_curve, ("v(outr)", "v(outs)", "v(pd)")),
                                ("overload", overload_curve, channel + ("v(in)",))):
        folder, data, vd = bench_data(root, bench, ("time",) + needs)
        found[bench] = (curve(data, vd), caption(root, folder, bench, "channel: " + netlists(folder)))
    folder = run_folder(root, "noise")
    found["noise"] = (noise_curve(folder), caption(root, folder, "noise", "noise decks: " + netlists(folder)))
    return found


# drawing

def figure(plt, rows=1, sharex=True, ratios=None):
    fig, axes = plt.subplots(rows, 1, figsize=FIGSIZE, dpi=DPI, sharex=sharex,
                             gridspec_kw={"height_ratios": ratios} if ratios else None)
    return fig, axes


def finish(fig, text, path):
    fig.text(0.01, 0.005, text, fontsize=6.5, color="0.3", va="bottom", ha="left")
    fig.tight_layout(rect=(0, 0.055, 1, 1))
    temporary = path + ".new.png"
    fig.savefig(temporary, dpi=DPI, metadata={"Software": None})
    os.replace(temporary, path)


def draw_linearity(plt, curve, text, path):
    fig, (top, bottom) = figure(plt, 2, ratios=(3, 2))
    x = curve["na"]
    fit = [curve["offset_v"] + curve["slope_v_per_na"] * a for a in (0, 1.25)]
    top.plot((0, 1.25), fit, color="0.6", lw=1, label=f"least-squares line, {1e3 * curve['slope_v_per_na']:.1f} mV/nA")
    top.plot(x, curve["cds_v"], "o", color="C0", ms=5, label="CDS reading, one frame each")
    top.set_ylabel("OUTS - OUTR (V)")
    top.set_xlim(0, 1.25)
    top.legend(fontsize=8, loc="upper left")
    top.grid(alpha=0.3)
    top.set_title(f"CDS output against photocurrent (90 \u00b5s, 0.15 pF): INL {curve['inl_mv']:.2f} mV", fontsize=10)
    bottom.axhline(0, color="0.6", lw=1)
    bottom.plot(x, curve["deviation_mv"], "o-", color="C3", ms=4, lw=1)
    bottom.set_ylabel("from the line (mV)")
    bottom.set_xlabel("photocurrent (nA)")
    bottom.grid(alpha=0.3)
    finish(fig, text, path)


def draw_read(plt, curve, text, path):
    fig, (top, bottom) = figure(plt, 2, ratios=(3, 2))
    t, v, final, settle = curve["t_ns"], curve["cds_v"], curve["final_v"], curve["settle_ns"]
    top.plot(t, v, color="C0", lw=1.2, label="OUTS - OUTR")
    top.axhline(final, color="0.6", lw=0.8, ls="--", label=f"final value {final:.4f} V (end of ST)")
    for axis in (top, bottom):
        axis.axvline(0, color="0.3", lw=0.8)
        axis.axvline(settle, color="C3", lw=1)
        axis.grid(alpha=0.3)
    top.set_ylabel("OUTS - OUTR (V)")
    top.legend(fontsize=8, loc="lower right")
    top.set_title(f"Read of a 1.2 nA frame into 3 pF column lines: settles to 1 mV in {settle:.0f} ns", fontsize=10)
    bottom.plot(t, [1e3 * (a - final) for a in v], color="C0", lw=1.2)
    band = 1e3 * SETTLE_BAND_V
    bottom.axhspan(-band, band, color="C2", alpha=0.2, label=f"{band:g} mV band")
    bottom.set_ylim(-5, 5)
    bottom.set_ylabel("from final (mV)")
    bottom.set_xlabel(f"time from ST{curve['pair']} rising, 50% at the pin (ns)")
    bottom.text(settle, 3, f"  {settle:.0f} ns", color="C3", fontsize=8, va="center")
    bottom.legend(fontsize=8, loc="lower right")
    finish(fig, text, path)


def draw_wake(plt, curve, text, path):
    fig, (top, bottom) = figure(plt, 2, ratios=(3, 2))
    t, traces = curve["t_us"], curve["traces"]
    for name, color, style, width in (("OUTR", "C0", "-", 2.2), ("OUTS", "C1", "-", 1.1), ("VC", "C4", "--", 1.0)):
        if name in traces:
            top.plot(t, traces[name], color=color, lw=width, ls=style, label=name)
    cds = traces["OUTS - OUTR"]
    scale, unit = (1e3, "mV") if max(abs(v) for v in cds) >= 1e-3 else (1e6, "\u00b5V")
    bottom.plot(t, [scale * v for v in cds], color="C2", lw=1.1, label="OUTS - OUTR")
    for axis in (top, bottom):
        axis.axvline(WAKE_LIMIT_US, color="C3", lw=1, ls="--")
        axis.axvline(curve["wake_us"], color="0.3", lw=0.8, ls=":")
        axis.grid(alpha=0.3)
    top.text(WAKE_LIMIT_US, 0.97, " 5 \u00b5s limit", color="C3", fontsize=8, va="top", transform=top.get_xaxis_transform())
    top.text(curve["wake_us"], 0.97, f" {curve['wake_us']:.2f} \u00b5s", color="0.3", fontsize=8, va="top", ha="left",
             transform=top.get_xaxis_transform())
    top.set_ylabel("voltage (V)")
    top.legend(fontsize=8, loc="lower right", ncol=3)
    top.set_title(f"Wake-up from PD falling, dark: outputs within 1 mV after {curve['wake_us']:.2f} \u00b5s", fontsize=10)
    bottom.set_ylabel(f"OUTS - OUTR ({unit})")
    bottom.set_xlabel("time from PD falling (\u00b5s)")
    bottom.set_xlim(0, 1e6 * WAKE_WINDOW_S)
    bottom.legend(fontsize=8, loc="lower right")
    finish(fig, text, path)


def draw_overload(plt, curve, text, path):
    from matplotlib.ticker import FuncFormatter
    fig, axis = figure(plt, 1)
    full = curve["fullscale_v"]
    axis.axhline(full, color="C3", lw=1, ls="--", label=f"full scale (the 1.2 nA frame) {full:.3f} V")
    axis.fill_between((1.2, 3000), 0, full, color="C3", alpha=0.07, lw=0, label="no overload may read here (darker than full scale)")
    groups = {}
    for number, (na, v) in enumerate(zip(curve["na"], curve["cds_v"]), 1):
        over = na > 1.2
        axis.plot(na, v, "s" if over else "o", color="C3" if over else "C0", ms=6, alpha=0.8)
        groups.setdefault(na, []).append((number, v))
    for na, frames in groups.items():
        label = ("frame " if len(frames) == 1 else "frames ") + ", ".join(str(n) for n, _ in frames)
        axis.annotate(label, (na, max(v for _, v in frames)), textcoords="offset points", xytext=(6, 4), fontsize=7)
    axis.plot([], [], "o", color="C0", label="frame at or below full scale")
    axis.plot([], [], "s", color="C3", label="overloaded frame")
    axis.set_xscale("log")
    axis.set_xlim(0.3, 3000)
    axis.xaxis.set_major_formatter(FuncFormatter(lambda x, _: f"{x:g}"))
    axis.set_ylim(0, 1.2 * max(curve["cds_v"]))
    axis.set_xlabel("photocurrent (nA), frames in the order 0.6, 1.2, 0.6, 1200, 0.6, 2.4, 5, 120, 0.6")
    axis.set_ylabel("CDS reading OUTS - OUTR (V)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8, loc="lower right")
    axis.set_title(f"Overload: the least overload reading is {curve['over_margin_mv']:+.0f} mV from full scale", fontsize=10)
    finish(fig, text, path)


def khz(hz):
    return f"{hz / 1e3:.0f}"


def draw_noise(plt, curve, text, path):
    fig, axis = figure(plt, 1)
    positive = [(f, 1e9 * d) for f, d in zip(curve["ctia_f"], curve["ctia_cds_d"]) if d > 0]
    axis.plot(curve["ctia_f"], [1e9 * d for d in curve["ctia_d"]], color="0.55", lw=0.9, ls="--",
              label="CTIA at the hold cap, before CDS")
    axis.plot(*zip(*positive), color="C0", lw=0.6,
              label=f"CTIA \u00d7 CDS weight 2(1 \u2212 cos 2\u03c0fT), T = 90 \u00b5s: {curve['ctia_uv']:.0f} \u00b5V rms\n"
                    f"(nulls at k/T; its mean, 2, above {khz(noise.F_SPLIT)} kHz)")
    axis.plot(curve["followers_f"], [1e9 * d for d in curve["followers_d"]], color="C1", lw=1.2,
              label=f"followers, OUTS \u2212 OUTR on 3 pF, from 1 kHz: {curve['followers_uv']:.0f} \u00b5V rms")
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlim(10, 1e9)
    axis.set_ylim(0.3, 3e4)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise density (nV/\u221aHz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8, loc="upper right")
    axis.text(0.02, 0.04, f"read noise {curve['total_uv']:.0f} \u00b5V rms (root sum of the two);\n"
              f"kT/C of the 2 pF samples, {curve['ktc_uv']:.0f} \u00b5V, is inside the CTIA term",
              transform=axis.transAxes, fontsize=8, va="bottom", bbox={"facecolor": "white", "edgecolor": "0.8", "alpha": 0.9})
    axis.set_title("Read-noise density by block (estimate: .noise plus kT/C, no periodic analysis)", fontsize=10)
    finish(fig, text, path)


PLOTS = (("linearity", "ds_cds_linearity.png", draw_linearity), ("read", "ds_read_settling.png", draw_read),
         ("noise", "ds_noise.png", draw_noise), ("wake", "ds_wake.png", draw_wake),
         ("overload", "ds_overload.png", draw_overload))


def main(argv):
    if len(argv) != 3:
        print("usage: datasheet_plots.py RUN DOC (RUN: the folder of signoff sim ... --out RUN)", file=sys.stderr)
        return 2
    root, out = argv[1], argv[2]
    try:
        if not os.path.isdir(root):
            raise PlotError(f"no run folder {root}")
        if not os.path.isdir(out):
            raise PlotError(f"no folder {out} for the PNGs")
        found = gather(root)
    except MeasureError as error:
        print(f"datasheet_plots: cannot draw: {error}", file=sys.stderr)
        return 1
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as error:
        print(f"datasheet_plots: matplotlib is missing ({error}): install python3-matplotlib", file=sys.stderr)
        return 1
    for bench, name, draw in PLOTS:
        curve, text = found[bench]
        path = os.path.join(out, name)
        draw(plt, curve, text, path)
        plt.close("all")
        print(f"wrote {path}")
    lin, read, wake, over, nse = (found[b][0] for b in ("linearity", "read", "wake", "overload", "noise"))
    print(f"inl_mv = {lin['inl_mv']:.4g}; settle_ns = {read['settle_ns']:.4g}; wake_us = {wake['wake_us']:.4g}; "
          f"over_margin_mv = {over['over_margin_mv']:.4g}; read_noise_uv = {nse['total_uv']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
