# ==============================================================================
# iip2_draws_table.py   README table of the twotone mismatch draws
# ==============================================================================
# Reads the post logs of a twotone run folder, as make iip2-draws leaves it,
# and prints one Markdown table a band edge with the aim counted. Usage:
#   python3 scripts/iip2_draws_table.py build/iip2/draws/spec/twotone

import os
import re
import statistics
import sys

AIM_FLOOR = 25.0
AIM_MEDIAN = 30.0
NAME = re.compile(r"^(?P<corner>[a-z_]+?)_frf_(?P<frf>[0-9.e+]+?)(?:_sample_(?P<sample>\d+))?$")


def figures(path):
    values, failure = {}, None
    with open(path) as handle:
        for line in handle:
            if line.startswith("measurement failed:"):
                failure = line.split(":", 1)[1].strip()
            elif " = " in line:
                name, value = line.split(" = ", 1)
                try:
                    values[name.strip()] = float(value)
                except ValueError:
                    continue
    return values, failure


def verdict(values, failure):
    if failure:
        slope = re.search(r"(IM[23]) grows (-?[0-9.]+)", failure)
        return f"fails, {slope[1]} slope {slope[2]}" if slope else f"fails: {failure}"
    return f"{values['iip2_dbm']:+.1f}"


def main():
    root = sys.argv[1]
    edges = {}
    for run in sorted(os.listdir(root)):
        match = NAME.match(run)
        log = os.path.join(root, run, "post.log")
        if not match:
            raise SystemExit(f"unexpected run folder {run}")
        if not os.path.exists(log):
            raise SystemExit(f"{run} has no post log: the run did not finish")
        values, failure = figures(log)
        edges.setdefault(float(match["frf"]), []).append((match["sample"] or "nominal", values, failure))

    for frf, runs in sorted(edges.items()):
        print(f"\nfrf {frf / 1e9:.1f} GHz, corner {NAME.match(sorted(os.listdir(root))[0])['corner']}\n")
        print("| Draw | twotone verdict, IIP2 at IFP/IFN (dBm) | IM2 / IM3 slope | "
              "IIP2 at -45 / -35 dBm (dBm) | mixer-output IIP2 (dBm), IM2 slope |")
        print("|---|---|---|---|---|")
        judged = []
        for sample, values, failure in runs:
            slopes = (f"{values['im2_slope']:.2f} / {values['im3_slope']:.2f}"
                      if "im2_slope" in values else "")
            levels = (f"{values['iip2_a_dbm']:+.1f} / {values['iip2_b_dbm']:+.1f}"
                      if "iip2_b_dbm" in values else "")
            mixer = (f"{values['mix_iip2_dbm']:+.1f}, {values['mix_im2_slope']:.2f}"
                     if "mix_iip2_dbm" in values else "")
            print(f"| {sample} | {verdict(values, failure)} | {slopes} | {levels} | {mixer} |")
            if sample != "nominal":
                judged.append(None if failure else values["iip2_dbm"])
        measured = [value for value in judged if value is not None]
        under = sum(value < AIM_FLOOR for value in measured)
        median = statistics.median(measured) if measured else float("nan")
        print(f"\n{len(judged)} draws: {len(measured)} with a figure, {len(judged) - len(measured)} "
              f"failing the slope checks; {under} under {AIM_FLOOR:+.0f} dBm; median of those with a "
              f"figure {median:+.1f} dBm (aim: at most one under {AIM_FLOOR:+.0f} dBm, median "
              f"{AIM_MEDIAN:+.0f} dBm or better)")


if __name__ == "__main__":
    main()
