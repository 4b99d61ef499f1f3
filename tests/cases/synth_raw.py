"""Synthesized ngspice raw files for the harmonic measurement tests"""

import numpy as np

F0 = 2.44e9
LOAD = 50.0


def amplitude_for_dbm(level_dbm, load=LOAD):
    return np.sqrt(2 * load * 1e-3 * 10 ** (level_dbm / 10))


def time_axis(stop, step=1e-12, seed=7):
    """Uneven steps between half and one step, as a transient writes them."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.0, size=int(2 * stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def tones(time, carrier_dbm, hd2_dbc, hd3_dbc=-80.0, phase2=0.7, phase3=-1.1):
    """A carrier with a second and third harmonic set in dBc."""
    a1 = amplitude_for_dbm(carrier_dbm)
    a2 = a1 * 10 ** (hd2_dbc / 20)
    a3 = a1 * 10 ** (hd3_dbc / 20)
    w = 2 * np.pi * F0
    return (a1 * np.cos(w * time) + a2 * np.cos(2 * w * time + phase2)
            + a3 * np.cos(3 * w * time + phase3))


def write_raw(path, columns, binary=True, title="synthesized waveform"):
    """Write {name: array} with 'time' first, as ngspice's write command does."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    points, count = table.shape
    lines = [f"Title: {title}", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {count}", f"No. Points: {points}",
             "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else ("current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    with open(path, "wb") as handle:
        if binary:
            lines.append("Binary:")
            handle.write(("\n".join(lines) + "\n").encode("ascii"))
            handle.write(table.astype("<f8").tobytes())
        else:
            lines.append("Values:")
            handle.write(("\n".join(lines) + "\n").encode("ascii"))
            for row_index, row in enumerate(table):
                handle.write(f" {row_index}\t{row[0]:.15e}\n".encode("ascii"))
                for value in row[1:]:
                    handle.write(f"\t{value:.15e}\n".encode("ascii"))
                handle.write(b"\n")
