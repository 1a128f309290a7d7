import subprocess
from pathlib import Path

import numpy as np
import pytest

import irisum_model as model
import irisum_spectrum

CASES = Path(__file__).parent / "cases"


def deck_figures(zero_decision=0.0, sample_uv=90.0, ota_uv=0.0):
    return {
        "full_scale": 1.0,
        "int1_gain": {"gain": 0.2499, "transfer_error": 2e-5, "zero_decision": zero_decision},
        "int2_gain": {"input_gain": 0.4997, "dac_gain": 0.2495},
        "int2_gain_ord3": {"input_gain": 0.4993, "dac_gain": 1e-4},
        "int3": {"gain": 0.4991},
        "sum": {"f1": 3.21, "f2": 2.29, "f3": 0.71},
        "offset": {"vos_mv": 0.02},
        "ota1_loop": {"ib_ua": 0.5, "ota_gain_db": 80.0, "beta": 0.6},
        "ota2_loop": {"ib_ua": 0.25, "ota_gain_db": 60.0, "beta": 0.5},
        "ota_swing": {"ota1_range_v": 1.3, "ota2_range_v": 1.1},
        "int1_noise": {"sample_noise_uv": sample_uv, "ota_noise_uv": ota_uv},
        "int2_noise": {"cs_noise_uv": 100.0, "ota_noise_uv": 0.0},
    }


def values(params):
    return {name: value for name, (value, _) in params.items()}


def run(tmp_path, *plusargs, params=None):
    binary = model.build_model(tmp_path)
    path = tmp_path / "bits.txt"
    figures = model.model_figures(binary, params, path, list(plusargs), echo=False)
    return figures, np.array([int(bit) for bit in path.read_text().split()])


def ideal_second_order(u, count, held=1):
    """Decisions of the ideal loop from the release, the first held ones at -1."""
    x1 = x2 = 0.0
    bits = []
    for index in range(count):
        v = -1.0 if index < held else (1.0 if x2 >= 0 else -1.0)
        bits.append(int(v > 0))
        x1, x2 = x1 + 0.25 * (u - v), x2 + 0.5 * x1 - 0.25 * v
    return np.array(bits)


# Parsing and composing decks

def test_parse_figures():
    text = "Doing analysis\ngain = 2.4989e-01\nxa0                 =  1.28e-03\nvos_mv = abc\nnote: a = b c\n"
    assert model.parse_figures(text) == {"gain": 0.24989, "xa0": 1.28e-3}


def test_missing_kit_cells():
    deck = "xa a 0 0 vdd vdd b sky130_fd_sc_hd__buf_2\nxf d clk 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1\n"
    netlist = ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n"
    assert model.missing_kit_cells(deck, netlist) == ["sky130_fd_sc_hd__dfxtp_1"]


def test_unknown_kit_cell_fails():
    with pytest.raises(model.ModelError):
        model.kit_subckts(["sky130_fd_sc_hd__nokit_1"])


def test_includes_are_put_in_place():
    text = model.expand_includes(".param order=0\n.include $ROOT/benches/whole_dc.inc\n")
    assert ".include $ROOT" not in text and "$ROOT" not in text
    assert ".subckt irisum_wake_cosim " in text and ".subckt irisum_analog " in text
    with pytest.raises(model.ModelError, match="included file not found"):
        model.expand_includes(".include $ROOT/benches/absent.inc\n")


def test_shortened_run_keeps_its_margin():
    body = "* deck\n.param cycles=266\n.param tstop={cycles*tclk}\n"
    assert ".param cycles=30\n" in model.shorten_run(body, 20)
    with pytest.raises(model.ModelError, match="0 '.param cycles=' lines"):
        model.shorten_run("* deck\n", 20)
    with pytest.raises(model.ModelError, match="2 '.param cycles=' lines"):
        model.shorten_run(body + ".param cycles=266\n", 20)


def test_counted_cycles(monkeypatch):
    monkeypatch.delenv("IRISUM_DC_CYCLES", raising=False)
    assert model.counted_cycles() == 256
    monkeypatch.setenv("IRISUM_DC_CYCLES", "24")
    assert model.counted_cycles() == 24
    for text in ("8", "300", "twenty", "-4"):
        monkeypatch.setenv("IRISUM_DC_CYCLES", text)
        with pytest.raises(model.ModelError):
            model.counted_cycles()


