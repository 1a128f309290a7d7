import numpy as np
import pytest

import irisum_measure as measure

CASES = __import__("pathlib").Path(__file__).parent / "cases"
PERIOD = 1953e-9
VDD = 1.8


def square(time, period, delay=0.0, duty=0.5, edge=1e-9):
    """A CLK-like wave with linear edges."""
    phase = np.mod(time - delay, period)
    high = duty * period
    wave = np.where(phase < high, 1.0, 0.0)
    wave = np.where(phase < edge, phase / edge, wave)
    wave = np.where((phase >= high) & (phase < high + edge), 1 - (phase - high) / edge, wave)
    return VDD * wave


def dout_wave(time, bits, delay):
    """DOUT that CLK rise k + 1 captures as bit k, changing delay after rise k."""
    index = np.floor((time - delay) / PERIOD).astype(int)
    index = np.clip(index, -1, len(bits) - 1)
    values = np.where(index >= 0, np.asarray(bits)[np.maximum(index, 0)], 0)
    return VDD * values


def waves_for(bits, delay=40e-9, ready_at=0.5 * PERIOD, vdiff=0.5, fs=1.0, ready_edge=8):
    """A dc run whose READY rises ready_edge CLK edges after ENABLE."""
    enable_at = ready_at - ready_edge * PERIOD
    time = np.arange(min(0.0, enable_at - PERIOD), (len(bits) + 3) * PERIOD, 5e-9)
    return {
        "time": time,
        "v(clk)": square(time, PERIOD),
        "v(enable)": np.where(time > enable_at, VDD, 0.0),
        "v(dout)": dout_wave(time, bits, delay),
        "v(ready)": np.where(time > ready_at, VDD, 0.0),
        "v(vdda)": np.full_like(time, VDD),
        "v(fs)": np.full_like(time, fs),
        "v(vdiff)": np.full_like(time, vdiff),
    }


