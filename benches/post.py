"""Figures of clear-frame's benches from the data their decks wrote: python3 benches/post.py BENCH.

signoff runs this after each run of a deck, in the project's root, with SIGNOFF_DIR (the run's
folder) and the corner's parameters (SIGNOFF_VDD, SIGNOFF_VDIG) set. It prints 'name = number' for
each figure and exits non-zero, printing why, when a figure cannot be measured.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, column, crossings, load, max_line_deviation, mean_between,  # noqa: E402
                     reads, settle_time, step_error, value_at)

# Photocurrents of the linearity bench, frame by frame (0.15 to 1.2 nA in equal steps): the deck's
# PWL source steps through the same list.
LINEARITY_NA = [0.15 * k for k in range(1, 9)]
# Photocurrents of the overload bench, frame by frame (nA); the deck's PWL source steps through them.
OVERLOAD_NA = [0.6, 1.2, 0.6, 1200, 0.6, 2.4, 5, 120, 0.6]
# The reset-level step of kstep: 3 fC on the 0.15 pF Cint.
KSTEP_V = 0.020


def need_reads(found, count, bench):
    if len(found) < count:
        raise MeasureError(f"{bench}: {len(found)} reads found, {count} needed")
    return found


def frames(data, vdig):
    """Dark frame, 1.2 nA frame, dark frame (frames 1 to 3, each read in the next frame)."""
    dark1, bright, dark3 = (r[2] for r in need_reads(reads(data, vdig), 3, "frames")[:3])
    return {"fullscale_v": bright - (dark1 + dark3) / 2, "dark_mv": 1e3 * dark3,
            "first_frame_mv": 1e3 * abs(dark1 - dark3)}


def kstep(data, vdig):
    """Six equal frames, the reset level stepped +20 mV in frames 3 and 4: each frame against the
    one two before it, on the same pair (up in 3 and 4, down in 5 and 6)."""
    found = need_reads(reads(data, vdig), 6, "kstep")[:6]
    pairs = [r[1] for r in found]
    if pairs != [1, 2, 1, 2, 1, 2]:
        raise MeasureError(f"kstep: frames were read from pairs {pairs}, not 1, 2, 1, 2, 1, 2")
    shifts = [1e3 * abs(found[i + 2][2] - found[i][2]) for i in range(4)]
    step = 1e3 * (found[2][3] - found[0][3])
    return {"shift_mv": shifts, "step_mv": step}


def overload(data, vdig):
    """Frames at OVERLOAD_NA, each read in the next frame: the least overload reading less the full-scale
    (1.2 nA) reading; each later 0.6 nA reading against the first; IN's lowest voltage."""
    found = need_reads(reads(data, vdig), len(OVERLOAD_NA), "overload")[: len(OVERLOAD_NA)]
    pairs = [r[1] for r in found]
    if pairs != [1 + i % 2 for i in range(len(OVERLOAD_NA))]:
        raise MeasureError(f"overload: frames were read from pairs {pairs}, not alternately from pair 1")
    cds = [r[2] for r in found]
    fullscale = cds[OVERLOAD_NA.index(1.2)]
    over = [v for v, na in zip(cds, OVERLOAD_NA) if na > 1.2]
    normal = [v for v, na in zip(cds, OVERLOAD_NA) if na == 0.6]
    return {"over_margin_mv": 1e3 * (min(over) - fullscale),
            "recover_mv": [1e3 * abs(v - normal[0]) for v in normal[1:]],
            "in_min_v": min(column(data, "v(in)")), "over_v": over}


def read(data, vdig):
    """One 1.2 nA frame, read: settling of OUTS - OUTR to 1 mV from ST rising (50% at the pin)."""
    t = column(data, "time")
    edge, pair, final, _, _ = need_reads(reads(data, vdig), 1, "read")[0]
    st = column(data, f"v(st{pair})")
    rises = [x for x in crossings(t, st, vdig / 2, "rise") if x < edge]
    if not rises:
        raise MeasureError("read: no rising edge of ST before its falling edge")
    cds = [s - r for r, s in zip(column(data, "v(outr)"), column(data, "v(outs)"))]
    end = [i for i, x in enumerate(t) if x <= edge - 10e-9]
    settle = settle_time(t[: end[-1] + 1], cds[: end[-1] + 1], rises[-1], final, 1e-3)
    return {"settle_ns": 1e9 * settle, "cds_v": final}


def linearity(data, vdig):
    """Eight frames at LINEARITY_NA: the largest deviation from the least-squares line."""
    found = need_reads(reads(data, vdig), len(LINEARITY_NA), "linearity")[: len(LINEARITY_NA)]
    cds = [r[2] for r in found]
    return {"inl_mv": 1e3 * max_line_deviation(LINEARITY_NA, cds), "gain_v_per_na": (cds[-1] - cds[0]) / (LINEARITY_NA[-1] - LINEARITY_NA[0])}


def darkpair(data, vdig):
    """A dark frame on pair 1, then one on pair 2: the signed difference of their readings, and their
    mean, the column's dark CDS level (the offset that fixed-pattern correction removes)."""
    first, second = need_reads(reads(data, vdig), 2, "darkpair")[:2]
    if (first[1], second[1]) != (1, 2):
        raise MeasureError(f"darkpair: read pairs {first[1]}, {second[1]}, not 1, 2")
    return {"diff_mv": 1e3 * (first[2] - second[2]), "offset_mv": 1e3 * (first[2] + second[2]) / 2}


