import math

import pytest

import irisum_model as model


def deck_figures(zero_decision=0.0, cs_uv=90.0, ota_uv=0.0):
    return {
        "int1_gain": {"gain": 0.2499, "transfer_error": 2e-5, "zero_decision": zero_decision},
        "int2_gain": {"input_gain": 0.4997, "dac_gain": 0.2495},
        "offset": {"vos_mv": 0.02},
        "ota1_loop": {"dc_gain_db": 80.0},
        "ota2_loop": {"dc_gain_db": 60.0},
        "int1_noise": {"cs_noise_uv": cs_uv, "ota_noise_uv": ota_uv},
        "int2_noise": {"cs_noise_uv": 100.0, "ota_noise_uv": 0.0},
    }


def values(params):
    return {name: value for name, (value, _) in params.items()}


def test_parse_figures():
    text = "Doing analysis\ngain = 2.4989e-01\nxa0                 =  1.28e-03\nvos_mv = abc\nnote: a = b c\n"
    assert model.parse_figures(text) == {"gain": 0.24989, "xa0": 1.28e-3}


def test_parameters_from_deck_figures():
    params = values(model.loop_parameters(deck_figures(), with_noise=False))
    print(params)
    assert params["a1"] == 0.2499 and params["e1"] == 2e-5
    assert params["c2"] == 0.4997 and params["b2"] == 0.2495
    assert params["vos1"] == pytest.approx(2e-5)
    # OTA2 loop gain 1000 over its feedback factor, then (Cs2 + Cd2) / Ci2 of it
    gain2 = 1000.0 / model.beta2()
    assert params["l2"] == pytest.approx(0.75 / gain2)
    # second order in the OTA gain: far below a plain integrator's leak
    assert 0 < params["l1"] < 1e-7
    assert "q1_rms" not in params


def test_tie_follows_the_comparator_both_ways():
    assert values(model.loop_parameters(deck_figures(zero_decision=0.0), False))["vosc"] < 0
    assert values(model.loop_parameters(deck_figures(zero_decision=1.0), False))["vosc"] > 0


def test_noise_from_both_sides_and_the_ota():
    quiet = values(model.loop_parameters(deck_figures(cs_uv=90.0, ota_uv=0.0), True))
    assert quiet["q1_rms"] == pytest.approx(math.sqrt(2) * 90e-6)
    loud = values(model.loop_parameters(deck_figures(cs_uv=0.0, ota_uv=100.0), True))
    step1, step2 = model.cds_noise_steps(10 ** (80 / 20) / model.beta1())
    assert loud["q1_rms"] == pytest.approx(math.hypot(step1, step2) * 100e-6 * model.beta1())


def test_cds_noise_steps():
    step1, step2 = model.cds_noise_steps(1e4)
    print(f"lasting steps {step1:.3f} and {step2:.3f}")
    assert abs(step1) == pytest.approx(1.74, abs=0.01)
    assert abs(step2) == pytest.approx(1.74, abs=0.01)


def test_missing_kit_cells():
    deck = "xa a 0 0 vdd vdd b sky130_fd_sc_hd__buf_2\nxf d clk 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1\n"
    netlist = ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n"
    assert model.missing_kit_cells(deck, netlist) == ["sky130_fd_sc_hd__dfxtp_1"]


def test_unknown_kit_cell_fails():
    with pytest.raises(model.ModelError):
        model.kit_subckts(["sky130_fd_sc_hd__nokit_1"])


def test_ideal_model_counts(tmp_path):
    ones, bits = model.run_model(tmp_path, None, tmp_path / "bits.txt", ["+u=0.8", "+cycles=256"])
    assert (ones, bits) == (230, 256)
    ones, bits = model.run_model(tmp_path, None, tmp_path / "bits.txt", ["+u=-0.5", "+cycles=256"])
    assert (ones, bits) == (64, 256)


def test_model_takes_its_parameters(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("vos1 0.02\n")
    ones, _ = model.run_model(tmp_path, params, tmp_path / "bits.txt", ["+u=0.8", "+cycles=256"])
    # an offset of 2% FS adds about 2.6 of the 256 counts
    print(f"vos1 0.02: {ones} ones")
    assert 232 <= ones <= 234


def test_garbled_parameter_file_fails(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("a1 0.25\nbogus 1\n")
    with pytest.raises(model.ModelError):
        model.run_model(tmp_path, params, tmp_path / "bits.txt", ["+u=0.8", "+cycles=256"])


def test_command_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model.main(["sndr"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err
