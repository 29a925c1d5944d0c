import math
import pathlib
import re
import sys

DRC = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


def last_count(text, pattern, what):
    counts = pattern.findall(text)
    if not counts:
        raise ValueError(f"no {what} count")
    return int(counts[-1])


def read_figure(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"{name} = ")]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} lines of {name}")
    value = float(lines[0].split("=", 1)[1])
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}")
    return value


# The router and the antenna check run more than once, and the last count is what the layout keeps.
def route_violations(route_log):
    text = pathlib.Path(route_log).read_text()
    return last_count(text, DRC, "routing violation"), last_count(text, ANTENNA, "antenna violation")


def slacks(timing_log):
    text = pathlib.Path(timing_log).read_text()
    return read_figure(text, "setup_slack_ns"), read_figure(text, "hold_slack_ns")


def main(arguments):
    if len(arguments) < 3:
        raise SystemExit("usage: figures.py ROUTE_LOG POWER_LOG TIMING_LOG...")
    route_log, power_log, *timing_logs = arguments
    drc, antenna = route_violations(route_log)
    corners = [slacks(log) for log in timing_logs]
    for log, (setup, hold) in zip(timing_logs, corners):
        print(f"{pathlib.Path(log).stem}: setup {setup:.3f} ns, hold {hold:.3f} ns")
    idd = read_figure(pathlib.Path(power_log).read_text(), "idd_logic_ua")

    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"route_violations = {drc + antenna}")
    print(f"setup_slack_ns = {min(setup for setup, _ in corners):.3f}")
    print(f"hold_slack_ns = {min(hold for _, hold in corners):.3f}")
    print(f"idd_logic_ua = {idd:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