def power(data, vdig, vdd):
    """Mean VDD power over frame 2 (which holds the read of frame 1), frames bounded by RST rising."""
    t = column(data, "time")
    rises = crossings(t, column(data, "v(rst)"), vdig / 2, "rise")
    if len(rises) < 3:
        raise MeasureError(f"power: {len(rises)} rising edges of RST, 3 needed (wake-up, frame 2, frame 3)")
    current = mean_between(t, column(data, "i(vdd)"), rises[1], rises[2])
    return {"active_mw": -1e3 * vdd * current}


def pdown(data, vdig):
    """Mean VDD current from 20 us to 25 us after PD rises at the macro pin."""
    t = column(data, "time")
    rises = crossings(t, column(data, "v(pd)"), vdig / 2, "rise")
    if not rises:
        raise MeasureError("pdown: PD never rises")
    return {"idd_ua": -1e6 * mean_between(t, column(data, "i(vdd)"), rises[-1] + 20e-6, rises[-1] + 25e-6)}


def wake(data, vdig):
    """From PD falling (its last fall, the release): until OUTR, OUTS and OUTS - OUTR each stay within
    1 mV of their values 30 us after release; and VC at 5 us against VC at the end of frame 1's reset
    (RST's first fall after the release)."""
    t = column(data, "time")
    falls = crossings(t, column(data, "v(pd)"), vdig / 2, "fall")
    if not falls:
        raise MeasureError("wake: PD never falls")
    # The release is PD's last fall: at time zero PD may blip low for a clock period until the
    # sequencer's reset takes hold, and that blip is not the wake-up being measured.
    t0 = falls[-1]
    outr, outs = column(data, "v(outr)"), column(data, "v(outs)")
    cds = [s - r for r, s in zip(outr, outs)]
    end = t0 + 30e-6
    times = [settle_time(t, v, t0, value_at(t, v, end), 1e-3) for v in (outr, outs, cds)]
    rst_fall = [x for x in crossings(t, column(data, "v(rst)"), vdig / 2, "fall") if x > t0]
    if not rst_fall:
        raise MeasureError("wake: RST never falls after PD")
    vc = column(data, "v(xdut.vc)")
    return {"wake_us": 1e6 * max(times),
            "vc_wake_mv": 1e3 * abs(value_at(t, vc, t0 + 5e-6) - value_at(t, vc, rst_fall[0] - 20e-9))}


def bufdc(data, vdig):
    """Each follower's largest deviation from its least-squares line over the swept input; and the
    reset-step error that the two transfers predict at every signal level (second review, case 2):
    a 20 mV step of both samples, R's at the reset level and S's at each level of its sweep."""
    found = {}
    for side in ("r", "s"):
        found.setdefault("track_mv", []).append(1e3 * max_line_deviation(column(data, f"v(in{side})"), column(data, f"v(out{side})")))
    error, level = step_error(column(data, "v(inr)"), column(data, "v(outr)"), column(data, "v(ins)"), column(data, "v(outs)"), KSTEP_V)
    found["kstep_pred_mv"] = 1e3 * error
    found["kstep_pred_at_v"] = level
    return found


def readgain(data, vdig, hold_pf=2.0):
    """Read gain g = (BINS - VREF) / (VC - VREF): VC when SH1S samples, BINS at the end of ST1."""
    t = column(data, "time")
    samples = crossings(t, column(data, "v(sh1s)"), vdig / 2, "fall")
    ends = crossings(t, column(data, "v(st1)"), vdig / 2, "fall")
    if len(samples) < 5 or len(ends) < 5:
        raise MeasureError(f"readgain: {len(samples)} samples and {len(ends)} reads found, 5 of each needed")
    vc, vref, bins = column(data, "v(vc)"), column(data, "v(vref)"), column(data, "v(bins)")
    gains = []
    for sample, end in zip(samples[:5], ends[:5]):
        if not sample < end:
            raise MeasureError("readgain: a read ends before its sample")
        held = value_at(t, vc, sample) - value_at(t, vref, sample)
        if abs(held) < 0.05:
            continue  # the level at VREF has no gain to measure; it checks only that nothing fails
        gains.append((value_at(t, bins, end - 10e-9) - value_at(t, vref, end - 10e-9)) / held)
    if len(gains) < 4:
        raise MeasureError(f"readgain: {len(gains)} levels above VREF, 4 needed")
    worst = min(gains)
    if not 0 < worst <= max(gains) < 1.5:
        raise MeasureError(f"readgain: gains {gains} are not a read gain")
    return {"g_min": worst, "g_span_pct": 100 * (max(gains) - worst) / max(gains),
            "cin_ff": 1e3 * hold_pf * (1 / worst - 1)}


BENCHES = {"frames": frames, "overload": overload, "kstep": kstep, "kstep_full": kstep, "read": read, "linearity": linearity, "darkpair": darkpair,
           "power": power, "pdown": pdown, "wake": wake, "bufdc": bufdc, "readgain": readgain}


def figures(bench, folder, vdig, vdd):
    data = load(os.path.join(folder, "kstep.dat" if bench.startswith("kstep") else f"{bench}.dat"))
    if bench == "power":
        return power(data, vdig, vdd)
    return BENCHES[bench](data, vdig)


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        folder, vdig, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDIG"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"post.py: the run's folder, vdig or vdd is not set: {error}", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1], folder, vdig, vdd)
    except MeasureError as error:
        print(f"post.py {argv[1]}: cannot measure: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        for one in value if isinstance(value, list) else [value]:
            print(f"{name} = {one:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
