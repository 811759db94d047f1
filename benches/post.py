import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, column, crossings, load, max_line_deviation, mean_between,  # noqa: E402
                     reads, settle_time, step_error, value_at)

# the decks' photocurrents, frame by frame
LINEARITY_NA = [0.15 * k for k in range(1, 9)]
OVERLOAD_NA = [0.6, 1.2, 0.6, 1200, 0.6, 2.4, 5, 120, 0.6]
# kstep: 3 fC on 0.15 pF
KSTEP_V = 0.020


def need_reads(found, count, bench):
    if len(found) < count:
        raise MeasureError(f"{bench}: {len(found)} reads found, {count} needed")
    return found


def frames(data, vdig, vdd):
    """Dark, 1.2 nA and dark frames: full scale, first frame, the 1.2 nA read's settling, its frame's power."""
    found = need_reads(reads(data, vdig), 3, "frames")[:3]
    dark1, bright, dark3 = (r[2] for r in found)
    return {"fullscale_v": bright - (dark1 + dark3) / 2, "dark_mv": 1e3 * dark3,
            "first_frame_mv": 1e3 * abs(dark1 - dark3), "settle_ns": settling(data, vdig, found[1]),
            "active_mw": frame_power(data, vdig, vdd, 1)}


def step_shifts(found):
    """Each frame against the one two before it on the same pair: up, up, down, down."""
    pairs = [r[1] for r in found]
    if pairs != [1, 2, 1, 2, 1, 2]:
        raise MeasureError(f"kstep: frames were read from pairs {pairs}, not 1, 2, 1, 2, 1, 2")
    return [1e3 * abs(found[i + 2][2] - found[i][2]) for i in range(4)], 1e3 * (found[2][3] - found[0][3])


def kstep(data, vdig):
    """Six mid-scale frames, then six at full scale, the reset level stepped in the third and fourth of each."""
    found = need_reads(reads(data, vdig), 12, "kstep")[:12]
    shifts, step = step_shifts(found[:6])
    shifts_full, step_full = step_shifts(found[6:])
    return {"shift_mv": shifts, "step_mv": step, "shift_full_mv": shifts_full, "step_full_mv": step_full}


def kstep_mid(data, vdig):
    shifts, step = step_shifts(need_reads(reads(data, vdig), 6, "kstep_mid")[:6])
    return {"shift_mv": shifts, "step_mv": step}


def overload(data, vdig):
    """Least overload reading less full scale; each later 0.6 nA reading against the first; IN's lowest."""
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


def settling(data, vdig, reading):
    """ns from ST rising (50% at the pin) until OUTS - OUTR stays within 1 mV of the reading."""
    t = column(data, "time")
    edge, pair, final, _, _ = reading
    st = column(data, f"v(st{pair})")
    rises = [x for x in crossings(t, st, vdig / 2, "rise") if x < edge]
    if not rises:
        raise MeasureError("read: no rising edge of ST before its falling edge")
    cds = [s - r for r, s in zip(column(data, "v(outr)"), column(data, "v(outs)"))]
    end = [i for i, x in enumerate(t) if x <= edge - 10e-9]
    return 1e9 * settle_time(t[: end[-1] + 1], cds[: end[-1] + 1], rises[-1], final, 1e-3)


def read(data, vdig):
    reading = need_reads(reads(data, vdig), 1, "read")[0]
    return {"settle_ns": settling(data, vdig, reading), "cds_v": reading[2]}


def linearity(data, vdig):
    """Eight frames at LINEARITY_NA: the largest deviation from the least-squares line."""
    found = need_reads(reads(data, vdig), len(LINEARITY_NA), "linearity")[: len(LINEARITY_NA)]
    cds = [r[2] for r in found]
    return {"inl_mv": 1e3 * max_line_deviation(LINEARITY_NA, cds), "gain_v_per_na": (cds[-1] - cds[0]) / (LINEARITY_NA[-1] - LINEARITY_NA[0])}


def darkpair(data, vdig):
    """Pair 1's dark reading less pair 2's, and their mean (the column offset)."""
    first, second = need_reads(reads(data, vdig), 2, "darkpair")[:2]
    if (first[1], second[1]) != (1, 2):
        raise MeasureError(f"darkpair: read pairs {first[1]}, {second[1]}, not 1, 2")
    return {"diff_mv": 1e3 * (first[2] - second[2]), "offset_mv": 1e3 * (first[2] + second[2]) / 2}


