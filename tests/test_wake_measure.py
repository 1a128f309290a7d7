import numpy as np
import pytest

import irisum_measure as measure

PERIOD = 1953.125e-9
VDD = 1.8


def step(time, at, rising=True):
    wave = np.clip((time - at) / 1e-9, 0.0, 1.0)
    return VDD * (wave if rising else 1.0 - wave)


def clock(time):
    return VDD * (np.mod(time, PERIOD) < PERIOD / 2)


def case(time, suffix, start, reset_release, ready, bias_tau=1e-6, cm_bump_at=None):
    waves = {
        f"v(vdda_{suffix})": np.full_like(time, VDD),
        f"v(clk_{suffix})": clock(time),
        f"v(ready_{suffix})": step(time, ready),
        f"v(x{suffix}.int_rst)": step(time, reset_release, rising=False),
        f"v(x{suffix}.xanalog.xbias.vp)": np.where(time > start, 0.6 * (1 - np.exp(-(time - start) / bias_tau)), 0.0),
    }
    common = np.zeros_like(time)
    if cm_bump_at is not None:
        common[(time > cm_bump_at) & (time < cm_bump_at + 3 * PERIOD)] = 0.05
    waves[f"v(x{suffix}.xanalog.x1p)"] = 0.9 + common + 0.1
    waves[f"v(x{suffix}.xanalog.x1n)"] = 0.9 + common - 0.1
    return waves


# ENABLE just after edge 2 and RESET falling just after edge 7, so READY's
# edge 8 falls at edges 10 and 15
START_A = 2 * PERIOD + 50e-9
START_B = 7 * PERIOD + 50e-9
EDGE_8_A = 10 * PERIOD
EDGE_8_B = 15 * PERIOD


def wake_waves(ready_a=EDGE_8_A + 10e-9, ready_b=EDGE_8_B + 10e-9, reset_a=EDGE_8_A - 0.1e-6,
               reset_b=EDGE_8_B - 0.1e-6, cm_bump_at=None):
    time = np.arange(0, 36e-6, 2e-9)
    waves = {"time": time, "v(vcm)": np.full_like(time, 0.9)}
    waves.update(case(time, "a", START_A, reset_a, ready_a, cm_bump_at=cm_bump_at))
    waves["v(enable_a)"] = step(time, START_A)
    waves.update(case(time, "b", START_B, reset_b, ready_b))
    waves["v(reset_b)"] = step(time, START_B, rising=False)
    return waves


def test_ready_time_from_enable_and_from_reset():
    figures = measure.measure_wake(wake_waves(ready_b=EDGE_8_B + 0.5e-6))
    print("ready a, b:", figures["ready_a_us"], figures["ready_b_us"])
    assert figures["ready_a_us"] == pytest.approx(8 * PERIOD * 1e6 - 0.04, abs=0.001)
    assert figures["ready_b_us"] == pytest.approx(8 * PERIOD * 1e6 + 0.45, abs=0.001)
    assert figures["ready_us"] == pytest.approx(figures["ready_b_us"])
    assert figures["ready_edge_a"] == figures["ready_edge_b"] == 8


@pytest.mark.parametrize("suffix", ["a", "b"])
@pytest.mark.parametrize("cycles", [-1, 2])
def test_ready_off_its_edge_fails(suffix, cycles):
    late = {f"ready_{suffix}": (EDGE_8_A if suffix == "a" else EDGE_8_B) + cycles * PERIOD + 10e-9}
    with pytest.raises(measure.MeasureError, match=f"case {suffix} rose after CLK edge {8 + cycles}"):
        measure.measure_wake(wake_waves(**late))


def test_bias_settling_to_half_a_millivolt():
    figures = measure.measure_wake(wake_waves())
    # 0.6 V exp(-t / 1 us) falls below 0.5 mV after 7.09 us
    assert figures["bias_a_us"] == pytest.approx(7.09, abs=0.01)


def test_margin_is_from_last_settling_event():
    figures = measure.measure_wake(wake_waves())
    assert figures["margin_a_us"] == pytest.approx(0.11, abs=0.005)


def test_ready_before_reset_release_is_negative():
    figures = measure.measure_wake(wake_waves(reset_a=EDGE_8_A + 0.11e-6))
    assert figures["margin_a_us"] == pytest.approx(-0.1, abs=0.005)
    assert figures["order_margin_us"] == pytest.approx(-0.1, abs=0.005)


def test_worst_margin_in_both_orders():
    first = measure.measure_wake(wake_waves(ready_a=EDGE_8_A + 0.5e-6, reset_b=EDGE_8_B - 0.3e-6))
    second = measure.measure_wake(wake_waves(reset_a=EDGE_8_A - 0.3e-6, ready_b=EDGE_8_B + 0.5e-6))
    print("margins:", first["order_margin_us"], second["order_margin_us"])
    assert first["order_margin_us"] == pytest.approx(0.31, abs=0.005)
    assert second["order_margin_us"] == pytest.approx(0.31, abs=0.005)
    assert first["ready_us"] == pytest.approx(8 * PERIOD * 1e6 + 0.45, abs=0.001)
    assert second["ready_us"] == pytest.approx(8 * PERIOD * 1e6 + 0.45, abs=0.001)


def test_common_mode_off_after_ready_counts():
    figures = measure.measure_wake(wake_waves(cm_bump_at=20e-6))
    assert figures["cm_a_us"] > 20e-6 * 1e6 - 4.05
    assert figures["margin_a_us"] < 0


def test_common_mode_off_at_end_fails():
    waves = wake_waves()
    waves["v(xa.xanalog.x1p)"] = waves["v(xa.xanalog.x1p)"] + 0.05 * (waves["time"] > 30e-6)
    with pytest.raises(measure.MeasureError, match="common mode"):
        measure.measure_wake(waves)


def test_ready_never_rising_fails():
    waves = wake_waves()
    waves["v(ready_b)"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError, match="READY of case b"):
        measure.measure_wake(waves)
