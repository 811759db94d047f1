"""How many 100 us frames each bench simulated in a sign-off run, for the CI log (design review R11).

Reads the .dat files in build/signoff/CONFIG/spec/BENCH/POINT/ (the time column that a deck wrote
with wrdata) for every run, and prints per bench: runs, frames (simulated time / 100 us, summed; for
a block bench's transient that is its length in frames too) and the total. A bench that writes no
time series (a loop gain, the noise command) counts its runs with no frames. Usage: python3 tools/frames_simulated.py build/signoff
"""

import os
import sys

FRAME_S = 100e-6


def last_time(path):
    """The last value of the time column of a wrdata file, or None where it has no time column."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0].lower() != "time":
            return None
        last = None
        for line in handle:
            if line.strip():
                last = line
    if last is None:
        raise ValueError(f"{path}: no data rows")
    return float(last.split()[0])


def count(root):
    found = {}
    for config in sorted(os.listdir(root)):
        spec = os.path.join(root, config, "spec")
        if ".sim." in config or not os.path.isdir(spec):  # signoff sim's folders: not the sign-off run
            continue
        for bench in sorted(os.listdir(spec)):
            if not os.path.isdir(os.path.join(spec, bench)):  # signoff's table.md and values.csv
                continue
            for point in sorted(os.listdir(os.path.join(spec, bench))):
                folder = os.path.join(spec, bench, point)
                if not os.path.isdir(folder):
                    continue
                runs, frames = found.get((config, bench), (0, 0.0))
                times = [last_time(os.path.join(folder, name)) for name in sorted(os.listdir(folder)) if name.endswith(".dat")]
                seconds = max([x for x in times if x is not None], default=0.0)
                found[(config, bench)] = (runs + 1, frames + seconds / FRAME_S)
    return found


def main(argv):
    if len(argv) != 2 or not os.path.isdir(argv[1]):
        print("usage: frames_simulated.py BUILD/SIGNOFF (a folder that a sign-off run wrote)", file=sys.stderr)
        return 2
    found = count(argv[1])
    if not found:
        print(f"frames_simulated: no bench runs under {argv[1]}", file=sys.stderr)
        return 1
    total_runs = total_frames = 0
    print(f"{'configuration':<24} {'bench':<14} {'runs':>5} {'frames':>8}")
    for (config, bench), (runs, frames) in sorted(found.items()):
        print(f"{config:<24} {bench:<14} {runs:>5} {frames:>8.1f}")
        total_runs += runs
        total_frames += frames
    print(f"{'all':<24} {'':<14} {total_runs:>5} {total_frames:>8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
