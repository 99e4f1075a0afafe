# ==============================================================================
# plot_compression.py   model gain compression of both ranges
# ==============================================================================

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import datasheet_tables as tables  # noqa: E402

RANGES = (("high", "#1f77b4"), ("low", "#d62728"))
SMALL_SIGNAL_POINTS = 3
AGREEMENT_DB = 0.2
TERMS = "terms.txt"


def read_parameters(path):
    """name = value lines of a model parameter file, SI units."""
    values = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise tables.DatasheetError(f"cannot read model parameters {path}: {error.strerror}") from error
    for line in lines:
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, equals, value = line.partition("=")
        try:
            if not equals:
                raise ValueError
            values[name.strip()] = float(value)
        except ValueError as error:
            raise tables.DatasheetError(f"unparsed parameter line in {path}: {line!r}") from error
    if not values:
        raise tables.DatasheetError(f"{path} holds no parameter")
    return values


def curve(result):
    """Input and output power (dBm) of a compression result, input ascending."""
    missing = [key for key in ("input_dbm", "output_dbm") if key not in result]
    if missing:
        raise tables.DatasheetError(f"compression result has no {', '.join(missing)}")
    pin = np.asarray(result["input_dbm"], dtype=float)
    pout = np.asarray(result["output_dbm"], dtype=float)
    if pin.shape != pout.shape or pin.size < SMALL_SIGNAL_POINTS + 2:
        raise tables.DatasheetError(f"compression curve of {pin.size} points is too short")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(pout))):
        raise tables.DatasheetError("compression curve holds a value that is not finite")
    order = np.argsort(pin)
    return pin[order], pout[order]


def compression_point(pin, pout):
    """Input and output power where the gain has fallen 1 dB from its small-signal value."""
    gain = pout - pin
    small = float(np.mean(gain[:SMALL_SIGNAL_POINTS]))
    if np.ptp(gain[:SMALL_SIGNAL_POINTS]) > 0.1:
        raise tables.DatasheetError("the curve starts above the small-signal range: its first "
                                    f"{SMALL_SIGNAL_POINTS} gains differ by more than 0.1 dB")
    drop = small - gain
    beyond = np.nonzero(drop >= 1.0)[0]
    if beyond.size == 0:
        raise tables.DatasheetError(f"the gain falls only {drop.max():.2f} dB over the sweep")
    index = int(beyond[0])
    share = (1.0 - drop[index - 1]) / (drop[index] - drop[index - 1])
    pin_1db = pin[index - 1] + share * (pin[index] - pin[index - 1])
    return float(pin_1db), float(pin_1db + small - 1.0), small


def model_terms(folder, corner, frf):
    """The terms that the model bench fitted at one corner and band edge."""
    config = tables.load_config(os.path.join(tables.ROOT, tables.CONFIG))
    corners = [item["name"] for item in config["corner"]]
    source = tables.Source("model", "model", folder, corners)
    run = source.run(corner, frf)
    return read_parameters(os.path.join(run.folder, TERMS)), run.folder


def checked_point(result, pin, pout):
    """The 1 dB point of the curve, held against the one the model's record gives."""
    pin_1db, pout_1db, small = compression_point(pin, pout)
    given = result.get("p1db_dbm")
    if given is not None and abs(given - pin_1db) > AGREEMENT_DB:
        raise tables.DatasheetError(f"1 dB point at {pin_1db:+.2f} dBm here, {given:+.2f} dBm "
                                    "in the model's record")
    return pin_1db, pout_1db, small


def main(argv=None):
    parser = argparse.ArgumentParser(description="model gain compression of both ranges")
    parser.add_argument("--model", required=True, help="spec folder of the model bench")
    parser.add_argument("--work", required=True, help="folder for the model's own decks")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--frf", type=float, default=3.7e9)
    parser.add_argument("--output", required=True)
    options = parser.parse_args(argv)

    from model import record

    parameters, run_folder = model_terms(options.model, options.corner, options.frf)
    os.makedirs(options.work, exist_ok=True)
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for gain_range, colour in RANGES:
        folder = os.path.join(options.work, gain_range)
        os.makedirs(folder, exist_ok=True)
        result = record.compression(parameters, folder, options.frf, gain_range)
        pin, pout = curve(result)
        pin_1db, pout_1db, small = checked_point(result, pin, pout)
        axes.plot(pin, pout, color=colour, label=f"{gain_range} range")
        axes.plot(pin, pin + small, ":", color=colour, linewidth=0.8)
        axes.plot([pin_1db], [pout_1db], "o", color=colour)
        axes.annotate(f"1 dB point {pin_1db:+.1f} dBm in", (pin_1db, pout_1db),
                      textcoords="offset points", xytext=(-120, 8), fontsize=8, color=colour)
        print(f"{gain_range} range: input 1 dB compression {pin_1db:+.2f} dBm")
    axes.set_xlabel("RF input, available power (dBm)")
    axes.set_ylabel("IF output (dBm into 1 kohm differential)")
    axes.set_title(f"Model compression, one tone at {options.corner}, {options.frf / 1e9:.1f} GHz "
                   f"(terms of {os.path.basename(run_folder)})", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(options.output)), exist_ok=True)
    figure.savefig(options.output)
    print(f"wrote {options.output}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"plot_compression: {error}", file=sys.stderr)
        sys.exit(1)