def test_environment_numbers(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDIFF", "0.7")
    assert model.environment_number("SIGNOFF_VDIFF") == 0.7
    monkeypatch.setenv("SIGNOFF_VDIFF", "high")
    with pytest.raises(model.ModelError, match="not a number"):
        model.environment_number("SIGNOFF_VDIFF")
    monkeypatch.delenv("SIGNOFF_VDIFF")
    with pytest.raises(model.ModelError, match="SIGNOFF_VDIFF is not set"):
        model.environment_number("SIGNOFF_VDIFF")


def test_missing_deck_needs_a_named_stand_in(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREFP", "1.4")
    monkeypatch.setenv("SIGNOFF_VREFN", "0.4")
    monkeypatch.setitem(model.DECKS, "int3", model.Deck("benches/absent_int3.sp", ("gain",),
                                                        stand_in=(("gain", 0.5),)))
    monkeypatch.delenv("IRISUM_STAND_IN", raising=False)
    with pytest.raises(model.ModelError, match="does not exist"):
        model.deck_figures(["int3"], None, None, tmp_path)
    monkeypatch.setenv("IRISUM_STAND_IN", "sum,int3")
    assert model.deck_figures(["int3"], None, None, tmp_path)["int3"] == {"gain": 0.5}


# Wiring of the drawn core

def test_core_wiring_takes_off_the_ota_cell():
    wiring = {(first, second): farads for first, second, farads in
              model.core_wiring(CASES / "core_wiring.spice")}
    print({nodes: round(farads * 1e15, 3) for nodes, farads in wiring.items()})
    expected = {("0", "gn"): 20, ("0", "gp"): 21, ("0", "sn"): 45.5, ("0", "sp"): 40,
                ("ap", "sp"): 15, ("gn", "gp"): 2, ("gp", "sp"): 20, ("sn", "sp"): 10}
    assert set(wiring) == set(expected)
    for nodes, femtofarads in expected.items():
        assert wiring[nodes] == pytest.approx(femtofarads * 1e-15)


def test_wiring_summary_per_side():
    summary = model.wiring_summary(model.core_wiring(CASES / "core_wiring.spice"))
    assert summary["g_p_ff"] == pytest.approx(43)
    assert summary["gs_p_ff"] == pytest.approx(20)
    assert summary["sa_p_ff"] == pytest.approx(15)
    assert summary["s_p_ff"] == pytest.approx(85)
    assert summary["g_n_ff"] == pytest.approx(22)
    assert summary["s_n_ff"] == pytest.approx(55.5)


def test_wiring_deck_lines():
    text = model.wiring_deck([("0", "gp", 21e-15), ("gp", "sp", 20e-15)])
    assert "cw1 0 gp 21.0000f" in text and "cw2 gp sp 20.0000f" in text


def test_core_wiring_fails_on_bad_netlists():
    with pytest.raises(model.ModelError, match="no such netlist"):
        model.core_wiring(CASES / "absent.spice")
    with pytest.raises(model.ModelError, match="cannot read capacitance"):
        model.core_wiring(CASES / "wiring_garbled.spice")
    with pytest.raises(model.ModelError, match="no .subckt irisum_ota1"):
        model.core_wiring(CASES / "wiring.spice")
    with pytest.raises(model.ModelError, match="after OTA1's own part"):
        model.core_wiring(CASES / "core_wiring_short.spice")


def test_network_meets_the_measured_beta():
    summary = {"sa_p_ff": 17, "sa_n_ff": 17, "gs_p_ff": 25, "gs_n_ff": 25, "s_p_ff": 110, "s_n_ff": 106}
    network = model.integrator_network(summary, 0.665)
    print({name: round(value * 1e15, 2) for name, value in network.items()})
    assert network["cs"] == pytest.approx(1.017e-12)
    assert network["ch"] == pytest.approx(1.525e-12)
    assert network["csp"] == pytest.approx(66e-15)
    assert model.series_beta(network["cg"], network["cs"], network["ch"], network["csp"]) == pytest.approx(0.665)
    # a smaller beta needs more capacitance at G
    assert model.integrator_network(summary, 0.6)["cg"] > 1.5 * network["cg"]
    with pytest.raises(model.ModelError, match="cannot be met"):
        model.integrator_network(summary, 0.9)


# Output range of the OTAs

def ramp(limit_up, limit_down, base=1e-3):
    """Output ramping up to beyond limit_up, then down beyond limit_down, with its input error."""
    time = np.linspace(0.0, 290e-6, 2901)
    rate = 20e3
    out = np.where(time < 96.2e-6, rate * time, rate * 96.2e-6 - rate * (time - 96.2e-6))
    out = np.clip(out, -1.9, 1.9)
    error = np.where(time < 96.2e-6, base, -base)
    error = error + np.where(out > limit_up, 0.1 * (out - limit_up), 0.0)
    error = error + np.where(out < -limit_down, 0.1 * (out + limit_down), 0.0)
    return time, out, error


def test_output_range_takes_the_smaller_side():
    assert model.output_range(*ramp(1.4, 1.2), turn=96.2e-6) == pytest.approx(1.21, abs=0.003)
    assert model.output_range(*ramp(1.0, 1.5), turn=96.2e-6) == pytest.approx(1.01, abs=0.003)


def test_output_range_needs_a_limit_and_a_zero():
    time, out, error = ramp(5.0, 1.2)
    with pytest.raises(model.ModelError, match="upward"):
        model.output_range(time, out, error, turn=96.2e-6)
    with pytest.raises(model.ModelError, match="through zero"):
        model.output_range(time, out + 0.5, error, turn=96.2e-6)


def test_swing_file_must_be_readable():
    with pytest.raises(model.ModelError, match="swing_garbled.txt"):
        model.swing_figures(CASES / "swing_garbled.txt")
    with pytest.raises(model.ModelError, match="no such waveform file"):
        model.swing_figures(CASES / "absent.txt")


# Noise breakdown

def test_noise_parts_and_the_ota_share():
    total, leaves = model.noise_parts((CASES / "noise_breakdown.log").read_text(), "phase-1 network breakdown")
    assert total == pytest.approx(5e-4)
    ota, rest = model.split_ota_noise(leaves)
    assert ota == pytest.approx(3e-4)
    assert rest == pytest.approx(4e-4)


def test_noise_parts_fail_on_a_bad_log():
    with pytest.raises(model.ModelError, match="adds to"):
        model.noise_parts((CASES / "noise_breakdown_short.log").read_text(), "phase-1 network breakdown")
    with pytest.raises(model.ModelError, match="no 'phase-1 network breakdown'"):
        model.noise_parts("onoise_total = 1e-4\n", "phase-1 network breakdown")
    with pytest.raises(model.ModelError, match="no breakdown"):
        model.noise_parts("phase-1 network breakdown\nDoing analysis\n", "phase-1 network breakdown")


# Parameters from the decks' figures

def test_parameters_from_deck_figures():
    params = values(model.loop_parameters(deck_figures(), with_noise=False))
    print(params)
    assert params["a1"] == 0.2499 and params["e1"] == 2e-5
    assert params["c2"] == 0.4997 and params["b2"] == 0.2495
    assert params["vos1"] == pytest.approx(2e-5)
    # OTA2 gain 1000 and beta 0.5
    assert params["l2"] == pytest.approx(1e-3)
    # second order in the OTA gain: far below a plain integrator's leak
    assert 0 < params["l1"] < 1e-7
    assert "q1_rms" not in params and "ciff_c1" not in params


def test_third_order_parameters():
    params = values(model.loop_parameters(deck_figures(), with_noise=False, order=3))
    assert (params["ciff_c1"], params["ciff_c2"]) == (0.4993, 0.4991)
    assert (params["ciff_f1"], params["ciff_f2"], params["ciff_f3"]) == (3.21, 2.29, 0.71)
    assert (params["x1_max"], params["x2_max"], params["x3_max"]) == (1.3, 1.1, 1.1)
    # INT3 has no DAC capacitor, so it leaks less than INT2
    assert 0 < params["l3"] < params["l2"]
    assert "c2" not in params and "vosc" not in params


def test_clips_follow_full_scale():
    figures = deck_figures()
    figures["full_scale"] = 0.8
    params = values(model.loop_parameters(figures, with_noise=False, order=3))
    assert params["x2_max"] == pytest.approx(1.1 / 0.8)


def test_tie_follows_the_comparator_both_ways():
    assert values(model.loop_parameters(deck_figures(zero_decision=0.0), False))["vosc"] < 0
    assert values(model.loop_parameters(deck_figures(zero_decision=1.0), False))["vosc"] > 0


def test_noise_from_the_sampled_network_and_the_ota():
    quiet = values(model.loop_parameters(deck_figures(sample_uv=90.0, ota_uv=0.0), True))
    assert quiet["q1_rms"] == pytest.approx(90e-6)
    loud = values(model.loop_parameters(deck_figures(sample_uv=0.0, ota_uv=100.0), True))
    _, step2 = model.ota_steps(1e4, **model.NOMINAL_NETWORK)
    assert loud["q1_rms"] == pytest.approx(abs(step2) * 100e-6 * 0.6)
    assert loud["q2_rms"] == pytest.approx(2 * 0.4997 * 100e-6)
    third = values(model.loop_parameters(deck_figures(), True, order=3))
    assert third["q2_rms"] == pytest.approx(2 * 0.4993 * 100e-6)
    assert third["q3_rms"] == pytest.approx(2 * 0.4991 * 100e-6)


def test_noise_deck_weights():
    weights = model.noise_deck_params(1e4, model.NOMINAL_NETWORK)
    assert set(weights) == {"k_input", "k_summing", "k_gate", "k_left", "k_output"}
    assert float(weights["k_input"]) == pytest.approx(1.0, abs=1e-3)
    assert float(weights["k_output"]) == pytest.approx(-float(weights["k_left"]))


# Model runs in Icarus

def test_ideal_model_counts(tmp_path):
    # the decision at edge 7 is held at -1, so the window starts from x2 = +b2
    ones, bits = model.run_model(tmp_path, None, tmp_path / "bits.txt", ["+u=0.8", "+cycles=256"])
    assert (ones, bits) == (231, 256)
    ones, bits = model.run_model(tmp_path, None, tmp_path / "bits.txt", ["+u=-0.5", "+cycles=256"])
    assert (ones, bits) == (65, 256)


def test_hold_against_the_ideal_loop(tmp_path):
    for u in (0.8, 0.3, -0.5, -0.73):
        _, bits = run(tmp_path, f"+u={u}", "+cycles=64", "+from_release")
        print(f"u {u}: first bits {''.join(map(str, bits[:12]))}")
        assert bits[0] == 0
        assert np.array_equal(bits, ideal_second_order(u, 64))
    # unheld, the first decision on x2 = 0 would read 1
    assert ideal_second_order(0.8, 1, held=0)[0] == 1


def test_no_hold_in_the_third_order_loop(tmp_path):
    # the decision at edge 7 sees y = u, so its sign follows the input
    for u, first in ((0.3, 1), (-0.3, 0)):
        _, bits = run(tmp_path, f"+u={u}", "+cycles=8", "+order=3", "+from_release")
        assert bits[0] == first


def test_model_takes_its_parameters(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("vos1 0.02\n")
    ones, _ = model.run_model(tmp_path, params, tmp_path / "bits.txt", ["+u=0.8", "+cycles=256"])
    # an offset of 2% FS adds about 2.6 of the 256 counts
    print(f"vos1 0.02: {ones} ones")
    assert 233 <= ones <= 235


def test_garbled_parameter_file_fails(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("a1 0.25\nbogus 1\n")
    with pytest.raises(model.ModelError):
        model.run_model(tmp_path, params, tmp_path / "bits.txt", ["+u=0.8", "+cycles=256"])


def test_testbench_refuses_bad_arguments(tmp_path):
    binary = model.build_model(tmp_path)
    for plusargs in (["+u=0.1", "+order=4"], ["+input=step", "+u=1.0"], ["+input=ramp"]):
        with pytest.raises(model.ModelError, match="model run failed"):
            model.run_binary(binary, None, tmp_path / "bits.txt", plusargs, echo=False)


def test_third_order_ideal_sqnr(tmp_path):
    _, bits = run(tmp_path, "+input=tone", "+amplitude=0.5", "+bin=128", "+cycles=131072", "+order=3")
    sqnr = irisum_spectrum.bitstream_sndr(bits, 128)
    print(f"third-order ideal SQNR {sqnr:.2f} dB")
    assert sqnr == pytest.approx(100.0, abs=0.3)


def test_third_order_fails_with_int3_dead(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("ciff_c2 0\n")
    _, bits = run(tmp_path, "+input=tone", "+amplitude=0.5", "+bin=128", "+cycles=131072", "+order=3",
                  params=params)
    sqnr = irisum_spectrum.bitstream_sndr(bits, 128)
    print(f"INT3 dead: {sqnr:.2f} dB")
    assert 82.0 < sqnr < 86.0


def range_errors(tmp_path, *plusargs):
    binary = model.build_model(tmp_path)
    errors = {}
    for level in model.range_levels():
        path = tmp_path / "bits.txt"
        model.model_figures(binary, None, path, [f"+u={level}", "+order=3"] + list(plusargs), echo=False)
        errors[level] = model.window_error(model.read_bits(path, 256), level)
    return errors


def test_third_order_range_from_the_release(tmp_path):
    errors = range_errors(tmp_path, "+from_release")
    worst = max(errors, key=errors.get)
    print(f"worst {errors[worst]:.3f}% FS at {worst}")
    assert len(errors) == 33
    assert errors[worst] == pytest.approx(0.47, abs=0.005)


def test_third_order_range_after_ready(tmp_path):
    errors = range_errors(tmp_path)
    worst = max(errors, key=errors.get)
    print(f"worst {errors[worst]:.3f}% FS at {worst}")
    assert errors[worst] == pytest.approx(0.625, abs=0.005)
    assert worst == pytest.approx(-0.1)


def test_third_order_recovers_from_overload(tmp_path):
    length = model.OVERLOAD_CYCLES + model.RECOVERY_DELAY + 256
    figures, bits = run(tmp_path, "+input=step", "+u=1.0", "+u_after=0.5", "+step_cycle=2000",
                        f"+cycles={length}", "+order=3")
    assert bits[:2000].mean() > 0.98
    error = model.window_error(bits, 0.5, start=2200)
    print(f"recovery error {error:.3f}% FS")
    assert error < 0.5


def test_clip_holds_every_state(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("x2_max 0.2\nx3_max 0.25\n")
    figures, _ = run(tmp_path, "+u=0.7", "+order=3", params=params)
    print(figures)
    assert figures["x2_peak"] == pytest.approx(0.2)
    assert figures["x3_peak"] == pytest.approx(0.25)
    params.write_text("x1_max 0.1\n")
    figures, _ = run(tmp_path, "+u=0.7", "+order=3", params=params)
    assert figures["x1_peak"] == pytest.approx(0.1)
    wide, _ = run(tmp_path, "+u=0.7", "+order=3")
    assert 0.5 < wide["x3_peak"] < 0.8 and wide["x2_peak"] < 0.8


def test_second_order_has_no_clip_or_third_state(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("x2_max 0.2\n")
    figures, _ = run(tmp_path, "+u=0.8", params=params)
    assert figures["x2_peak"] > 0.3 and figures["x3_peak"] == 0.0


def test_window_error_and_bits():
    bits = np.array([1, 0] * 128 + [1] * 10)
    assert model.window_error(bits, 0.0) == 0.0
    assert model.window_error(bits, 1.0, start=256, length=10) == 0.0
    with pytest.raises(model.ModelError, match="too few"):
        model.window_error(bits, 0.0, start=100)
    with pytest.raises(model.ModelError, match="expected 4 bits"):
        model.read_bits(CASES / "bits_garbled.txt", 4)
    with pytest.raises(model.ModelError, match="no such bitstream"):
        model.read_bits(CASES / "absent.txt", 4)


def test_range_levels():
    levels = model.range_levels()
    assert levels[0] == -0.8 and levels[-1] == 0.8 and 0.0 in levels
    assert np.allclose(np.diff(levels), 0.05)


def test_model_output_must_carry_the_peaks(tmp_path, monkeypatch):
    printed = subprocess.CompletedProcess([], 0, "ones = 3\nbits = 4\n$finish called\n", "")
    monkeypatch.setattr(model.subprocess, "run", lambda *args, **kwargs: printed)
    with pytest.raises(model.ModelError, match="x1_peak, x2_peak, x3_peak"):
        model.model_figures(tmp_path / "irisum_mod.vvp", None, tmp_path / "bits.txt", [], echo=False)


def test_command_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model.main(["sndr"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err
    for command in ("dc", "order3", "order3_model", "ota1_loop"):
        assert model.main([command]) == 1
