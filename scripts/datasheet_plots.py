#!/usr/bin/env python3
"""Irisum datasheet plots."""

import argparse
import math
import sys
import tempfile
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))

import irisum_measure  # noqa: E402
import irisum_model  # noqa: E402
import irisum_spectrum  # noqa: E402

# 8 x 4.5 in at 100 dpi, 800 x 450 pixels
FIGURE_SIZE = (8.0, 4.5)
DPI = 100

DC_CYCLES = irisum_model.DC_CYCLES
DC_LIMIT_PCT = 2.0
DC_GRID = np.linspace(-0.8, 0.8, 161)

# 256-cycle counts of the dc rows, first integrator from its extracted layout,
# in the CI run of commit 63d4053 (input in FS, ones, corner)
TRANSISTOR_POINTS = [
    (0.8, 231, "tt"),
    (0.8, 230, "ff_hot"),
    (0.8, 230, "ss_cold"),
    (-0.5, 65, "tt"),
]
TRANSISTOR_RUN = "CI run of commit 63d4053"
CORNER_MARKERS = {"tt": ("o", 9, "tab:green"), "ff_hot": ("s", 13, "tab:red"), "ss_cold": ("^", 9, "tab:purple")}

# Cycles shown around the wake-up of case a
WAKE_CYCLES_BEFORE = 1.0
WAKE_CYCLES_AFTER = 4.0
CLOCK_PERIOD_S = 1.0 / irisum_spectrum.CLOCK_HZ
LOGIC_PITCH = 1.6


class PlotError(Exception):
    pass


def log(message):
    print(f"datasheet_plots: {message}", flush=True)


