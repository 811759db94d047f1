import os
import re
import sys

STAGE = os.path.join("sky130hd", "sequencer", "base")

SLACK_ROW = re.compile(r"^\S.*\s(-?\d+(?:\.\d+)?)\s+\((?:MET|VIOLATED)\)\s*$")
GROUP = re.compile(r"^(max|min)_delay/(setup|hold) group \S+\s*$")
USAGE_ROW = re.compile(r"^\s+(\S.*?)\s+(\d+)\s+(\d+(?:\.\d+)?)\s*$")
# physical-only cells
PHYSICAL = ("Fill cell", "Tap cell", "Endcap cell")


def read(path):
    with open(path) as handle:
        return handle.read()


def route_violations(drc_report, route_log):
    """Violations left after detailed routing; the DRC report and the log's last count agree."""
    entries = len(re.findall(r"(?m)^violation type:", drc_report))
    counts = re.findall(r"Number of violations = (\d+)", route_log)
    if not counts:
        raise ValueError("the detailed-routing log has no violation count")
    if int(counts[-1]) != entries:
        raise ValueError(f"the DRC report lists {entries} violations, the routing log {counts[-1]}")
    return entries


def worst_slack(sta_log):
    """The worse of the worst setup and worst hold slack; each side must have a path."""
    worst = {}
    side = None
    for line in sta_log.splitlines():
        group = GROUP.match(line)
        if group:
            side = group.group(2)
            continue
        row = SLACK_ROW.match(line)
        if not row and line.rstrip().endswith(("(MET)", "(VIOLATED)")):
            raise ValueError(f"slack row not read: {line.strip()}")
        if row:
            if side is None:
                raise ValueError(f"slack row before any path group: {line.strip()}")
            slack = float(row.group(1))
            worst[side] = min(slack, worst.get(side, slack))
    for side in ("setup", "hold"):
        if side not in worst:
            raise ValueError(f"the STA log has no {side} path")
    return min(worst.values())


def cells(sta_log):
    """Standard cells and their area (um^2) from report_cell_usage, fill and tap cells left out."""
    lines = sta_log.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.startswith("Cell type report:"))
    except StopIteration:
        raise ValueError("the STA log has no cell usage report") from None
    rows = {}
    for line in lines[start + 1:]:
        row = USAGE_ROW.match(line)
        if not row:
            break
        rows[row.group(1)] = (int(row.group(2)), float(row.group(3)))
    if "Total" not in rows:
        raise ValueError("the cell usage report has no total")
    count, area = rows["Total"]
    for kind in PHYSICAL:
        if kind in rows:
            count -= rows[kind][0]
            area -= rows[kind][1]
    if count <= 0 or area <= 0:
        raise ValueError("the cell usage report leaves no standard cell")
    return count, area


def figures(build):
    reports = os.path.join(build, "reports", STAGE)
    logs = os.path.join(build, "logs", STAGE)
    slow = read(os.path.join(build, "sta_slow.log"))
    fast = read(os.path.join(build, "sta_fast.log"))
    count, area = cells(slow)
    return [
        ("route_violations", str(route_violations(read(os.path.join(reports, "5_route_drc.rpt")),
                                                  read(os.path.join(logs, "5_2_route.log"))))),
        ("slack_slow_ns", f"{worst_slack(slow):.4f}"),
        ("slack_fast_ns", f"{worst_slack(fast):.4f}"),
        ("cell_count", str(count)),
        ("area_um2", f"{area:.2f}"),
    ]


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py BUILD", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1])
    except (OSError, ValueError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
