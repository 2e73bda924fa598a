# WAKE SETTLING TIME
# Each cycle's amplitude comes from a fit of the tone together with a quadratic drift,
# because rf_out moves by tens of mV per cycle while the bias settles.
import math
import os
import re
import sys

FREQUENCY = 915e6
WINDOW_DB = 1.0
SAMPLES_PER_CYCLE = 64
COLUMNS = ("v(src)", "v(rf_out)", "v(bias_en)")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class Refused(Exception):
    pass


def read_table(path):
    if not os.path.isfile(path):
        raise Refused(f"no waveform file {path}")
    with open(path, errors="replace") as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise Refused(f"{path} holds no samples")
    header = lines[0]
    if header[0] != "time":
        raise Refused(f"{path} does not start with a time column: {' '.join(header)}")
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise Refused(f"{path} has no column {', '.join(missing)}")
    index = {name: header.index(name) for name in ("time",) + COLUMNS}
    table = {name: [] for name in index}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header) or not all(NUMBER.match(value) for value in row):
            raise Refused(f"{path} line {number} is garbled: {' '.join(row)}")
        for name, column in index.items():
            table[name].append(float(row[column]))
    times = table["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise Refused(f"{path} has times that do not rise")
    return table


def read_target(path):
    if not os.path.isfile(path):
        raise Refused(f"no target file {path}")
    with open(path, errors="replace") as handle:
        text = handle.read()
    found = re.findall(r"^hg_gain_db = (\S+)\s*$", text, re.M)
    if len(found) != 1 or not NUMBER.match(found[0]):
        raise Refused(f"{path} holds no single hg_gain_db")
    return float(found[0])


def read_time(path):
    if not os.path.isfile(path):
        raise Refused(f"no trantime file {path}")
    with open(path, errors="replace") as handle:
        found = re.findall(r"Transient analysis time = (\S+)", handle.read())
    if not found or not NUMBER.match(found[-1]):
        raise Refused(f"no ngspice time in {path}")
    return float(found[-1])


def interpolate(times, values, at, start):
    # values at the rising times AT, searching forward from index START
    out = []
    k = start
    for t in at:
        while k + 1 < len(times) - 1 and times[k + 1] < t:
            k += 1
        t0, t1 = times[k], times[k + 1]
        fraction = (t - t0) / (t1 - t0)
        out.append(values[k] + fraction * (values[k + 1] - values[k]))
    return out, k


def solve(matrix, vector):
    # Gaussian elimination with partial pivoting
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        if rows[pivot][column] == 0:
            raise Refused("the fit of a cycle is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for r in range(column + 1, size):
            factor = rows[r][column] / rows[column][column]
            for c in range(column, size + 1):
                rows[r][c] -= factor * rows[column][c]
    out = [0.0] * size
    for r in range(size - 1, -1, -1):
        out[r] = (rows[r][size] - sum(rows[r][c] * out[c] for c in range(r + 1, size))) / rows[r][r]
    return out


def amplitude(samples, step, period):
    # one least-squares fit of a quadratic drift and the tone together, since a drift taken
    # out first would take part of the tone with it over a single cycle
    count = len(samples)
    basis = []
    for k in range(count):
        x = (k - (count - 1) / 2.0) / count
        angle = 2 * math.pi * k * step / period
        basis.append((1.0, x, x * x, math.cos(angle), math.sin(angle)))
    matrix = [[sum(row[i] * row[j] for row in basis) for j in range(5)] for i in range(5)]
    vector = [sum(row[i] * v for row, v in zip(basis, samples)) for i in range(5)]
    fit = solve(matrix, vector)
    return math.hypot(fit[3], fit[4])


def crossing(times, values, level):
    for k in range(1, len(values)):
        if values[k - 1] < level <= values[k]:
            fraction = (level - values[k - 1]) / (values[k] - values[k - 1])
            return times[k - 1] + fraction * (times[k] - times[k - 1])
    raise Refused("bias_en never rises, so the wake time is unknown")


def settle(table, target_db, frequency=FREQUENCY, window_db=WINDOW_DB):
    times = table["time"]
    period = 1.0 / frequency
    step = period / SAMPLES_PER_CYCLE
    high = max(table["v(bias_en)"])
    if high <= 0:
        raise Refused("bias_en stays at zero")
    wake = crossing(times, table["v(bias_en)"], high / 2)
    cycles = int((times[-1] - times[0]) / period)
    if cycles < 2:
        raise Refused("the run holds fewer than two RF cycles")
    # a steady tone has a cycle amplitude of half the source's span; a ramp or a DC level
    # fits to almost nothing and is refused here rather than through the end check
    span = max(table["v(src)"]) - min(table["v(src)"])
    last_bad = None
    last_gain = None
    position = {"v(src)": 0, "v(rf_out)": 0}
    for cycle in range(cycles):
        begin = times[0] + cycle * period
        at = [begin + k * step for k in range(SAMPLES_PER_CYCLE)]
        amplitudes = {}
        for name in position:
            samples, position[name] = interpolate(times, table[name], at, position[name])
            amplitudes[name] = amplitude(samples, step, period)
        if amplitudes["v(src)"] <= 0 or amplitudes["v(src)"] < 0.25 * span:
            raise Refused(f"no source tone in the cycle from {begin * 1e9:.3f} ns "
                          f"({amplitudes['v(src)']:.3g} V against a span of {span:.3g} V)")
        gain = amplitudes["v(rf_out)"] / (amplitudes["v(src)"] / 2)
        last_gain = 20 * math.log10(gain) if gain > 0 else -math.inf
        if abs(last_gain - target_db) > window_db:
            last_bad = begin + period
    if last_bad is None:
        raise Refused("the gain is within the window before wake, so the output is not the LNA's")
    if abs(last_gain - target_db) > window_db:
        raise Refused(f"the gain of the last cycle is {last_gain:.2f} dB, more than {window_db:g} dB "
                      f"from the .ac gain of {target_db:.2f} dB")
    return (last_bad - wake) * 1e9, last_gain, wake


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if arguments:
        folder = arguments[0]
    try:
        table = read_table(os.path.join(folder, "wake.txt"))
        target = read_target(os.path.join(folder, "target.txt"))
        tran_s = read_time(os.path.join(folder, "trantime.txt"))
        settle_ns, last_db, wake = settle(table, target)
    except Refused as why:
        print(f"settle: {why}", file=sys.stderr)
        return 1
    print(f"settle_ns = {settle_ns:.3f}")
    print(f"final_gain_db = {last_db:.4f}")
    print(f"wake_ns = {wake * 1e9:.4f}")
    print(f"tran_s = {tran_s:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
