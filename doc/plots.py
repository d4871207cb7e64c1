# ==============================================================================
# plots.py
# Datasheet plots from the sign-off runs
# ==============================================================================
"""usage: plots.py SPEC_DIR OUT_DIR

SPEC_DIR is a sign-off run's spec folder (build/signoff/horpot/spec), whose
frame, sweep, loop and wake runs are read. Every plot names its corner.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "measure"))
import inl  # noqa: E402
import phase_margin  # noqa: E402

CORNERS = ["ss_3v0_m40", "tt_3v3_27", "ff_3v6_85"]
TYPICAL = "tt_3v3_27"
SIZE = (6.4, 4.2)
DPI = 80


class PlotError(Exception):
    pass


def need(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing run output: {path}")
    return path


def columns(path, count):
    """wrdata output: time and value pairs, one pair a vector."""
    data = np.loadtxt(need(path), ndmin=2)
    if data.shape[1] != 2 * count:
        raise PlotError(f"{path}: {data.shape[1]} columns, expected {2 * count}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# ==============================================================================
# Transfer curve and INL
# ==============================================================================

def transfer(spec, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner in CORNERS:
        text = need(spec / "sweep" / corner / "run.log").read_text(errors="replace")
        points = inl.read_points(text)
        gain, offset, worst = inl.fit(points)
        current = np.array([x for x, _ in points])
        swing = np.array([y for _, y in points])
        residual = 100.0 * (swing - (offset + gain * current)) / (abs(gain) * inl.FULL_SCALE_NA)
        top.plot(current, swing, "o-", markersize=3, label=f"{corner}, INL {worst:.3f}% FS")
        bottom.plot(current, residual, "o-", markersize=3, label=corner)
    top.set_ylabel("swing (V)")
    top.legend(fontsize=8)
    top.grid(True, alpha=0.3)
    bottom.set_xlabel("input current (nA)")
    bottom.set_ylabel("error against line (% FS)")
    bottom.grid(True, alpha=0.3)
    top.set_title("Transfer curve, sweep bench, extracted core", fontsize=10)
    save(figure, out / "transfer.png")


# ==============================================================================
# One frame
# ==============================================================================

def frame(spec, out):
    time, (vout, we, rst, clamp, smp) = columns(spec / "frame" / TYPICAL / "frame_wave.txt", 5)
    time_us = time * 1e6
    start = time_us[-1] - 130.0
    shown = time_us >= start
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(time_us[shown], vout[shown], label="VOUT")
    top.set_ylabel("VOUT (V)")
    top.grid(True, alpha=0.3)
    top.set_title(f"One frame at 50 nA, frame bench, extracted core, {TYPICAL}", fontsize=10)
    for offset, (name, line) in enumerate((("rst", rst), ("clamp", clamp), ("smp", smp))):
        bottom.plot(time_us[shown], line[shown] / 3.3 + 1.2 * offset, label=name)
    bottom.set_yticks([0.5, 1.7, 2.9], ["rst", "clamp", "smp"])
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    save(figure, out / "frame.png")


# ==============================================================================
# Loop gain
# ==============================================================================

def loop(spec, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for current, tag in (("1 nA", "1e-09"), ("50 nA", "5e-08")):
        folder = spec / "loop" / f"{TYPICAL}_iin_{tag}"
        for electrode in ("10k_100p", "100k_1n"):
            points = phase_margin.read_loop(need(folder / f"loop_{electrode}.txt"))
            frequency = np.array([f for f, _ in points])
            gain = np.array([g for _, g in points])
            phase = np.degrees(np.unwrap(np.angle(gain)))
            label = f"{current}, {electrode.replace('_', ' ')}F"
            top.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
            bottom.semilogx(frequency, phase, label=label)
    top.axhline(0.0, color="grey", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    top.legend(fontsize=7)
    top.grid(True, which="both", alpha=0.3)
    top.set_title(f"Potentiostat loop, loop bench, extracted core, {TYPICAL}", fontsize=10)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, which="both", alpha=0.3)
    save(figure, out / "loop.png")


# ==============================================================================
# Wake-up
# ==============================================================================

def wake(spec, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for name, label in (("wake_low.txt", "1 nA, 100 kOhm, 1 nF"), ("wake_high.txt", "50 nA, 10 kOhm, 100 pF")):
        time, (error, enable) = columns(spec / "wake" / TYPICAL / name, 2)
        edge = np.argmax(enable > 0.6)
        if enable[edge] <= 0.6:
            raise PlotError(f"{name}: EN never rises")
        shown = time >= time[edge]
        axis.plot((time[shown] - time[edge]) * 1e6, error[shown] * 1e3, label=label)
    axis.axhspan(-1.0, 1.0, color="grey", alpha=0.2, label="1 mV band")
    axis.axvline(50.0, color="red", linewidth=0.8, label="50 us")
    axis.set_ylim(-5.0, 5.0)
    axis.set_xlabel("time after EN (us)")
    axis.set_ylabel("WE against its settled value (mV)")
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    axis.set_title(f"Wake-up, wake bench, extracted core, {TYPICAL}", fontsize=10)
    save(figure, out / "wake.png")


def main(argv):
    if len(argv) != 3:
        raise PlotError("usage: plots.py SPEC_DIR OUT_DIR")
    spec, out = Path(argv[1]), Path(argv[2])
    if not spec.is_dir():
        raise PlotError(f"no sign-off run in {spec}")
    out.mkdir(parents=True, exist_ok=True)
    transfer(spec, out)
    frame(spec, out)
    loop(spec, out)
    wake(spec, out)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (PlotError, inl.SweepError, phase_margin.LoopError, OSError, ValueError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        sys.exit(1)
