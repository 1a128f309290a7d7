#!/usr/bin/env python3
"""Irisum bench measurements from ngspice wrdata files."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: header does not start with 'time'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(waves, name):
    key = name.lower()
    if key not in waves:
        raise MeasureError(f"waveform {name} missing (have {', '.join(sorted(waves))})")
    return waves[key]


def crossings(time, signal, threshold, rising=True):
    """Times at which signal crosses threshold in one direction, interpolated."""
    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    y0, y1 = signal[index], signal[index + 1]
    return t0 + (threshold - y0) * (t1 - t0) / (y1 - y0)


def bitstream(time, clk, dout, ready, threshold, cycles):
    """DOUT captured on each CLK rise after READY rises, as 0 and 1."""
    ready_rise = crossings(time, ready, threshold)
    if len(ready_rise) == 0:
        raise MeasureError("READY never rises")
    edges = crossings(time, clk, threshold)
    edges = edges[edges > ready_rise[0]]
    if len(edges) < cycles:
        raise MeasureError(f"only {len(edges)} CLK rises after READY, {cycles} needed")
    edges = edges[:cycles]
    return (np.interp(edges, time, dout) > threshold).astype(int), edges


def bitstream_mean(bits):
    """Mean of the one-bit stream on the -1..+1 scale of the input."""
    bits = np.asarray(bits)
    return 2.0 * bits.sum() / len(bits) - 1.0


def clk_to_dout(time, clk, dout, threshold, start=0.0):
    """Slowest and fastest DOUT transition after start, each from the CLK rise before it."""
    edges = crossings(time, clk, threshold)
    changes = np.sort(np.concatenate([crossings(time, dout, threshold, True),
                                      crossings(time, dout, threshold, False)]))
    changes = changes[changes > start]
    delays = []
    for change in changes:
        earlier = edges[edges < change]
        if len(earlier):
            delays.append(change - earlier[-1])
    if not delays:
        raise MeasureError("DOUT never changes after a CLK rise")
    return max(delays), min(delays)


def settle_time(time, signal, final, tolerance, start=0.0):
    """Time from start until signal last enters final +- tolerance and stays."""
    outside = np.nonzero((np.abs(signal - final) > tolerance) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("signal has not settled by the end of the run")
    return time[last + 1] - start


def drift_per_cycle(samples):
    """Least-squares slope of samples taken once a cycle."""
    samples = np.asarray(samples, dtype=float)
    if len(samples) < 3:
        raise MeasureError("fewer than three samples to fit a drift")
    cycles = np.arange(len(samples))
    return np.polyfit(cycles, samples, 1)[0]


def ideal_loop_bits(inputs, a1=0.25, c2=0.5, b2=0.25):
    """Decisions (0 or 1) of the ideal scaled Boser-Wooley loop from reset, one an input."""
    x1 = x2 = 0.0
    bits = np.empty(len(inputs), dtype=np.int64)
    for index, u in enumerate(inputs):
        v = 1.0 if x2 >= 0 else -1.0
        bits[index] = v > 0
        x1, x2 = x1 + a1 * (u - v), x2 + c2 * x1 - b2 * v
    return bits


def ideal_loop_mean(u, cycles, a1=0.25, c2=0.5, b2=0.25, skipped=1):
    """Mean of the ideal loop released from reset.

    The first decision after the release is made on the reset state and is
    not counted, as the receiver starts counting after READY.
    """
    bits = ideal_loop_bits(np.full(cycles + skipped, u), a1, c2, b2)[skipped:]
    return bitstream_mean(bits)


def dc_bitstream(waves, cycles=256):
    """The counted bits of a dc run and the CLK rises that capture them."""
    threshold = column(waves, "v(vdda)")[-1] / 2
    return bitstream(column(waves, "time"), column(waves, "v(clk)"), column(waves, "v(dout)"),
                     column(waves, "v(ready)"), threshold, cycles)


def measure_dc(waves, cycles=256):
    time = column(waves, "time")
    vdd = column(waves, "v(vdda)")[-1]
    threshold = vdd / 2
    full_scale = column(waves, "v(fs)")[-1]
    vdiff = column(waves, "v(vdiff)")[-1]
    bits, edges = dc_bitstream(waves, cycles)
    mean = bitstream_mean(bits)
    u = vdiff / full_scale

    # time only the transitions that the receiver captures, after the first counted edge
    slowest, fastest = clk_to_dout(time, column(waves, "v(clk)"), column(waves, "v(dout)"),
                                   threshold, start=edges[0])
    return {
        "mean": mean,
        "ones": int(bits.sum()),
        "error_pct": abs(mean - u) * 100.0,
        "ideal_error_pct": abs(ideal_loop_mean(u, cycles) - u) * 100.0,
        "clk_dout_max_ns": slowest * 1e9,
        "clk_dout_min_ns": fastest * 1e9,
    }


def bit_differences(bits, reference):
    """Indices at which two bitstreams of equal length differ."""
    bits, reference = np.asarray(bits), np.asarray(reference)
    if len(bits) != len(reference):
        raise MeasureError(f"bitstreams of {len(bits)} and {len(reference)} bits")
    return np.nonzero(bits != reference)[0]


def compare_dc(waves, reference_waves, cycles=256):
    bits, _ = dc_bitstream(waves, cycles)
    reference, _ = dc_bitstream(reference_waves, cycles)
    differences = bit_differences(bits, reference)
    return {
        "ones": int(bits.sum()),
        "reference_ones": int(reference.sum()),
        "differing_bits": len(differences),
        "first_difference": int(differences[0]) if len(differences) else -1,
    }


def phase_end_samples(time, clk, signal, threshold, lead=5e-9):
    """Signal just before each CLK fall, the end of phase 1."""
    falls = crossings(time, clk, threshold, rising=False) - lead
    falls = falls[falls > time[0]]
    return falls, np.interp(falls, time, signal)


def last_entry(times, values, tolerance):
    """First time of the last run of samples that stays within tolerance."""
    outside = np.nonzero(np.abs(values) > tolerance)[0]
    if len(outside) == 0:
        return times[0]
    if outside[-1] == len(values) - 1:
        raise MeasureError("output common mode is off VCM at the end of the run")
    return times[outside[-1] + 1]


def wake_case(waves, suffix, start_name, rising_start, bias_tolerance=0.5e-3, cm_tolerance=20e-3):
    """Ready time and ready-order margin of one wake-up case."""
    time = column(waves, "time")
    vdd = column(waves, f"v(vdda_{suffix})")[-1]
    threshold = vdd / 2
    starts = crossings(time, column(waves, start_name), threshold, rising=rising_start)
    if len(starts) == 0:
        raise MeasureError(f"{start_name} never switches")
    start = starts[-1]
    ready = crossings(time, column(waves, f"v(ready_{suffix})"), threshold)
    if len(ready) == 0:
        raise MeasureError(f"READY of case {suffix} never rises")
    ready_time = ready[0]
    reset_release = crossings(time, column(waves, f"v(x{suffix}.int_rst)"), threshold, rising=False)
    if len(reset_release) == 0:
        raise MeasureError(f"int_rst of case {suffix} never falls")
    # the mirror gate of the bias block, in weak inversion 0.5 mV is about 1.4% of current
    bias = column(waves, f"v(x{suffix}.xbias.vp)")
    bias_time = start + settle_time(time, bias, bias[-1], bias_tolerance, start)
    common = 0.5 * (column(waves, f"v(x{suffix}.x1p)") + column(waves, f"v(x{suffix}.x1n)"))
    common = common - column(waves, "v(vcm)")
    sample_times, samples = phase_end_samples(time, column(waves, f"v(clk_{suffix})"), common, threshold)
    sample_times, samples = sample_times[sample_times > start], samples[sample_times > start]
    if len(samples) < 3:
        raise MeasureError(f"case {suffix} has too few cycles after its start")
    cm_time = last_entry(sample_times, samples, cm_tolerance)
    settled = max(bias_time, cm_time, reset_release[-1])
    return {
        f"ready_{suffix}_us": (ready_time - start) * 1e6,
        f"margin_{suffix}_us": (ready_time - settled) * 1e6,
        f"bias_{suffix}_us": (bias_time - start) * 1e6,
        f"cm_{suffix}_us": (cm_time - start) * 1e6,
        f"reset_{suffix}_us": (reset_release[-1] - start) * 1e6,
    }


def measure_wake(waves):
    figures = wake_case(waves, "a", "v(enable_a)", rising_start=True)
    figures.update(wake_case(waves, "b", "v(reset_b)", rising_start=False))
    figures["ready_us"] = max(figures["ready_a_us"], figures["ready_b_us"])
    figures["order_margin_us"] = min(figures["margin_a_us"], figures["margin_b_us"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["dc", "wake", "compare"])
    parser.add_argument("file", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/BENCH.txt)")
    parser.add_argument("reference", nargs="?", help="reference dc wrdata file, for compare")
    args = parser.parse_args(argv)
    try:
        if args.bench == "compare":
            if not args.file or not args.reference:
                raise MeasureError("compare needs a dc wrdata file and a reference one")
            figures = compare_dc(read_wrdata(args.file), read_wrdata(args.reference))
        else:
            path = args.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{args.bench}.txt")
            figures = {"dc": measure_dc, "wake": measure_wake}[args.bench](read_wrdata(path))
    except MeasureError as error:
        print(f"irisum_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # A differing bitstream fails, so make stops on it
    if args.bench == "compare" and figures["differing_bits"]:
        print(f"irisum_measure: bitstreams differ, first at bit {figures['first_difference']}",
              file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
