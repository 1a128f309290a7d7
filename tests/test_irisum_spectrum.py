import numpy as np
import pytest

import irisum_spectrum as spectrum

LENGTH = 131072
TONE_BIN = 128


def noisy_tone(amplitude, sigma, tone_bin=TONE_BIN, seed=1):
    rng = np.random.default_rng(seed)
    cycle = np.arange(LENGTH)
    return amplitude * np.sin(2 * np.pi * tone_bin * cycle / LENGTH) + sigma * rng.standard_normal(LENGTH)


def expected_sndr(amplitude, sigma):
    # white noise spreads sigma^2 over LENGTH/2 bins; the band keeps the bins counted
    band_bin = 512
    counted = len(np.setdiff1d(np.arange(spectrum.LOBE_BINS, band_bin + 1),
                               np.arange(TONE_BIN - 4, TONE_BIN + 5)))
    return 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * counted / (LENGTH / 2)))


def test_known_sndr():
    for sigma in (1e-3, 1e-4):
        value = spectrum.sndr(noisy_tone(0.5, sigma), TONE_BIN)
        print(f"sigma {sigma}: {value:.2f} dB, expected {expected_sndr(0.5, sigma):.2f}")
        assert value == pytest.approx(expected_sndr(0.5, sigma), abs=0.5)


def test_factor_two_in_noise_is_seen():
    single = spectrum.sndr(noisy_tone(0.5, 1e-3), TONE_BIN)
    double = spectrum.sndr(noisy_tone(0.5, 2e-3), TONE_BIN)
    print(f"noise doubled: {single:.2f} dB to {double:.2f} dB")
    assert single - double == pytest.approx(6.02, abs=0.5)


def test_wrong_bin_reads_low():
    samples = noisy_tone(0.5, 1e-4)
    right = spectrum.sndr(samples, TONE_BIN)
    wrong = spectrum.sndr(samples, TONE_BIN * 2)
    print(f"tone bin {TONE_BIN}: {right:.1f} dB, bin {2 * TONE_BIN}: {wrong:.1f} dB")
    assert wrong < 0 < right


def test_tone_outside_band_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr(noisy_tone(0.5, 1e-4, tone_bin=600), 600)


def test_bitstream_scaled_to_plus_minus_one():
    bits = (noisy_tone(0.5, 0.3) > 0).astype(int)
    assert spectrum.bitstream_sndr(bits, TONE_BIN) == pytest.approx(
        spectrum.sndr(2.0 * bits - 1.0, TONE_BIN))


def test_read_bitstream(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("\n".join(["0", "1"] * 40) + "\n")
    bits = spectrum.read_bitstream(path)
    assert len(bits) == 80 and bits.sum() == 40


def test_missing_file_fails(tmp_path, capsys):
    assert spectrum.main([str(tmp_path / "none.txt"), "--bin", "128"]) == 1
    assert "no such bitstream" in capsys.readouterr().err


def test_garbled_bitstream_fails(tmp_path, capsys):
    path = tmp_path / "bits.txt"
    path.write_text("0\n1\n2\n" + "1\n" * 100)
    assert spectrum.main([str(path), "--bin", "128"]) == 1
    assert "expected 0 or 1" in capsys.readouterr().err


def test_short_bitstream_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0\n1\n")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_bitstream(path)
