import numpy as np
import pytest

from cds_charge import CdsIntegrator, frozen_steps, leak_per_cycle as leak, ota_steps, plain_leak, run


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


def frozen_step(frozen, gain=1e4, **caps):
    integrator = CdsIntegrator(gain=gain, **caps)
    integrator.reset(0.0)
    integrator.phase1(0.0)
    integrator.phase2(0.0)
    before = integrator.phase1(0.0)
    integrator.phase2(0.0)
    integrator.phase1(0.0, frozen=frozen)
    for _ in range(40):
        integrator.phase2(0.0)
        after = integrator.phase1(0.0)
    return (after - before) * integrator.ci / integrator.cs


def test_input_plate_acts_as_the_input():
    steps = frozen_steps(1e4)
    print("lasting steps over a1:", {name: round(value, 4) for name, value in steps.items()})
    assert steps["input"] == pytest.approx(1.0, abs=1e-3)
    assert frozen_step({"input": 0.3}) == pytest.approx(0.3, abs=1e-3)


def test_summing_node_leaves_ch_over_cs():
    assert frozen_steps(1e4)["summing"] == pytest.approx(1.5, rel=2e-3)
    assert frozen_steps(1e4, ch=3e-12)["summing"] == pytest.approx(3.0, rel=2e-3)
    assert frozen_steps(1e4, cs=0.5e-12)["summing"] == pytest.approx(3.0, rel=2e-3)


def test_left_plate_and_output_cancel():
    steps = frozen_steps(1e4)
    assert steps["output"] == pytest.approx(4.0, rel=2e-3)
    assert steps["left"] == pytest.approx(-steps["output"], rel=1e-6)
    assert frozen_step({"left": 1.0, "output": 1.0}) == pytest.approx(0.0, abs=1e-6)


def test_summing_node_held_by_the_ota_leaves_nothing():
    # with OTA1 holding G through Ci, S moving by 1 moves OUT by -Ch/Ci
    held = frozen_step({"summing": 1.0, "output": -1.5 / 4.0, "gate": 0.0})
    print(f"S with G held: {held:.2e}")
    assert abs(held) < 1e-3
    steps = frozen_steps(1e4)
    assert steps["summing"] - 1.5 / 4.0 * steps["output"] == pytest.approx(0.0, abs=1e-3)


def test_steps_are_linear_and_of_each_sign():
    assert frozen_step({"summing": -2.0}) == pytest.approx(-2.0 * frozen_steps(1e4)["summing"], rel=1e-6)
    assert frozen_steps(1e4)["gate"] < 0 < frozen_steps(1e4)["summing"]


def test_unknown_frozen_voltage_fails():
    with pytest.raises(ValueError, match="unknown frozen voltage"):
        CdsIntegrator().phase1(0.0, frozen={"plate": 1.0})


def test_ota_noise_steps():
    step1, step2 = ota_steps(1e4)
    print(f"OTA steps {step1:.3f} and {step2:.3f}")
    assert step1 == pytest.approx(-1.74, abs=0.01)
    assert step2 == pytest.approx(1.74, abs=0.01)


def test_leak_follows_the_capacitors():
    assert leak(1000, cg=0.6e-12) > leak(1000)
