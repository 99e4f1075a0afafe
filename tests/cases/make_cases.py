# ==============================================================================
# make_cases.py   writes the synthetic raw files of the tests
# ==============================================================================
# The tests call write_cases() into a temporary folder, because raw files are
# waveforms and stay out of the repository. Run it by hand with a folder name
# to look at the cases.

import os

import numpy as np

def write_raw(path, names, columns, binary=True, title="synthetic case", plotname="Transient Analysis"):
    columns = [np.asarray(column) for column in columns]
    points = len(columns[0])
    complex_data = any(np.iscomplexobj(column) for column in columns)
    kinds = ["time" if index == 0 else "voltage" for index in range(len(names))]
    header = [f"Title: {title}", "Date: none", f"Plotname: {plotname}",
              f"Flags: {'complex' if complex_data else 'real'}",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(header) + "\nBinary:\n").encode())
            table = np.column_stack(columns)
            if complex_data:
                table = table.astype(complex)
                pairs = np.empty(table.shape + (2,))
                pairs[..., 0] = table.real
                pairs[..., 1] = table.imag
                handle.write(pairs.astype("<f8").tobytes())
            else:
                handle.write(table.astype("<f8").tobytes())
        else:
            lines = header + ["Values:"]
            for point in range(points):
                for index, column in enumerate(columns):
                    value = column[point]
                    text = (f"{value.real:.15e},{value.imag:.15e}" if complex_data
                            else f"{value:.15e}")
                    lines.append((f" {point}\t" if index == 0 else "\t") + text)
                lines.append("")
            handle.write(("\n".join(lines) + "\n").encode())


def sine_record(points=2000, stop=100e-9):
    time = np.linspace(0, stop, points)
    wave = 0.25 * np.sin(2 * np.pi * 40e6 * time) - 0.1 * np.cos(2 * np.pi * 100e6 * time)
    return time, wave


def write_cases(folder):
    time, wave = sine_record()
    write_raw(os.path.join(folder, "sine_binary.raw"), ["time", "v(out)"], [time, wave])
    write_raw(os.path.join(folder, "sine_ascii.raw"), ["time", "v(out)"], [time[:200], wave[:200]],
              binary=False)
    freq = np.array([1e6, 1e7, 1e8])
    response = 1 / (1 + 1j * freq / 1e7)
    write_raw(os.path.join(folder, "lowpass_ac.raw"), ["frequency", "v(out)"], [freq, response],
              plotname="AC Analysis")
    whole = os.path.join(folder, "sine_binary.raw")
    with open(whole, "rb") as handle:
        blob = handle.read()
    with open(os.path.join(folder, "truncated.raw"), "wb") as handle:
        handle.write(blob[: len(blob) - 4000])
    with open(os.path.join(folder, "header_only.raw"), "wb") as handle:
        handle.write(blob[: blob.index(b"Binary:") - 1])


if __name__ == "__main__":
    import sys

    write_cases(sys.argv[1])
