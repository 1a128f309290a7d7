import pytest

import wiring_cap

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_values_with_and_without_suffix():
    assert wiring_cap.parse_value("1.5e-14") == pytest.approx(15e-15)
    assert wiring_cap.parse_value("2f") == pytest.approx(2e-15)
    assert wiring_cap.parse_value("2fF") == pytest.approx(2e-15)
    assert wiring_cap.parse_value("500a") == pytest.approx(0.5e-15)
    assert wiring_cap.parse_value("0.25p") == pytest.approx(250e-15)


def test_totals_count_both_terminals_and_only_the_named_cell():
    caps = wiring_cap.capacitors(CASES / "wiring.spice", "irisum_int1")
    totals = wiring_cap.net_totals(caps, ["gp", "s", "gn"])
    # 15 fF to VSS and 2 fF to s; the other cell's 9 fF and the shorted 1 fF do not count
    assert totals["gp"] == pytest.approx(17e-15)
    assert totals["s"] == pytest.approx(2.5e-15)
    assert totals["gn"] == pytest.approx(3e-15)


def test_printed_figures(capsys):
    status = wiring_cap.main([str(CASES / "wiring.spice"), "irisum_int1", "gp=g_p", "gn=g_n"])
    out = capsys.readouterr().out
    assert status == 0
    assert "g_p_ff = 17" in out
    assert "g_n_ff = 3" in out


def test_missing_netlist_fails(capsys):
    assert wiring_cap.main([str(CASES / "absent.spice"), "irisum_int1", "gp=g_p"]) == 1
    assert "no such netlist" in capsys.readouterr().err


def test_garbled_value_fails(capsys):
    assert wiring_cap.main([str(CASES / "wiring_garbled.spice"), "irisum_int1", "gp=g_p"]) == 1
    assert "cannot read capacitance" in capsys.readouterr().err


def test_missing_cell_or_net_fails(capsys):
    assert wiring_cap.main([str(CASES / "wiring.spice"), "irisum_ota1", "gp=g_p"]) == 1
    assert "no .subckt irisum_ota1" in capsys.readouterr().err
    assert wiring_cap.main([str(CASES / "wiring.spice"), "irisum_int1", "gq=g_q"]) == 1
    assert "net gq has no wiring capacitor" in capsys.readouterr().err
