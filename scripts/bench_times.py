# ==============================================================================
# bench_times.py   per-bench run times from a sign-off run folder
# ==============================================================================
# Each run's time is taken from its folder: from the deck signoff wrote (run.sp)
# to the last line of its log (run.log), so it is the wall time of the run with
# its post script. A deck that starts a second ngspice (twotone_b.sp, with its
# log) adds that process's time to the CPU total. A command bench's run (model,
# iip2) is timed from its command line (command.log.cmd) to the last line of
# its log (command.log); its decks run one after another inside that time.
# These are wall times, so on a loaded machine they overstate the CPU time.
# The CPU records that make signoff writes (build/signoff-NAME.cpu, from
# /usr/bin/time, every simulator of the run included) give the CPU totals.
# Usage:
#   python3 scripts/bench_times.py build/signoff/docmixfe/spec build/signoff-*.cpu

import collections
import os
import sys

# /usr/bin/time writes this line ahead of its figures when the command fails.
STATUS = "Command exited with non-zero status"


def cpu_record(path):
    """User, system and wall seconds of one sign-off run, from /usr/bin/time."""
    values = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip() or line.startswith(STATUS):
                continue
            name, equals, value = line.partition(" = ")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                equals = ""
            if not equals:
                raise SystemExit(f"{path}: unparsed line {line.strip()!r}")
    missing = [name for name in ("user_s", "system_s", "wall_s") if name not in values]
    if missing:
        raise SystemExit(f"{path} lacks {', '.join(missing)}")
    return values


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: bench_times.py RUN_FOLDER [CPU_RECORD ...]")
    root = sys.argv[1]
    times = collections.defaultdict(list)
    extra = collections.defaultdict(float)
    for bench in sorted(os.listdir(root)):
        folder = os.path.join(root, bench)
        if not os.path.isdir(folder):
            continue
        for run in sorted(os.listdir(folder)):
            deck = os.path.join(folder, run, "run.sp")
            log = os.path.join(folder, run, "run.log")
            command = os.path.join(folder, run, "command.log.cmd")
            if os.path.exists(command) and os.path.exists(command[:-4]):
                times[bench].append(os.path.getmtime(command[:-4]) - os.path.getmtime(command))
                continue
            if os.path.exists(deck) and os.path.exists(log):
                times[bench].append(os.path.getmtime(log) - os.path.getmtime(deck))
            for name in os.listdir(os.path.join(folder, run)):
                second = os.path.join(folder, run, name)
                if name.endswith(".sp") and name != "run.sp" and os.path.exists(second[:-3] + ".log"):
                    extra[bench] += os.path.getmtime(second[:-3] + ".log") - os.path.getmtime(second)
    if not times:
        raise SystemExit(f"no runs under {root}")
    print("| Bench | Runs | Median (s) | Longest (s) | Total (min) |")
    print("|-------|------|------------|-------------|-------------|")
    for bench, values in times.items():
        values.sort()
        median = values[len(values) // 2]
        total = (sum(values) + extra[bench]) / 60
        print(f"| {bench} | {len(values)} | {median:.0f} | {values[-1]:.0f} | {total:.1f} |")

    records = sys.argv[2:]
    if not records:
        return
    print()
    print("| Sign-off run | CPU (min) | Wall (min) |")
    print("|--------------|-----------|------------|")
    total = 0.0
    for path in records:
        if not os.path.isfile(path):
            raise SystemExit(f"no CPU record {path}")
        values = cpu_record(path)
        minutes = (values["user_s"] + values["system_s"]) / 60
        total += minutes
        name = os.path.basename(path)[len("signoff-"):-len(".cpu")]
        print(f"| {name} | {minutes:.1f} | {values['wall_s'] / 60:.1f} |")
    print(f"| all | {total:.1f} | |")


if __name__ == "__main__":
    main()