def save(figure, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    log(f"wrote {out} ({out.stat().st_size / 1024:.0f} kB)")


def command_spectrum(args):
    bits = irisum_spectrum.read_bitstream(args.bitstream)
    length = len(bits)
    log(f"read {length} bits from {args.bitstream}")

    # Scale so that a full-scale sine on a bin reads 0 dBFS
    samples = 2.0 * bits - 1.0
    window_sum = irisum_spectrum.blackman_harris(length).sum()
    power = irisum_spectrum.power_spectrum(samples) / (window_sum / 2.0) ** 2
    level = 10.0 * np.log10(np.maximum(power, 1e-30))
    frequency = np.arange(len(power)) * irisum_spectrum.CLOCK_HZ / length

    # Check that the tone is on its bin before quoting the SNDR
    band_bin = int(round(irisum_spectrum.BAND_HZ / irisum_spectrum.CLOCK_HZ * length))
    peak = irisum_spectrum.LOBE_BINS + int(np.argmax(power[irisum_spectrum.LOBE_BINS:band_bin + 1]))
    if abs(peak - args.bin) > irisum_spectrum.LOBE_BINS:
        raise PlotError(f"{args.bitstream}: strongest in-band bin is {peak}, not the tone bin {args.bin}")
    sndr_db = irisum_spectrum.bitstream_sndr(bits, args.bin)
    tone_hz = frequency[args.bin]
    log(f"tone {level[args.bin]:.2f} dBFS at {tone_hz:.1f} Hz, SNDR {sndr_db:.2f} dB over {irisum_spectrum.BAND_HZ:.0f} Hz")

    # Plot from just below 100 Hz to half the clock
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    shown = frequency >= 90.0
    axes.semilogx(frequency[shown], level[shown], color="tab:blue", linewidth=0.5)
    axes.axvline(irisum_spectrum.BAND_HZ, color="tab:red", linestyle="--", linewidth=1.0)
    axes.text(irisum_spectrum.BAND_HZ * 1.08, -134, "2 kHz band edge", color="tab:red", fontsize=9)
    axes.annotate(f"{level[args.bin]:.1f} dBFS, {tone_hz:.0f} Hz", (tone_hz, level[args.bin]),
                  xytext=(tone_hz * 0.92, level[args.bin] + 2), ha="right", fontsize=9)
    axes.set_xlim(100.0, irisum_spectrum.CLOCK_HZ / 2)
    axes.set_ylim(-140.0, 10.0)
    axes.set_xlabel(f"Frequency (Hz), {length}-point Blackman-Harris window")
    axes.set_ylabel("Power per bin (dBFS)")
    axes.set_title(f"Bitstream spectrum, SNDR {sndr_db:.2f} dB in 2 kHz\n"
                   f"model, typical corner, noise estimated from .noise ({args.run})", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3, alpha=0.6)
    figure.tight_layout()
    save(figure, args.out)


def read_parameters(path):
    """Check a model parameter file of 'name value' lines."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such parameter file")
    names = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 2 or not math.isfinite(float(fields[1])):
                raise ValueError
        except ValueError:
            raise PlotError(f"{path}:{number}: expected 'name value', read {line.strip()!r}") from None
        names.append(fields[0])
    if not names:
        raise PlotError(f"{path}: no parameters")
    return names


def model_ones(binary, params, out, u):
    """Ones of one 256-cycle model run at DC input u."""
    ones, bits = irisum_model.run_binary(binary, params, out, [f"+u={u:.9g}", f"+cycles={DC_CYCLES}",
                                                              f"+seed={irisum_model.NOISE_SEED}"], echo=False)
    if bits != DC_CYCLES:
        raise PlotError(f"model run at u = {u:g} gave {bits} bits, not {DC_CYCLES}")
    return ones


def count_error_pct(ones, u):
    return (2.0 * ones / DC_CYCLES - 1.0 - u) * 100.0


def command_dc(args):
    names = read_parameters(args.params)
    params = Path(args.params).resolve()
    log(f"parameters {', '.join(names)} from {params}")

    # Build the model once, then run each input point
    model_errors = []
    with tempfile.TemporaryDirectory(prefix="datasheet_dc_") as folder:
        folder = Path(folder)

        # Leave the noise out, as the model_dc bench does
        quiet = folder / "params.txt"
        quiet.write_text("".join(line + "\n" for line in params.read_text().splitlines()
                                 if line.split() and line.split()[0] not in ("q1_rms", "q2_rms")))
        params = quiet
        binary = irisum_model.build_model(folder)
        for index, u in enumerate(DC_GRID):
            model_errors.append(count_error_pct(model_ones(binary, params, folder / "bits.txt", u), u))
            if index % 20 == 0 or index == len(DC_GRID) - 1:
                log(f"model point {index + 1} of {len(DC_GRID)}, u = {u:+.3f} FS, error {model_errors[-1]:+.3f}% FS")
    model_errors = np.array(model_errors)
    ideal_errors = np.array([(irisum_measure.ideal_loop_mean(u, DC_CYCLES) - u) * 100.0 for u in DC_GRID])
    log(f"model error {model_errors.min():+.3f} to {model_errors.max():+.3f}% FS, "
        f"ideal loop {ideal_errors.min():+.3f} to {ideal_errors.max():+.3f}% FS")

    # Plot both loops, the transistor points and the limits
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(DC_GRID, ideal_errors, color="0.55", linewidth=1.0, label="ideal loop")
    axes.plot(DC_GRID, model_errors, color="tab:blue", linewidth=1.2,
              label=f"model, typical parameters without noise ({args.run})")
    labelled = set()
    for u, ones, corner in TRANSISTOR_POINTS:
        marker, size, color = CORNER_MARKERS[corner]
        error = count_error_pct(ones, u)
        log(f"transistors {corner} at {u:+.1f} FS: {ones} ones, error {error:+.3f}% FS")
        axes.plot(u, error, linestyle="none", marker=marker, markersize=size, markerfacecolor="none",
                  markeredgewidth=1.5, color=color,
                  label=None if corner in labelled else f"transistors, {corner}")
        labelled.add(corner)
    for limit in (-DC_LIMIT_PCT, DC_LIMIT_PCT):
        axes.axhline(limit, color="black", linestyle="--", linewidth=1.0)
    axes.text(-0.83, DC_LIMIT_PCT + 0.08, f"dc row limits, +-{DC_LIMIT_PCT:g}% FS", fontsize=8)
    axes.set_xlim(-0.85, 0.85)
    axes.set_ylim(-3.1, 2.5)
    axes.set_xlabel("DC input (FS)")
    axes.set_ylabel(f"{DC_CYCLES}-cycle mean error (% FS)")
    axes.set_title(f"DC transfer error over {DC_CYCLES} cycles after READY "
                   f"(one count = {200.0 / DC_CYCLES:.2f}% FS)\n"
                   f"transistors with the first integrator from extracted layout, {TRANSISTOR_RUN}", fontsize=10)
    axes.grid(True, linewidth=0.3, alpha=0.6)
    axes.legend(fontsize=8, loc="lower center", ncol=3, handlelength=1.5, columnspacing=1.0)
    figure.tight_layout()
    save(figure, args.out)


def command_wake(args):
    waves = irisum_measure.read_wrdata(args.wake)
    time = irisum_measure.column(waves, "time")
    log(f"read {len(time)} points from {args.wake}")
    threshold = irisum_measure.column(waves, "v(vdda_a)")[-1] / 2

    # Find ENABLE rising and the first READY rise after it
    enables = irisum_measure.crossings(time, irisum_measure.column(waves, "v(enable_a)"), threshold)
    if len(enables) == 0:
        raise PlotError(f"{args.wake}: ENABLE of case a never rises")
    enable_time = enables[-1]
    readies = irisum_measure.crossings(time, irisum_measure.column(waves, "v(ready_a)"), threshold)
    readies = readies[readies > enable_time]
    if len(readies) == 0:
        raise PlotError(f"{args.wake}: READY of case a never rises after ENABLE")
    ready_time = readies[0]
    wake_us = (ready_time - enable_time) * 1e6
    log(f"ENABLE rises at {enable_time * 1e6:.3f} us, READY at {ready_time * 1e6:.3f} us, {wake_us:.2f} us")

    start = enable_time - WAKE_CYCLES_BEFORE * CLOCK_PERIOD_S
    stop = ready_time + WAKE_CYCLES_AFTER * CLOCK_PERIOD_S
    if stop > time[-1]:
        raise PlotError(f"{args.wake}: the run ends {(stop - time[-1]) * 1e6:.2f} us before the window does")
    shown = (time >= start) & (time <= stop)
    time_us = time[shown] * 1e6

    # Take OTA1's output common mode from VCM
    bias = irisum_measure.column(waves, "v(xa.xanalog.xbias.vp)")[shown]
    common = 0.5 * (irisum_measure.column(waves, "v(xa.xanalog.x1p)") + irisum_measure.column(waves, "v(xa.xanalog.x1n)"))
    common = common - irisum_measure.column(waves, "v(vcm)")
    common_mv = common[shown] * 1e3

    # Sample the common mode where the wake bench does, at the end of phase 1
    sample_times, samples = irisum_measure.phase_end_samples(
        time, irisum_measure.column(waves, "v(clk_a)"), common, threshold)
    sampled = (sample_times >= start) & (sample_times <= stop)
    sample_times, samples = sample_times[sampled], samples[sampled] * 1e3
    log(f"bias mirror gate {bias[0]:.3f} V before ENABLE, {bias[-1]:.3f} V at the end")
    log(f"OTA1 output common mode {common_mv.min():+.1f} to {common_mv.max():+.1f} mV from VCM, "
        f"{samples[-1]:+.2f} mV at the last end of phase 1")

    figure, (logic_axes, bias_axes, common_axes) = plt.subplots(
        3, 1, sharex=True, figsize=FIGURE_SIZE, gridspec_kw={"height_ratios": [2.2, 1, 1]})

    # Stack the logic traces in units of VDDA
    traces = [("CLK", "v(clk_a)", "tab:gray"), ("ENABLE", "v(enable_a)", "tab:blue"),
              ("INT_RST", "v(xa.int_rst)", "tab:purple"), ("READY", "v(ready_a)", "tab:red")]
    for offset, (label, name, color) in enumerate(reversed(traces)):
        level = irisum_measure.column(waves, name)[shown] / (2 * threshold)
        logic_axes.plot(time_us, offset * LOGIC_PITCH + level, color=color, linewidth=1.0)
    logic_axes.set_yticks([offset * LOGIC_PITCH + 0.5 for offset in range(len(traces))])
    logic_axes.set_yticklabels([label for label, _, _ in reversed(traces)], fontsize=8)

    bias_axes.plot(time_us, bias, color="tab:orange", linewidth=1.0)
    bias_axes.set_ylabel("bias mirror\ngate (V)", fontsize=8)
    common_axes.plot(time_us, common_mv, color="tab:green", linewidth=0.6, label="continuous")
    common_axes.plot(sample_times * 1e6, samples, linestyle="none", marker=".", markersize=4,
                     color="black", label="end of phase 1")
    common_axes.legend(fontsize=7, loc="lower left", ncol=2)
    common_axes.set_ylabel("OTA1 CM\n- VCM (mV)", fontsize=8)
    common_axes.set_xlabel("Time (us)")

    # Mark ENABLE to READY on every panel
    for axes in (logic_axes, bias_axes, common_axes):
        for mark in (enable_time, ready_time):
            axes.axvline(mark * 1e6, color="tab:red", linestyle="--", linewidth=0.8)
        axes.grid(True, linewidth=0.3, alpha=0.6)
        axes.tick_params(labelsize=8)
    arrow_y = len(traces) * LOGIC_PITCH - 0.2
    logic_axes.annotate("", xy=(ready_time * 1e6, arrow_y), xytext=(enable_time * 1e6, arrow_y),
                        arrowprops={"arrowstyle": "<->", "color": "tab:red"})
    logic_axes.text(0.5 * (enable_time + ready_time) * 1e6, arrow_y + 0.08,
                    f"ENABLE to READY {wake_us:.2f} us", color="tab:red", ha="center", va="bottom", fontsize=9)
    logic_axes.set_ylim(-0.3, len(traces) * LOGIC_PITCH + 0.5)
    logic_axes.set_xlim(time_us[0], time_us[-1])
    logic_axes.set_title(f"Wake-up from ENABLE (case a), {args.run}, first integrator from extracted layout, "
                         f"other blocks schematic", fontsize=9)
    figure.tight_layout(h_pad=0.3)
    save(figure, args.out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    spectrum = commands.add_parser("spectrum", help="model bitstream spectrum")
    spectrum.add_argument("bitstream")
    spectrum.add_argument("out")
    spectrum.add_argument("--bin", type=int, default=irisum_model.TONE_BIN, help="tone bin")
    spectrum.add_argument("--run", default="model_sndr at tt", help="run named on the plot")
    dc = commands.add_parser("dc", help="256-cycle mean error against DC input")
    dc.add_argument("params")
    dc.add_argument("out")
    dc.add_argument("--run", default="model_sndr at tt", help="run that made the parameters")
    wake = commands.add_parser("wake", help="wake-up sequence of case a")
    wake.add_argument("wake")
    wake.add_argument("out")
    wake.add_argument("--run", default="wake bench at tt", help="run named on the plot")
    args = parser.parse_args(argv)
    try:
        {"spectrum": command_spectrum, "dc": command_dc, "wake": command_wake}[args.command](args)
    except (PlotError, irisum_measure.MeasureError, irisum_spectrum.SpectrumError,
            irisum_model.ModelError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