def write_wrdata(path, waves):
    names = list(waves)
    data = np.column_stack([waves[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)


def test_crossings_rising_and_falling():
    time = np.arange(0, 4 * PERIOD, 1e-9)
    clk = square(time, PERIOD)
    rises = measure.crossings(time, clk, VDD / 2)
    falls = measure.crossings(time, clk, VDD / 2, rising=False)
    assert rises[1] == pytest.approx(PERIOD + 0.5e-9, abs=1e-10)
    assert falls[0] == pytest.approx(0.5 * PERIOD + 0.5e-9, abs=1e-10)


def test_mean_of_three_quarters_ones():
    bits = [1, 1, 0, 1] * 64
    result = measure.measure_dc(waves_for(bits, vdiff=0.5))
    print("mean of 3/4 ones:", result["mean"])
    assert result["ones"] == 192
    assert result["mean"] == pytest.approx(0.5)
    assert result["error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_error_keeps_input_sign():
    bits = [1, 0, 0, 0] * 64
    assert measure.measure_dc(waves_for(bits, vdiff=-0.5))["error_pct"] == pytest.approx(0.0)
    assert measure.measure_dc(waves_for(bits, vdiff=0.5))["error_pct"] == pytest.approx(100.0)


def test_full_scale_divides_input():
    bits = [1, 1, 0, 1] * 64
    result = measure.measure_dc(waves_for(bits, vdiff=1.0, fs=2.0))
    assert result["error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_samples_on_rising_edge_not_falling():
    # DOUT changes 0.3 us after each rise, so a sampler on the fall reads the next bit
    bits = [1, 0] * 128
    waves = waves_for(bits, delay=0.3e-6, ready_at=0.3 * PERIOD)
    sampled, _ = measure.bitstream(waves["time"], waves["v(clk)"], waves["v(dout)"],
                                   waves["v(ready)"], VDD / 2, 256)
    assert list(sampled[:4]) == [1, 0, 1, 0]


def test_counts_only_after_ready():
    bits = [1] * 20 + [0, 1] * 128
    waves = waves_for(bits, ready_at=20.5 * PERIOD)
    result = measure.measure_dc(waves)
    assert result["ones"] == 128


def test_too_few_cycles_fails():
    with pytest.raises(measure.MeasureError, match="CLK rises"):
        measure.measure_dc(waves_for([1, 0] * 20))


@pytest.mark.parametrize("edge", [7, 9, 10])
def test_ready_off_its_edge_fails(edge):
    # the wake-up logic two cycles late, as a solver step over a flop once made it
    with pytest.raises(measure.MeasureError, match=f"edge {edge}, .* edge 8"):
        measure.measure_dc(waves_for([1, 0] * 130, ready_edge=edge))


def test_ready_edge_counts_from_enable():
    result = measure.wakeup_edge(waves_for([1, 0] * 20, ready_at=3.5 * PERIOD))
    print("ready edge and time:", result)
    assert result["ready_edge"] == 8
    assert result["ready_us"] == pytest.approx(8 * PERIOD * 1e6, abs=0.005)
    assert measure.wakeup_edge(waves_for([1, 0] * 20, ready_edge=10))["ready_edge"] == 10


def test_ready_in_the_step_of_its_edge_counts_that_edge():
    # one time step holding both crossings puts READY 0.02 ns ahead of CLK
    time = np.array([0.0, 1e-6, 2e-6, 2.0000002e-6, 2.0000006e-6, 3e-6])
    clk = np.array([0.0, 0.0, 0.0, 0.0, 1.8, 1.8])
    ready = np.array([0.0, 0.0, 0.0, 0.0, 1.9, 1.9])
    edge, _ = measure.ready_edge(time, clk, 0.5e-6, ready, 0.9)
    assert edge == 1
    late = np.array([0.0, 0.0, 0.0, 0.0, 0.0, 1.8])
    assert measure.ready_edge(time, clk, 0.5e-6, late, 0.9)[0] == 1
    assert measure.ready_edge(time, clk, 0.5e-6, late, 0.9, lead=0.0)[0] == 1


def test_enable_never_rising_fails():
    waves = waves_for([1, 0] * 130)
    waves["v(enable)"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError, match="ENABLE never rises"):
        measure.measure_dc(waves)


def order3_waves(bits, peaks):
    """A third-order run with square states of the given peaks, flipping each cycle."""
    waves = waves_for(bits, vdiff=0.7)
    sign = np.where(np.mod(np.floor(waves["time"] / PERIOD), 2) == 0, 1.0, -1.0)
    for node, peak in peaks.items():
        waves[f"v(xdut.{node}p)"] = 0.9 + 0.5 * peak * sign
        waves[f"v(xdut.{node}n)"] = 0.9 - 0.5 * peak * sign
    return waves


def test_order3_peaks_of_each_state():
    bits = [1, 1, 1, 0, 1, 1, 1, 0, 1, 1] * 26
    for peaks in ({"x1": 0.42, "x2": 0.29, "x3": 0.59}, {"x1": 0.59, "x2": 0.29, "x3": 0.42}):
        result = measure.measure_order3(order3_waves(bits, peaks))
        print("order3 figures:", result)
        for node, peak in peaks.items():
            assert result[f"{node}_peak_v"] == pytest.approx(peak, abs=1e-6)
    assert result["ones"] == 205
    assert result["error_pct"] == pytest.approx(abs(2 * 205 / 256 - 1 - 0.7) * 100, abs=1e-6)
    assert "ideal_error_pct" not in result


def test_order3_peak_only_inside_window():
    bits = [1, 0] * 130
    waves = order3_waves(bits, {"x1": 0.1, "x2": 0.1, "x3": 0.2})
    early = waves["time"] < 0
    waves["v(xdut.x3p)"] = np.where(early, 1.8, waves["v(xdut.x3p)"])
    assert measure.measure_order3(waves)["x3_peak_v"] == pytest.approx(0.2, abs=1e-6)


def test_order3_missing_state_fails():
    waves = order3_waves([1, 0] * 130, {"x1": 0.1, "x2": 0.1})
    with pytest.raises(measure.MeasureError, match=r"x3p\) missing"):
        measure.measure_order3(waves)


def test_ready_never_rises_fails():
    waves = waves_for([1, 0] * 130)
    waves["v(ready)"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError, match="READY"):
        measure.measure_dc(waves)


def test_clk_to_dout_picks_slowest_and_fastest():
    time = np.arange(0, 6 * PERIOD, 1e-9)
    clk = square(time, PERIOD)
    for first, second in ((150e-9, 20e-9), (20e-9, 150e-9)):
        dout = np.zeros_like(time)
        dout[time > PERIOD + first] = VDD
        dout[time > 3 * PERIOD + second] = 0.0
        slowest, fastest = measure.clk_to_dout(time, clk, dout, VDD / 2)
        assert slowest == pytest.approx(150e-9, abs=2e-9)
        assert fastest == pytest.approx(20e-9, abs=2e-9)


@pytest.mark.parametrize("delay", [2e-9, 300e-9, PERIOD - 0.4e-9])
def test_dout_outside_its_window_fails(delay):
    # a change at the next edge is what a latch that flips without its clock gives
    with pytest.raises(measure.MeasureError, match="outside 5 to 150 ns"):
        measure.measure_dc(waves_for([1, 0, 0] * 90, delay=delay))


def test_dout_inside_its_window_passes():
    for delay in (10e-9, 140e-9):
        result = measure.measure_dc(waves_for([1, 0, 0] * 90, delay=delay))
        assert result["clk_dout_max_ns"] == pytest.approx(delay * 1e9, abs=6)


def test_clk_to_dout_ignores_changes_before_start():
    time = np.arange(0, 6 * PERIOD, 1e-9)
    clk = square(time, PERIOD)
    dout = np.zeros_like(time)
    dout[time > PERIOD + 900e-9] = VDD
    dout[time > 3 * PERIOD + 150e-9] = 0.0
    dout[time > 4 * PERIOD + 40e-9] = VDD
    slowest, fastest = measure.clk_to_dout(time, clk, dout, VDD / 2, start=2 * PERIOD)
    assert slowest == pytest.approx(150e-9, abs=2e-9)
    assert fastest == pytest.approx(40e-9, abs=2e-9)


def test_settle_time_of_exponential():
    time = np.linspace(0, 10e-6, 10001)
    signal = 1.0 - np.exp(-time / 1e-6)
    assert measure.settle_time(time, signal, 1.0, 0.05) == pytest.approx(3.0e-6, rel=0.01)
    assert measure.settle_time(time, signal, 1.0, 0.05, start=1e-6) == pytest.approx(2.0e-6, rel=0.01)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, signal, 1.0, 1e-6)


def test_drift_sign_and_size():
    assert measure.drift_per_cycle([0.0, 1e-4, 2e-4, 3e-4]) == pytest.approx(1e-4)
    assert measure.drift_per_cycle([3e-4, 2e-4, 1e-4, 0.0]) == pytest.approx(-1e-4)


def test_ideal_loop_window_after_release():
    # the first decision held at -1, counted from the second, as after READY
    assert measure.ideal_loop_mean(-0.5, 256) == pytest.approx(-0.4921875)
    assert measure.ideal_loop_mean(0.8, 256) == pytest.approx(0.8046875)
    assert measure.ideal_loop_bits([0.8, 0.8])[0] == 0
    # without the hold the decision on x2 = 0 goes to +1
    assert measure.ideal_loop_mean(-0.5, 256, held=False) == pytest.approx(-0.5)
    assert measure.ideal_loop_mean(0.8, 256, held=False) == pytest.approx(0.796875)
    assert measure.ideal_loop_mean(-0.5, 256, skipped=0, held=False) == pytest.approx(-0.4921875)


def test_ideal_loop_worst_error_over_range():
    inputs = np.linspace(-0.8, 0.8, 1601)
    for held, sign in ((True, -1), (False, +1)):
        errors = [abs(measure.ideal_loop_mean(u, 256, held=held) - u) for u in inputs]
        worst = int(np.argmax(errors))
        print(f"held {held}: worst ideal-loop error {100 * errors[worst]:.3f}% FS at {inputs[worst]:+.3f} FS")
        assert 100 * errors[worst] == pytest.approx(1.225, abs=0.01)
        assert inputs[worst] == pytest.approx(sign * 0.731, abs=0.002)


def test_window_opens_after_ready_own_edge():
    # READY crosses 0.02 ns ahead of its own edge in one step; that edge's bit is not counted
    bits = [1, 0, 0] * 90
    waves = waves_for(bits, ready_at=0.5 * PERIOD)
    early = waves["time"] >= PERIOD - 0.02e-9
    waves["v(ready)"] = np.where(early, VDD, 0.0)
    sampled, edges = measure.dc_bitstream(waves)
    assert edges[0] > 1.5 * PERIOD
    print("first counted edge at", edges[0])


def test_cli_reads_file(tmp_path, capsys):
    path = tmp_path / "dc.txt"
    write_wrdata(path, waves_for([1, 1, 0, 1] * 64))
    assert measure.main(["dc", str(path)]) == 0
    assert "error_pct = 0" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    assert measure.main(["dc", str(tmp_path / "absent.txt")]) == 1
    assert "no such waveform file" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["garbled.txt", "short_row.txt"])
def test_garbled_file_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / name)


def test_missing_column_fails(tmp_path):
    waves = waves_for([1, 0] * 130)
    del waves["v(fs)"]
    with pytest.raises(measure.MeasureError, match="v\\(fs\\) missing"):
        measure.measure_dc(waves)


def test_equal_bitstreams_compare_equal(tmp_path, capsys):
    bits = [1, 1, 0, 1, 0, 0, 1, 0] * 32
    fast, reference = tmp_path / "fast.txt", tmp_path / "reference.txt"
    write_wrdata(fast, waves_for(bits, delay=40e-9))
    write_wrdata(reference, waves_for(bits, delay=120e-9))
    print("comparing two equal 256-bit streams")
    assert measure.main(["compare", str(fast), str(reference)]) == 0
    out = capsys.readouterr().out
    assert "differing_bits = 0" in out
    assert "first_difference = -1" in out


def test_one_bit_difference_found_at_its_index(tmp_path, capsys):
    bits = [1, 0, 0, 1] * 64
    changed = list(bits)
    changed[137] = 1 - changed[137]
    result = measure.compare_dc(waves_for(changed), waves_for(bits))
    print("one flipped bit:", result)
    assert result["differing_bits"] == 1
    assert result["first_difference"] == 137
    assert result["ones"] == result["reference_ones"] + 1

    # one count apart is within the tolerance of a faster setting
    fast, reference = tmp_path / "fast.txt", tmp_path / "reference.txt"
    write_wrdata(fast, waves_for(changed))
    write_wrdata(reference, waves_for(bits))
    assert measure.main(["compare", str(fast), str(reference)]) == 0
    out = capsys.readouterr().out
    assert "delta_counts = 1" in out and "first_difference = 137" in out


def test_counts_two_apart_fail_in_both_orders(tmp_path, capsys):
    bits = [1, 0, 0, 1] * 64
    changed = list(bits)
    changed[10] = 1 - changed[10]
    changed[201] = 1 - changed[201]
    first, second = tmp_path / "first.txt", tmp_path / "second.txt"
    write_wrdata(first, waves_for(changed))
    write_wrdata(second, waves_for(bits))
    assert measure.main(["compare", str(first), str(second)]) == 2
    assert measure.main(["compare", str(second), str(first)]) == 2
    assert "more than 1 apart" in capsys.readouterr().err


def test_compare_fails_on_ready_off_its_edge(tmp_path, capsys):
    bits = [1, 0, 0, 1] * 64
    late, reference = tmp_path / "late.txt", tmp_path / "reference.txt"
    write_wrdata(late, waves_for(bits, ready_edge=10))
    write_wrdata(reference, waves_for(bits))
    assert measure.main(["compare", str(late), str(reference)]) == 2
    assert "READY off its edge" in capsys.readouterr().err


def test_compare_fails_on_dout_outside_its_window_in_both_orders(tmp_path, capsys):
    bits = [1, 0, 0, 1] * 64
    late, reference = tmp_path / "late.txt", tmp_path / "reference.txt"
    write_wrdata(late, waves_for(bits, delay=400e-9))
    write_wrdata(reference, waves_for(bits, delay=40e-9))
    print("DOUT 400 ns after CLK in one run, 40 ns in the other")
    assert measure.main(["compare", str(late), str(reference)]) == 2
    assert "fast run" in capsys.readouterr().err
    assert measure.main(["compare", str(reference), str(late)]) == 2
    assert "reference run" in capsys.readouterr().err
    result = measure.compare_dc(measure.read_wrdata(late), measure.read_wrdata(reference))
    assert result["clk_dout_max_ns"] == pytest.approx(400, abs=5)
    assert result["reference_clk_dout_max_ns"] == pytest.approx(40, abs=5)


def test_compare_counts_from_ready():
    # a stream that reaches READY one cycle late is shifted, so it differs
    bits = [1, 1, 0] * 86
    late = waves_for([0] + bits, ready_at=1.5 * PERIOD)
    result = measure.compare_dc(late, waves_for(bits))
    assert result["differing_bits"] == 0
    shifted = measure.compare_dc(waves_for([0] + bits), waves_for(bits))
    assert shifted["first_difference"] == 0


def test_compare_missing_file_fails(tmp_path, capsys):
    reference = tmp_path / "reference.txt"
    write_wrdata(reference, waves_for([1, 0] * 128))
    assert measure.main(["compare", str(tmp_path / "absent.txt"), str(reference)]) == 1
    assert "absent.txt: no such waveform file" in capsys.readouterr().err


def test_compare_garbled_file_fails(tmp_path, capsys):
    fast = tmp_path / "fast.txt"
    write_wrdata(fast, waves_for([1, 0] * 128))
    assert measure.main(["compare", str(fast), str(CASES / "garbled.txt")]) == 1
    assert "garbled.txt:3" in capsys.readouterr().err


def test_compare_needs_two_files(tmp_path, capsys):
    fast = tmp_path / "fast.txt"
    write_wrdata(fast, waves_for([1, 0] * 128))
    assert measure.main(["compare", str(fast)]) == 1
    assert "reference" in capsys.readouterr().err


def test_streams_of_unequal_length_fail():
    with pytest.raises(measure.MeasureError, match="256 and 255 bits"):
        measure.bit_differences([0] * 256, [0] * 255)


def test_edge_table_lists_each_run_and_its_misses(tmp_path, capsys):
    for name, edge in (("tt_vdiff_0.8_cycles_14", 8), ("tt_vdiff_-0.3_cycles_14", 10),
                       ("ss_cold_vdiff_0_cycles_14", 8)):
        run = tmp_path / name
        run.mkdir()
        (run / "run.sp").write_text("* run\n")
        write_wrdata(run / "dc.txt", waves_for([1, 0] * 10, ready_edge=edge))
    broken = tmp_path / "ff_hot_vdiff_0_cycles_14"
    broken.mkdir()
    (broken / "run.sp").write_text("* run\n")
    print("a sweep of four runs, one late and one without its waveform file")
    assert measure.main(["edge-table", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "runs = 4" in out
    assert "off_edge = 2" in out
    assert "tt_vdiff_-0.3_cycles_14" in out and " 10 " in out
    assert "no such waveform file" in out


def test_edge_table_of_a_clean_sweep_passes(tmp_path, capsys):
    run = tmp_path / "tt_vdiff_0_cycles_14"
    run.mkdir()
    (run / "run.sp").write_text("* run\n")
    write_wrdata(run / "dc.txt", waves_for([1, 0] * 10))
    assert measure.main(["edge-table", str(tmp_path)]) == 0
    assert "off_edge = 0" in capsys.readouterr().out


def test_edge_table_of_an_empty_folder_fails(tmp_path, capsys):
    assert measure.main(["edge-table", str(tmp_path)]) == 1
    assert "no run folders" in capsys.readouterr().err