def frame_power(data, vdig, vdd, frame):
    """Mean VDD power (mW) over a frame bounded by RST's rises; rise 0 starts the wake-up state."""
    t = column(data, "time")
    rises = crossings(t, column(data, "v(rst)"), vdig / 2, "rise")
    if len(rises) < frame + 2:
        raise MeasureError(f"power: {len(rises)} rising edges of RST, {frame + 2} needed")
    return -1e3 * vdd * mean_between(t, column(data, "i(vdd)"), rises[frame], rises[frame + 1])


def pdown(data, vdig):
    """Mean VDD current from 20 us to 25 us after PD rises at the macro pin."""
    t = column(data, "time")
    rises = crossings(t, column(data, "v(pd)"), vdig / 2, "rise")
    if not rises:
        raise MeasureError("pdown: PD never rises")
    return {"idd_ua": -1e6 * mean_between(t, column(data, "i(vdd)"), rises[-1] + 20e-6, rises[-1] + 25e-6)}


def wake(data, vdig):
    """Settling of OUTR, OUTS and OUTS - OUTR from PD's release; VC at 5 us against its reset level."""
    t = column(data, "time")
    falls = crossings(t, column(data, "v(pd)"), vdig / 2, "fall")
    if not falls:
        raise MeasureError("wake: PD never falls")
    # the release: PD's last fall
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
    """Each follower's deviation from its line, and the reset-step error its transfers predict."""
    found = {}
    for side in ("r", "s"):
        found.setdefault("track_mv", []).append(1e3 * max_line_deviation(column(data, f"v(in{side})"), column(data, f"v(out{side})")))
    found["track_max_mv"] = max(found["track_mv"])
    error, level = step_error(column(data, "v(inr)"), column(data, "v(outr)"), column(data, "v(ins)"), column(data, "v(outs)"), KSTEP_V)
    found["kstep_pred_mv"] = 1e3 * error
    found["kstep_pred_at_v"] = level
    return found


def readgain(data, vdig, hold_pf=2.0):
    """Read gain g = (BIN - VREF) / (VC - VREF) of each hold cap: VC as its SH falls, BIN as its ST ends."""
    t = column(data, "time")
    vc, vref = column(data, "v(vc)"), column(data, "v(vref)")
    found, every = {}, []
    for cap, sh, st, pin in (("cr1", "sh1r", "st1", "binr"), ("cs1", "sh1s", "st1", "bins"),
                             ("cr2", "sh2r", "st2", "binr"), ("cs2", "sh2s", "st2", "bins")):
        samples = crossings(t, column(data, f"v({sh})"), vdig / 2, "fall")
        ends = crossings(t, column(data, f"v({st})"), vdig / 2, "fall")
        if len(samples) < 4 or len(ends) < 4:
            raise MeasureError(f"readgain: {cap}: {len(samples)} samples and {len(ends)} reads found, 4 of each needed")
        vbin, gains = column(data, f"v({pin})"), []
        for sample, after in zip(samples, samples[1:] + [t[-1]]):
            end = next((stop for stop in ends if stop > sample), None)
            if end is None or end > after:
                raise MeasureError(f"readgain: {cap}'s sample at {sample:g} s is not read before the next one")
            held = value_at(t, vc, sample) - value_at(t, vref, sample)
            if abs(held) < 0.05:
                continue  # a level at VREF has no gain to measure
            g = (value_at(t, vbin, end - 10e-9) - value_at(t, vref, end - 10e-9)) / held
            if not abs(g) < float("inf"):
                raise MeasureError(f"readgain: {cap}'s gain at {sample:g} s is {g}, not a number")
            gains.append(g)
        if len(gains) < 4:
            raise MeasureError(f"readgain: {cap} read at {len(gains)} levels above VREF, 4 needed")
        found[f"g_{cap}"] = min(gains)
        every += gains
    worst, top = min(every), max(every)
    figures = {"g_min": worst, "g_span_pct": 100 * (top - worst) / max(abs(top), abs(worst)) if top > worst else 0.0}
    if worst > 0:
        figures["cin_ff"] = 1e3 * hold_pf * (1 / worst - 1)
    return figures | found


BENCHES = {"frames": frames, "overload": overload, "kstep": kstep, "kstep_mid": kstep_mid, "read": read, "linearity": linearity, "darkpair": darkpair,
           "pdown": pdown, "wake": wake, "bufdc": bufdc, "readgain": readgain}


def figures(bench, folder, vdig, vdd):
    data = load(os.path.join(folder, "kstep.dat" if bench.startswith("kstep") else f"{bench}.dat"))
    if bench == "frames":
        return BENCHES[bench](data, vdig, vdd)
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
