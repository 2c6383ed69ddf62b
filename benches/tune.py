import numpy as np

import ringlib as ring

CODES = [0, 1, 0, 4, 0, 3, 4]   # the code before the first step, then after each step
JUDGED = {(0, 1), (1, 0), (0, 4), (4, 0), (3, 4)}
WINDOW = 4                      # periods averaged for a settled period
BITS = ["v(t0)", "v(t1)", "v(t2)", "v(t3)"]
OUT, VBN, VBP = "v(dco_out)", "v(xdemo.vbn)", "v(xdemo.vbp)"


def steps(wave, vdd):
    """Time of each code change, where the changing bits cross vdd/2, checked against CODES."""
    time = wave["time"]
    bits = np.array([wave[name] > vdd / 2 for name in BITS])
    code = bits.sum(axis=0)
    if np.any(bits[1:] & ~bits[:-1]):
        raise ring.BenchError("T0..T3 left the thermometer code")
    changes = np.nonzero(code[1:] != code[:-1])[0]
    seen = [int(code[0])] + [int(code[i + 1]) for i in changes]
    if seen != CODES:
        raise ring.BenchError(f"the codes in tune.txt run {seen}, not {CODES}")
    times = []
    for i in changes:
        bit = wave[BITS[int(np.nonzero(bits[:, i] != bits[:, i + 1])[0][0])]]
        times.append(time[i] + (time[i + 1] - time[i]) * (vdd / 2 - bit[i]) / (bit[i + 1] - bit[i]))
    return times


def window(starts, ends, periods, begin, end, what):
    """The settled period of the last WINDOW periods that lie wholly in [begin, end]."""
    inside = periods[(starts >= begin) & (ends <= end)]
    if len(inside) < WINDOW:
        raise ring.BenchError(f"{what}: {len(inside)} whole periods, and {WINDOW} are needed")
    return ring.settled(inside[-WINDOW:], what)


def measure():
    folder, vdd = ring.conditions()
    wave = ring.read_wave(folder / "tune.txt", [OUT, VBN, VBP, *BITS])
    time = wave["time"]
    edges = ring.rising(time, wave[OUT], vdd)
    starts, ends, periods = edges[:-1], edges[1:], np.diff(edges)
    bounds = [0.0, *steps(wave, vdd), float(time[-1])]

    figures, wrong, settle = {}, [], []
    for k, (old, new) in enumerate(zip(CODES, CODES[1:])):
        before, at, after = bounds[k], bounds[k + 1], bounds[k + 2]
        old_period = window(starts, ends, periods, before, at, f"code {old} before the step {old}->{new}")
        new_period = window(starts, ends, periods, at, after, f"code {new} at the end of the step {old}->{new}")
        if (old, new) not in JUDGED:
            continue

        later = (ends > at) & (ends <= after)
        if new > old:
            beyond = periods[later].max() - old_period
        else:
            beyond = old_period - periods[later].min()
        outside = later & (np.abs(periods - new_period) > ring.SETTLED * new_period)
        segment = (time >= at) & (time < after)

        name = f"{old}{new}"
        figures[f"old_period_{name}_ps"] = old_period * 1e12
        figures[f"new_period_{name}_ps"] = new_period * 1e12
        figures[f"wrong_way_{name}_pct"] = 100 * max(beyond, 0.0) / old_period
        figures[f"settle_{name}_ns"] = (ends[outside].max() - at) * 1e9 if outside.any() else 0.0
        figures[f"vbn_min_{name}_v"] = wave[VBN][segment].min()
        figures[f"vbp_max_{name}_v"] = wave[VBP][segment].max()
        wrong.append(figures[f"wrong_way_{name}_pct"])
        settle.append(figures[f"settle_{name}_ns"])

    figures["wrong_way_pct"] = max(wrong)
    figures["settle_ns"] = max(settle)
    return figures


if __name__ == "__main__":
    ring.report(measure)
