import subprocess
import sys

import numpy as np
import pytest

import irisum_sinc2 as sinc2
from irisum_measure import ideal_loop_bits

CASES = __import__("pathlib").Path(__file__).parent / "cases"
SCRIPT = __import__("pathlib").Path(sinc2.__file__)


def test_kernel_is_the_triangle():
    taps = sinc2.kernel()
    expected = np.concatenate([np.arange(1, 129), np.arange(127, 0, -1)])
    assert len(taps) == 255
    assert np.array_equal(taps, expected)
    assert taps.sum() == 16384


def test_impulse_response_lands_in_word_two():
    # One 1 among 0s moves the words by twice the kernel
    zeros = np.zeros(5 * 128, dtype=int)
    baseline = sinc2.words(zeros)
    response = []
    for delay in range(255):
        bits = zeros.copy()
        bits[2 * 128 + 127 - delay] = 1
        change = sinc2.words(bits) - baseline
        assert change[0] == 0 and change[4] == 0
        response.append(change[2])
    ends = response[:3] + response[126:130] + response[-3:]
    print("impulse response ends:", [int(value) for value in ends])
    assert np.array_equal(response, 2 * sinc2.kernel())


def test_rails_and_first_word_after_reset():
    ones = sinc2.words(np.ones(40 * 128, dtype=int))
    zeros = sinc2.words(np.zeros(40 * 128, dtype=int))
    print("all ones:", ones[:3].tolist(), "all zeros:", zeros[:3].tolist())
    assert ones[0] == 8256
    assert np.all(ones[1:] == 16384)
    assert np.array_equal(zeros, -ones)


def test_step_words():
    # Ones from bit 300 on: word 2 ends at bit 383, so it holds 84 ones
    bits = np.zeros(6 * 128, dtype=int)
    bits[300:] = 1
    values = sinc2.words(bits)
    weight = sum(range(1, 85))
    assert list(values) == [-8256, -16384, -16384 + 2 * weight,
                            values[3], 16384, 16384]
    assert values[3] == 16384 - 2 * sum(range(1, 44))


def test_wrapping_integrators_give_the_exact_words():
    rng = np.random.default_rng(7)
    for bits in (rng.integers(0, 2, 20000), np.ones(70000, dtype=int), np.zeros(70000, dtype=int)):
        assert np.array_equal(sinc2.cic_words(bits), sinc2.words(bits))


def test_words_file_is_twos_complement_hex(tmp_path):
    path = tmp_path / "words"
    sinc2.write_words(path, [16384, -16384, -1, 0, 8256])
    assert path.read_text().split() == ["4000", "c000", "ffff", "0000", "2040"]


def test_bitstream_round_trip(tmp_path):
    path = tmp_path / "bits.txt"
    bits = np.random.default_rng(3).integers(0, 2, 300)
    path.write_text("".join(f"{bit}\n" for bit in bits))
    assert np.array_equal(sinc2.read_bitstream(path), bits)


def test_missing_and_garbled_bitstreams_fail(tmp_path):
    with pytest.raises(sinc2.Sinc2Error, match="no such bitstream file"):
        sinc2.read_bitstream(tmp_path / "missing.txt")
    with pytest.raises(sinc2.Sinc2Error, match=r"sinc2_garbled.txt:7: expected 0 or 1"):
        sinc2.read_bitstream(CASES / "sinc2_garbled.txt")
    for stream in (tmp_path / "missing.txt", CASES / "sinc2_garbled.txt"):
        result = subprocess.run([sys.executable, str(SCRIPT), "words", str(stream), str(tmp_path / "w")],
                                capture_output=True, text=True)
        print(result.stderr.strip())
        assert result.returncode != 0
        assert result.stderr.startswith("irisum_sinc2: ")
        assert not (tmp_path / "w").exists()


def test_droop_at_band_edge():
    ratio, rate, frequency = 128, 512000, 2000
    closed = (np.sin(np.pi * frequency * ratio / rate) / (ratio * np.sin(np.pi * frequency / rate))) ** 2
    droop = sinc2.droop_db(frequency)
    print(f"droop at 2 kHz: {droop:.3f} dB")
    assert sinc2.response(0.0) == pytest.approx(1.0)
    assert droop == pytest.approx(-20 * np.log10(closed), abs=1e-9)
    assert droop == pytest.approx(7.8, abs=0.05)


def test_sndr_of_a_known_distortion():
    # A third harmonic 60 dB below the tone and nothing else reads 60 dB
    count = 4096
    time = np.arange(count) / 4000.0
    signal = np.sin(2 * np.pi * 500 * time) + 1e-3 * np.sin(2 * np.pi * 1500 * time + 0.3)
    assert sinc2.sndr(signal, 4000.0) == pytest.approx(60.0, abs=0.05)


def test_ideal_loop_tone_sndr():
    bits = ideal_loop_bits(sinc2.tone(65536))
    bitstream = sinc2.sndr(2.0 * bits - 1, sinc2.CLOCK_HZ)
    words = sinc2.sndr(sinc2.words(bits)[sinc2.SETTLE_WORDS:], sinc2.CLOCK_HZ / 128)
    print(f"ideal loop, -6 dBFS 500 Hz: bitstream {bitstream:.1f} dB, words {words:.1f} dB")
    assert 80 < bitstream < 90
    assert 65 < words < 76
