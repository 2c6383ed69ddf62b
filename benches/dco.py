import numpy as np

import ringlib as ring

CODES = range(5)
SKIP = 3    # start-up periods left out
COUNT = 4   # periods averaged


def frequency(path, column, vdd):
    wave = ring.read_wave(path, [column])
    periods = np.diff(ring.rising(wave["time"], wave[column], vdd))
    if len(periods) < SKIP + COUNT:
        raise ring.BenchError(f"{path.name}: {len(periods)} whole periods, and {SKIP + COUNT} are needed "
                              f"({SKIP} start-up and {COUNT} measured)")
    return 1 / ring.settled(periods[SKIP : SKIP + COUNT], path.name)


def measure():
    folder, vdd = ring.conditions()
    runs = {code: (f"dco_code{code}.txt", "v(dco_out)", f"code {code}") for code in CODES}
    runs["ref"] = ("dco_ref.txt", "v(ref_out)", "reference ring")
    found, failed = {}, []
    for key, (name, column, what) in runs.items():
        try:
            found[key] = frequency(folder / name, column, vdd)
        except ring.BenchError as error:
            failed.append(f"{what}: {error}")
    if failed:
        raise ring.BenchError("; ".join(failed))

    figures = {f"f_code{code}_ghz": found[code] / 1e9 for code in CODES}
    figures |= {f"step{code}_pct": 100 * (found[code] / found[code - 1] - 1) for code in CODES[1:]}
    figures["range"] = found[4] / found[0]
    figures["ref_ghz"] = found["ref"] / 1e9
    return figures


if __name__ == "__main__":
    ring.report(measure)
