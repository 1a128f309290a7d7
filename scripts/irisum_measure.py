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
    # READY's own edge may cross a fraction of a nanosecond after READY in one
    # time step, so the window opens past it
    edges = crossings(time, clk, threshold)
    edges = edges[edges > ready_rise[0] + READY_LEAD]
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


# DOUT must change only in this window after a rising CLK edge: valid by 150 ns
# at ss_cold, held at least 5 ns past the next edge at ff_hot (Irisum architecture, Pins)
DOUT_WINDOW = (5e-9, 150e-9)


def check_dout_window(slowest, fastest):
    """Fail when DOUT changed outside its window after a CLK rise."""
    if fastest < DOUT_WINDOW[0] or slowest > DOUT_WINDOW[1]:
        raise MeasureError(f"DOUT changed {fastest * 1e9:.1f} to {slowest * 1e9:.1f} ns after a CLK rise, "
                           f"outside {DOUT_WINDOW[0] * 1e9:.0f} to {DOUT_WINDOW[1] * 1e9:.0f} ns")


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


def ideal_loop_bits(inputs, a1=0.25, c2=0.5, b2=0.25, held=True):
    """Decisions (0 or 1) of the ideal scaled Boser-Wooley loop from reset, one an input.

    With held, the first decision is v = -1 whatever x2, as DHOLD holds D low
    through the decision at edge 7.
    """
    x1 = x2 = 0.0
    bits = np.empty(len(inputs), dtype=np.int64)
    for index, u in enumerate(inputs):
        v = 1.0 if x2 >= 0 else -1.0
        if held and index == 0:
            v = -1.0
        bits[index] = v > 0
        x1, x2 = x1 + a1 * (u - v), x2 + c2 * x1 - b2 * v
    return bits


def ideal_loop_mean(u, cycles, a1=0.25, c2=0.5, b2=0.25, skipped=1, held=True):
    """Mean of the ideal loop released from reset.

    The first decision after the release is made on the reset state and is
    not counted, as the receiver starts counting after READY.
    """
    bits = ideal_loop_bits(np.full(cycles + skipped, u), a1, c2, b2, held)[skipped:]
    return bitstream_mean(bits)


# CLK edge at which READY rises, counted from the edge before the wake-up starts
READY_EDGE = 8

# How far READY's crossing may come out ahead of its own CLK edge's in one time step
READY_LEAD = 2e-9


def ready_edge(time, clk, start, ready, threshold, lead=READY_LEAD):
    """CLK rises after start up to READY's first rise, and that rise's time.

    READY's crossing may come out a fraction of a nanosecond ahead of its own
    CLK edge's where one time step holds both, so an edge up to lead after it
    still counts.
    """
    rises = crossings(time, ready, threshold)
    rises = rises[rises > start]
    if len(rises) == 0:
        raise MeasureError("READY never rises after the wake-up starts")
    edges = crossings(time, clk, threshold)
    return int(np.count_nonzero((edges > start) & (edges <= rises[0] + lead))), rises[0]


def check_ready_edge(edge, label="READY"):
    """Fail unless READY rose at the logic's fixed edge."""
    if edge != READY_EDGE:
        raise MeasureError(f"{label} rose after CLK edge {edge}, the wake-up logic's edge table "
                           f"puts it at edge {READY_EDGE}")


def wakeup_edge(waves):
    """READY's edge and time from ENABLE in a whole-circuit run."""
    time = column(waves, "time")
    threshold = column(waves, "v(vdda)")[-1] / 2
    enable = crossings(time, column(waves, "v(enable)"), threshold)
    if len(enable) == 0:
        raise MeasureError("ENABLE never rises")
    edge, ready_time = ready_edge(time, column(waves, "v(clk)"), enable[0],
                                  column(waves, "v(ready)"), threshold)
    return {"ready_edge": edge, "ready_us": (ready_time - enable[0]) * 1e6}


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
    wakeup = wakeup_edge(waves)
    check_ready_edge(wakeup["ready_edge"])
    bits, edges = dc_bitstream(waves, cycles)
    mean = bitstream_mean(bits)
    u = vdiff / full_scale

    # time only the transitions that the receiver captures, after the first counted edge
    slowest, fastest = clk_to_dout(time, column(waves, "v(clk)"), column(waves, "v(dout)"),
                                   threshold, start=edges[0])
    check_dout_window(slowest, fastest)
    return {
        "ready_edge": wakeup["ready_edge"],
        "mean": mean,
        "ones": int(bits.sum()),
        "error_pct": abs(mean - u) * 100.0,
        "ideal_error_pct": abs(ideal_loop_mean(u, cycles) - u) * 100.0,
        "clk_dout_max_ns": slowest * 1e9,
        "clk_dout_min_ns": fastest * 1e9,
    }


