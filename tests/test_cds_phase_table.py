import numpy as np
import pytest

from cds_charge import CdsIntegrator, leak_per_cycle as leak, plain_leak, run


def per_cycle_gain(gain):
    x1 = run(CdsIntegrator(gain=gain), vin=0.1, vdac=0.0, cycles=20)
    return np.diff(x1)[5:].mean() / 0.1




def test_gain_is_cs_over_ci():
    print("gain at A = 1000:", per_cycle_gain(1000))
    assert per_cycle_gain(1000) == pytest.approx(0.25, rel=3e-3)
    assert per_cycle_gain(1e6) == pytest.approx(0.25, rel=1e-5)


def test_dac_subtracts():
    x1 = run(CdsIntegrator(gain=1e5), vin=0.3, vdac=0.5, cycles=10)
    assert np.diff(x1)[-1] == pytest.approx(0.25 * (0.3 - 0.5), rel=1e-3)


def test_leak_is_second_order():
    low, high = leak(100), leak(1000)
    print(f"leak per cycle: {low:.3g} at A = 100, {high:.3g} at A = 1000")
    assert 3e-5 < low < 6e-5
    assert 3e-7 < high < 6e-7
    assert 70 < low / high < 130
    assert low < plain_leak(100) / 50


def test_offset_is_vos_over_gain():
    for gain in (100, 1000):
        x1 = run(CdsIntegrator(gain=gain, vos=0.01), vin=0.0, vdac=0.0, cycles=40)
        input_offset = abs(np.diff(x1)[10:].mean()) / 0.25
        print(f"input-referred offset at A = {gain}: {input_offset * 1e3:.4f} mV")
        assert 0.5 * 0.01 / gain < input_offset < 2.5 * 0.01 / gain


def test_x1_valid_in_phase1():
    integrator = CdsIntegrator(gain=1000, vos=0.01)
    x1 = run(integrator, vin=0.2, vdac=0.0, cycles=8)
    ideal = 0.25 * 0.2 * np.arange(8)
    assert np.max(np.abs(x1 - ideal)) < 0.01 + 0.5 / 1000 + 2e-3


def test_leakage_keeps_g_near_vcm():
    integrator = CdsIntegrator(gain=0.0, leak=256e-12)
    run(integrator, vin=0.0, vdac=0.0, cycles=6000)
    print(f"G common mode after 6000 cycles with 256 pA: {integrator.vg * 1e3:.3f} mV")
    assert abs(integrator.vg) < 2e-3
