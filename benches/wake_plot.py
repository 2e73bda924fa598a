# WAKE PLOTS
import argparse
import math
import os
import subprocess
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import settle

try:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
except ImportError:
    print("wake_plot: matplotlib is not installed (python3 -m pip install matplotlib)", file=sys.stderr)
    sys.exit(1)

# read_table keeps only the columns that COLUMNS names
settle.COLUMNS = settle.COLUMNS + ("v(xdut.g)", "v(xdut.pb)", "v(slice_en0)")

CONFIG = """include = "signoff/lna.limits.toml"
name = "lna_wake_plot"
[vars]
netlist = "views/spice/lna.spice"
[library]
cells = ["lna"]
layout = ""
schematic = "$netlist"
[[bench]]
name = "wake"
deck = "benches/wake.sp"
post = "python3 benches/settle.py"
"""


def cycle_gains(table):
    # the cycles and fit of settle.settle, kept per cycle for the plot
    times = table["time"]
    period = 1.0 / settle.FREQUENCY
    step = period / settle.SAMPLES_PER_CYCLE
    position = {"v(src)": 0, "v(rf_out)": 0}
    ends, gains = [], []
    for cycle in range(int((times[-1] - times[0]) / period)):
        begin = times[0] + cycle * period
        at = [begin + k * step for k in range(settle.SAMPLES_PER_CYCLE)]
        amplitudes = {}
        for name in position:
            samples, position[name] = settle.interpolate(times, table[name], at, position[name])
            amplitudes[name] = settle.amplitude(samples, step, period)
        if amplitudes["v(src)"] <= 0 or amplitudes["v(rf_out)"] <= 0:
            raise settle.Refused(f"no tone in the cycle from {begin * 1e9:.3f} ns")
        ends.append((begin + period) * 1e9)
        gains.append(20 * math.log10(amplitudes["v(rf_out)"] / (amplitudes["v(src)"] / 2)))
    return ends, gains


def plot(folder, corner, out):
    table = settle.read_table(os.path.join(folder, "wake.txt"))
    target = settle.read_target(os.path.join(folder, "target.txt"))
    ends, gains = cycle_gains(table)
    try:
        settle_ns, final_db, wake = settle.settle(table, target)
        refused = None
        title = f"LNA wake at {corner}: settle_ns {settle_ns:.1f} ns, last cycle {final_db:.2f} dB"
    except settle.Refused as why:
        refused = str(why)
        title = f"LNA wake at {corner}: settle.py refused the run"

    time_ns = [t * 1e9 for t in table["time"]]
    figure, (gain_axis, bias_axis, enable_axis) = pyplot.subplots(
        3, 1, sharex=True, figsize=(10, 8.5), gridspec_kw={"height_ratios": [3, 2, 1]})
    figure.suptitle(title)

    # PER-CYCLE GAIN
    gain_axis.axhspan(target - settle.WINDOW_DB, target + settle.WINDOW_DB, color="tab:green", alpha=0.15,
                      label=f"within {settle.WINDOW_DB:g} dB")
    gain_axis.axhline(target, color="tab:green", linewidth=1, label=f".ac gain {target:.2f} dB")
    gain_axis.plot(ends, gains, drawstyle="steps-pre", color="tab:blue", linewidth=1,
                   label="gain of rf_out per RF cycle")
    if refused is None:
        gain_axis.axvline(wake * 1e9, color="gray", linestyle="--", linewidth=1, label="wake (bias_en at half)")
        gain_axis.axvline(wake * 1e9 + settle_ns, color="tab:red", linestyle="--", linewidth=1,
                          label=f"settled, {settle_ns:.1f} ns after wake")
    gain_axis.set_ylabel("gain (dB)")
    gain_axis.grid(True, alpha=0.3)
    gain_axis.legend(loc="lower right", fontsize=8)

    # BIAS NODES
    bias_axis.plot(time_ns, table["v(xdut.pb)"], color="tab:purple", linewidth=1, label="pb")
    bias_axis.plot(time_ns, table["v(xdut.g)"], color="tab:orange", linewidth=1, label="g")
    bias_axis.set_ylabel("V")
    bias_axis.grid(True, alpha=0.3)
    bias_axis.legend(loc="right", fontsize=8)

    # ENABLES
    enable_axis.plot(time_ns, table["v(bias_en)"], color="black", linewidth=1, label="bias_en")
    enable_axis.plot(time_ns, table["v(slice_en0)"], color="tab:brown", linewidth=1, linestyle="--",
                     label="slice_en")
    enable_axis.set_ylabel("V")
    enable_axis.set_xlabel("time (ns)")
    enable_axis.set_xlim(0, time_ns[-1])
    enable_axis.grid(True, alpha=0.3)
    enable_axis.legend(loc="right", fontsize=8)

    figure.tight_layout()
    figure.savefig(out, dpi=110)
    pyplot.close(figure)
    return refused


def main():
    parser = argparse.ArgumentParser(prog="wake_plot")
    parser.add_argument("--corner", default="sf_hot")
    arguments = parser.parse_args()
    corners = ["tt"] + ([arguments.corner] if arguments.corner != "tt" else [])

    os.makedirs("build/lna", exist_ok=True)
    config = "build/lna/wake_plot.toml"
    with open(config, "w") as handle:
        handle.write(CONFIG)
    runs = "build/lna/wake_runs"
    command = ["signoff", "sim", config, "wake", "--corner", ",".join(corners), "-j", str(len(corners)),
               "--out", runs]
    result = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(result.stdout)

    # A missed row can make signoff sim exit non-zero, so the run folders decide.
    failed = False
    for corner in corners:
        folder = os.path.join(runs, "spec", "wake", corner)
        out = f"build/lna/wake_{corner}.png"
        try:
            refused = plot(folder, corner, out)
        except settle.Refused as why:
            print(f"wake_plot: {corner}: {why} (signoff sim exit {result.returncode})", file=sys.stderr)
            sys.stderr.write(result.stderr[-2000:])
            failed = True
            continue
        print(f"wrote {out}")
        if refused is not None:
            print(f"wake_plot: {corner}: {refused}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