def state_peak(waves, node, edges, threshold):
    """Largest |state| at the end of each phase 1 within the counted window."""
    time = column(waves, "time")
    state = column(waves, f"v(xdut.{node}p)") - column(waves, f"v(xdut.{node}n)")
    falls, samples = phase_end_samples(time, column(waves, "v(clk)"), state, threshold)
    inside = (falls > edges[0]) & (falls < edges[-1])
    if not np.any(inside):
        raise MeasureError(f"no phase-1 sample of {node} inside the counted window")
    return float(np.max(np.abs(samples[inside])))


def measure_order3(waves, cycles=256):
    """The dc figures of a third-order run and the states' peaks."""
    figures = measure_dc(waves, cycles)
    del figures["ideal_error_pct"]
    threshold = column(waves, "v(vdda)")[-1] / 2
    _, edges = dc_bitstream(waves, cycles)
    for node in ("x1", "x2", "x3"):
        figures[f"{node}_peak_v"] = state_peak(waves, node, edges, threshold)
    return figures


def bit_differences(bits, reference):
    """Indices at which two bitstreams of equal length differ."""
    bits, reference = np.asarray(bits), np.asarray(reference)
    if len(bits) != len(reference):
        raise MeasureError(f"bitstreams of {len(bits)} and {len(reference)} bits")
    return np.nonzero(bits != reference)[0]


# A faster solver setting may differ from the reference by this many ones
COUNT_TOLERANCE = 1


def dout_delays(waves, edges):
    """Slowest and fastest DOUT transition from its CLK rise, after the first counted edge."""
    threshold = column(waves, "v(vdda)")[-1] / 2
    return clk_to_dout(column(waves, "time"), column(waves, "v(clk)"), column(waves, "v(dout)"),
                       threshold, start=edges[0])


