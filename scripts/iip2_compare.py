# ==============================================================================
# iip2_compare.py   model against transistor IIP2, draw by draw
# ==============================================================================
# Reads the two run folders that make iip2-compare leaves (transistor twotone
# and model iip2, same corner, seed and samples) and prints one Markdown table
# a band edge. A pair passes when both sides have a figure within 3 dB.
# Usage: python3 scripts/iip2_compare.py build/iip2/compare

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from iip2_draws_table import NAME, figures  # noqa: E402

LIMIT_DB = 3.0


def runs(folder, log_name):
    found = {}
    if not os.path.isdir(folder):
        raise SystemExit(f"no run folder {folder}")
    for run in sorted(os.listdir(folder)):
        match = NAME.match(run)
        if not match:
            raise SystemExit(f"unexpected run folder {run} in {folder}")
        log = os.path.join(folder, run, log_name)
        if not os.path.exists(log):
            raise SystemExit(f"{run} in {folder} has no {log_name}: the run did not finish")
        key = (float(match["frf"]), match["sample"] or "nominal")
        found[key] = figures(log)
    return found


def transistor_text(values, failure):
    if failure:
        slope = re.search(r"(IM[23]) grows (-?[0-9.]+)", failure)
        levels = ""
        if "iip2_a_dbm" in values and "iip2_b_dbm" in values:
            levels = f" (levels {values['iip2_a_dbm']:+.1f} / {values['iip2_b_dbm']:+.1f})"
        return (f"fails, {slope[1]} slope {slope[2]}" if slope else f"fails: {failure}") + levels, None
    if "iip2_dbm" not in values:
        raise SystemExit("a transistor run printed no iip2_dbm and no failure")
    return f"{values['iip2_dbm']:+.1f}", values["iip2_dbm"]


def model_text(values):
    if values.get("iip2_ok_slopes", 1.0) < 0.5 or "iip2_dbm" not in values:
        return "fails its slope check", None
    return f"{values['iip2_dbm']:+.1f}", values["iip2_dbm"]


def compare(root):
    transistor = runs(os.path.join(root, "transistor", "spec", "twotone"), "post.log")
    model = runs(os.path.join(root, "model", "spec", "iip2"), "command.log")
    # the model's run of the same command adds its nominal points; the
    # transistor nominal points are the records of make iip2
    model = {key: value for key, value in model.items() if key in transistor or key[1] != "nominal"}
    if set(transistor) != set(model):
        missing = sorted(set(transistor) ^ set(model))
        raise SystemExit(f"the two folders hold different draws: {missing}")
    rows = {}
    for key in sorted(transistor, key=lambda item: (item[0], item[1] != "nominal", item[1])):
        t_text, t_value = transistor_text(*transistor[key])
        m_text, m_value = model_text(model[key][0])
        if t_value is None or m_value is None:
            verdict = "no pair"
        else:
            verdict = "pass" if abs(m_value - t_value) <= LIMIT_DB else "miss"
        difference = "" if verdict == "no pair" else f"{m_value - t_value:+.1f}"
        rows.setdefault(key[0], []).append((key[1], t_text, m_text, difference, verdict))
    return rows


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: iip2_compare.py FOLDER")
    for frf, rows in compare(sys.argv[1]).items():
        print(f"\nfrf {frf / 1e9:.1f} GHz\n")
        print("| Draw | Transistor IIP2 (dBm) | Model IIP2 (dBm) | Model minus transistor (dB) | Within 3 dB |")
        print("|---|---|---|---|---|")
        for row in rows:
            print("| " + " | ".join(row) + " |")
        pairs = [row for row in rows if row[4] != "no pair"]
        misses = [row[0] for row in pairs if row[4] == "miss"]
        print(f"\n{len(pairs)} pairs with a figure on both sides, {len(misses)} outside 3 dB"
              + (f" ({', '.join(misses)})" if misses else ""))


if __name__ == "__main__":
    main()
