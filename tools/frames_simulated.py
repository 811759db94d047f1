import os
import re
import sys

FRAME_S = 100e-6
ACCEPTED = re.compile(r"^\s*Accepted timepoints\s*=\s*(\d+)\s*$", re.M)


def last_time(path):
    """Last value of a wrdata file's time column; None where its first column is not time."""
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


def accepted(folder):
    """Accepted time points that ngspice's rusage printed in the folder's logs; None if none did."""
    counts = []
    for name in sorted(os.listdir(folder)):
        if name.endswith(".log"):
            with open(os.path.join(folder, name), errors="replace") as handle:
                counts += [int(x) for x in ACCEPTED.findall(handle.read())]
    return sum(counts) if counts else None


def count(root):
    found, missing = {}, []
    for config in sorted(os.listdir(root)):
        spec = os.path.join(root, config, "spec")
        if ".sim." in config or not os.path.isdir(spec):
            continue
        for bench in sorted(os.listdir(spec)):
            if not os.path.isdir(os.path.join(spec, bench)):
                continue
            for point in sorted(os.listdir(os.path.join(spec, bench))):
                folder = os.path.join(spec, bench, point)
                if not os.path.isdir(folder):
                    continue
                runs, frames, points = found.get((config, bench), (0, 0.0, 0))
                times = [last_time(os.path.join(folder, name)) for name in sorted(os.listdir(folder)) if name.endswith(".dat")]
                times = [x for x in times if x is not None]
                got = accepted(folder)
                if times and got is None:
                    missing.append(folder)
                found[(config, bench)] = (runs + 1, frames + max(times, default=0.0) / FRAME_S, points + (got or 0))
    return found, missing


def main(argv):
    if len(argv) != 2 or not os.path.isdir(argv[1]):
        print("usage: frames_simulated.py BUILD/SIGNOFF", file=sys.stderr)
        return 2
    found, missing = count(argv[1])
    if not found:
        print(f"frames_simulated: no bench runs under {argv[1]}", file=sys.stderr)
        return 1
    total = [0, 0.0, 0]
    print(f"{'configuration':<24} {'bench':<14} {'runs':>5} {'frames':>8} {'points':>10}")
    for (config, bench), (runs, frames, points) in sorted(found.items()):
        print(f"{config:<24} {bench:<14} {runs:>5} {frames:>8.1f} {points:>10}")
        total = [total[0] + runs, total[1] + frames, total[2] + points]
    print(f"{'all':<24} {'':<14} {total[0]:>5} {total[1]:>8.1f} {total[2]:>10}")
    for folder in missing:
        print(f"frames_simulated: {folder} has a time series but no accepted time points in its logs", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
