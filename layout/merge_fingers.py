# ==============================================================================
# merge_fingers.py   parallel fingers of an extraction joined
# ==============================================================================
"""Join the fingers that Magic extracts one by one into multiplied devices.

Fingers with the same model, width, length and nets (drain and source in
either order) become one instance with m set to their count and the mean
junction areas and perimeters. The kit's sg13_lv subcircuits pass m to the
PSP model as its multiplier, so the result simulates as the fingers did, with
one PSP instance a device. The kit scales a device's mismatch sigma by
1/sqrt(m w l), which is the spread of the mean of m independent fingers.
A single device with ng fingers would not do: the kit divides its outer
fringe capacitance by ng, which cut the quad's gate-drain capacitance by 16 %.
Capacitors and every other line pass unchanged.

Usage: merge_fingers.py EXTRACTED.spice MERGED.spice
"""

import re
import sys
from collections import OrderedDict

AVERAGED = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"can't read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def device(line):
    """Name, nets, model and parameters of an X line, or None for any other line."""
    if not line[:1] in "xX":
        return None
    words = line.split()
    positional = [word for word in words[1:] if "=" not in word]
    parameters = OrderedDict(word.split("=", 1) for word in words[1:] if "=" in word)
    if len(positional) != 5 or "ng" in parameters or "m" in parameters:
        raise ValueError(f"not a single MOS finger: {line.strip()}")
    drain, gate, source, bulk, model = positional
    return words[0], (drain, gate, source, bulk), model, parameters


def merge(lines):
    groups = OrderedDict()
    out = []
    for line in lines:
        parsed = device(line)
        if parsed is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = parsed
        # A finger left with a zero junction area gets its areas from the kit,
        # which would then size them for the whole group, so it stays alone.
        if any(value(parameters.get(name, "0")) == 0 for name in ("ad", "as")):
            out.append(line)
            continue
        key = (model, parameters["w"], parameters["l"], tuple(sorted((drain, source))), gate, bulk)
        if key not in groups:
            groups[key] = {"nets": (drain, gate, source, bulk), "model": model,
                           "parameters": parameters, "sums": dict.fromkeys(AVERAGED, 0.0),
                           "count": 0, "slot": len(out)}
            out.append(None)
        group = groups[key]
        if (drain, source) != (group["nets"][0], group["nets"][2]):
            parameters = dict(parameters, ad=parameters.get("as", "0"), pd=parameters.get("ps", "0"),
                              **{"as": parameters.get("ad", "0"), "ps": parameters.get("pd", "0")})
        for key_name in AVERAGED:
            group["sums"][key_name] += value(parameters.get(key_name, "0"))
        group["count"] += 1

    for number, group in enumerate(groups.values()):
        parameters = OrderedDict(group["parameters"])
        for key_name in AVERAGED:
            if key_name in parameters:
                parameters[key_name] = f"{group['sums'][key_name] / group['count']:.6g}"
        parameters["m"] = str(group["count"])
        fields = " ".join(f"{key}={text}" for key, text in parameters.items())
        out[group["slot"]] = f"XF{number} {' '.join(group['nets'])} {group['model']} {fields}\n"
    return out


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    with open(argv[1]) as handle:
        lines = handle.readlines()
    merged = merge(lines)
    fingers = sum(1 for line in lines if line[:1] in "xX")
    devices = sum(1 for line in merged if line[:1] in "xX")
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[1]} with parallel fingers joined by layout/merge_fingers.py\n")
        handle.writelines(merged)
    print(f"{argv[2]}: {fingers} fingers joined into {devices} devices")


if __name__ == "__main__":
    main(sys.argv)
