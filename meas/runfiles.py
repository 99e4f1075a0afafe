# ==============================================================================
# runfiles.py   run folder, deck parameters and figure printing
# ==============================================================================

import os
import sys


class RunError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder or not os.path.isdir(folder):
        raise RunError("no run folder: set SIGNOFF_DIR or give the folder as argument")
    return folder


def parameters(path):
    """name = value lines that a deck wrote with echo."""
    values = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RunError(f"cannot read deck parameters {path}: {error.strerror}") from error
    for line in lines:
        if not line.strip():
            continue
        if "=" not in line:
            raise RunError(f"unparsed parameter line in {path}: {line!r}")
        name, value = line.split("=", 1)
        try:
            values[name.strip()] = float(value)
        except ValueError as error:
            raise RunError(f"unparsed parameter value in {path}: {line!r}") from error
    return values


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise RunError(f"deck parameters lack {', '.join(missing)}")
    return [values[name] for name in names]


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}")
    sys.stdout.flush()


def main_guard(function):
    try:
        function()
    except Exception as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