def compare_dc(waves, reference_waves, cycles=256):
    """Counts of ones and the bits that differ, with the READY edge and DOUT timing of each run."""
    bits, edges = dc_bitstream(waves, cycles)
    reference, reference_edges = dc_bitstream(reference_waves, cycles)
    differences = bit_differences(bits, reference)
    slowest, fastest = dout_delays(waves, edges)
    reference_slowest, reference_fastest = dout_delays(reference_waves, reference_edges)
    return {
        "ready_edge": wakeup_edge(waves)["ready_edge"],
        "reference_ready_edge": wakeup_edge(reference_waves)["ready_edge"],
        "ones": int(bits.sum()),
        "reference_ones": int(reference.sum()),
        "delta_counts": abs(int(bits.sum()) - int(reference.sum())),
        "differing_bits": len(differences),
        "first_difference": int(differences[0]) if len(differences) else -1,
        "clk_dout_max_ns": slowest * 1e9,
        "clk_dout_min_ns": fastest * 1e9,
        "reference_clk_dout_max_ns": reference_slowest * 1e9,
        "reference_clk_dout_min_ns": reference_fastest * 1e9,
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
    edge, _ = ready_edge(time, column(waves, f"v(clk_{suffix})"), start,
                         column(waves, f"v(ready_{suffix})"), threshold)
    check_ready_edge(edge, f"READY of case {suffix}")
    reset_release = crossings(time, column(waves, f"v(x{suffix}.int_rst)"), threshold, rising=False)
    if len(reset_release) == 0:
        raise MeasureError(f"int_rst of case {suffix} never falls")
    # the mirror gate of the bias block, in weak inversion 0.5 mV is about 1.4% of current
    bias = column(waves, f"v(x{suffix}.xanalog.xbias.vp)")
    bias_time = start + settle_time(time, bias, bias[-1], bias_tolerance, start)
    common = 0.5 * (column(waves, f"v(x{suffix}.xanalog.x1p)") + column(waves, f"v(x{suffix}.xanalog.x1n)"))
    common = common - column(waves, "v(vcm)")
    sample_times, samples = phase_end_samples(time, column(waves, f"v(clk_{suffix})"), common, threshold)
    sample_times, samples = sample_times[sample_times > start], samples[sample_times > start]
    if len(samples) < 3:
        raise MeasureError(f"case {suffix} has too few cycles after its start")
    cm_time = last_entry(sample_times, samples, cm_tolerance)
    settled = max(bias_time, cm_time, reset_release[-1])
    return {
        f"ready_edge_{suffix}": edge,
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


def edge_table(folder):
    """READY's edge in every run folder of a sweep of the dc deck, and the misses."""
    folder = Path(folder)
    runs = sorted(path.parent for path in folder.glob("*/run.sp"))
    if not runs:
        raise MeasureError(f"{folder}: no run folders")
    rows, misses = [], 0
    for run in runs:
        try:
            figures = wakeup_edge(read_wrdata(run / "dc.txt"))
            edge = figures["ready_edge"]
            rows.append((run.name, f"{edge}", f"{figures['ready_us']:.3f}"))
            misses += edge != READY_EDGE
        except MeasureError as error:
            rows.append((run.name, "none", str(error)))
            misses += 1
    return rows, misses


def print_edge_table(folder):
    """Print the sweep's table; fail on a missing run or READY off its edge."""
    try:
        if not folder:
            raise MeasureError("edge-table needs the sweep's folder")
        rows, misses = edge_table(folder)
    except MeasureError as error:
        print(f"irisum_measure: {error}", file=sys.stderr)
        return 1
    print(f"{'run':<40} {'READY edge':>10}  ENABLE to READY (us)")
    for name, edge, detail in rows:
        print(f"{name:<40} {edge:>10}  {detail}")
    print(f"runs = {len(rows)}")
    print(f"off_edge = {misses}")
    return 1 if misses else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["dc", "order3", "wake", "edges", "edge-table", "compare"])
    parser.add_argument("file", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/BENCH.txt)")
    parser.add_argument("reference", nargs="?", help="reference dc wrdata file, for compare")
    args = parser.parse_args(argv)
    if args.bench == "edge-table":
        return print_edge_table(args.file)
    try:
        if args.bench == "compare":
            if not args.file or not args.reference:
                raise MeasureError("compare needs a dc wrdata file and a reference one")
            figures = compare_dc(read_wrdata(args.file), read_wrdata(args.reference))
        else:
            name = "dc" if args.bench == "edges" else args.bench
            path = args.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{name}.txt")
            measures = {"dc": measure_dc, "order3": measure_order3, "wake": measure_wake,
                        "edges": wakeup_edge}
            figures = measures[args.bench](read_wrdata(path))
    except MeasureError as error:
        print(f"irisum_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # A count off by more than its tolerance or a READY off its edge fails, so
    # make stops on it. A one-bit loop's stream is chaotic, so differing bits alone do not.
    if args.bench == "compare":
        if figures["delta_counts"] > COUNT_TOLERANCE:
            print(f"irisum_measure: {figures['ones']} ones against {figures['reference_ones']} "
                  f"in the reference, more than {COUNT_TOLERANCE} apart", file=sys.stderr)
            return 2
        if figures["ready_edge"] != READY_EDGE or figures["reference_ready_edge"] != READY_EDGE:
            print("irisum_measure: READY off its edge in one of the runs", file=sys.stderr)
            return 2
        for prefix in ("", "reference_"):
            try:
                check_dout_window(figures[f"{prefix}clk_dout_max_ns"] * 1e-9, figures[f"{prefix}clk_dout_min_ns"] * 1e-9)
            except MeasureError as error:
                print(f"irisum_measure: {'reference' if prefix else 'fast'} run: {error}", file=sys.stderr)
                return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
