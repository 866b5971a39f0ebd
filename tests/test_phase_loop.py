import math
from pathlib import Path

import numpy as np
import pytest

from sizing import phase_loop as loop

ROOT = Path(__file__).resolve().parent.parent
LEVELS_12 = (0.2, 0.4, 0.6, 1.0)

# One SNDR estimate from 2048 samples of uniform quantisation error: the mean of e^2 has a relative
# sigma of sqrt((9/5 - 1) / N), 2 %, or 0.014 bit. Two sigma of a difference of two estimates:
RECORD_NOISE_BITS = 2 * math.sqrt(2) * 10 * math.log10(1 + math.sqrt(0.8 / loop.SAMPLES)) / 6.02


def atan2_code(degrees):
    return int(np.floor(np.mod(np.radians(degrees), 2 * math.pi) / loop.LSB)) % loop.CODES


def code_at(degrees, levels=loop.IDEAL, amplitude=loop.AMPLITUDE_V, **options):
    angle = np.radians(degrees)
    return int(loop.codes(amplitude * np.cos(angle), amplitude * np.sin(angle), levels, **options))


# IDEAL AND NOMINAL LEVELS

def test_ideal_levels_give_the_hand_value_of_a_5_bit_quantiser():
    full = loop.convert(loop.IDEAL)
    assert 6.02 * 5 + 1.76 == pytest.approx(31.86)
    assert full.enob == pytest.approx(5.0, abs=0.05)


def test_sndr_from_the_fft_equals_the_error_power_in_time():
    full = loop.convert(loop.IDEAL)
    error = np.unwrap(loop.reconstruct(full.codes)) - full.phase
    error -= error.mean()
    sndr_time = 10 * math.log10((math.pi**2 / 2) / np.mean(error**2))
    assert full.sndr_db == pytest.approx(sndr_time, abs=0.2)


def test_nominal_levels_are_near_the_reference():
    assert loop.convert(loop.NOMINAL).enob == pytest.approx(4.9, abs=0.1)


def test_nominal_levels_are_the_group_sums():
    assert loop.NOMINAL == pytest.approx((4 / 20, 8 / 20, 14 / 20, 20 / 20))
    assert loop.IDEAL == pytest.approx((0.19891, 0.41421, 0.66818, 1.0), abs=1e-5)


# CODES AGAINST ATAN2

@pytest.mark.parametrize("degrees", [10, 30, 60, 100, 150, 200, 250, 290, 340])
def test_one_phase_an_octant_gives_the_atan2_code(degrees):
    assert code_at(degrees) == atan2_code(degrees)
    assert code_at(degrees, loop.NOMINAL) == atan2_code(degrees)


def test_thirty_degrees_is_00010():
    assert format(code_at(30, loop.NOMINAL), "05b") == "00010"
    assert format(code_at(30), "05b") == "00010"


def test_ten_degrees_is_00000():
    assert code_at(10, loop.NOMINAL) == 0


@pytest.mark.parametrize("levels", [loop.IDEAL, loop.NOMINAL])
def test_every_bin_away_from_its_edges_gives_the_atan2_code(levels):
    centres = (np.arange(loop.CODES) + 0.5) * 360 / loop.CODES
    degrees = (centres[:, None] + np.linspace(-4, 4, 9)[None, :]).ravel()
    angle = np.radians(degrees)
    found = loop.codes(np.cos(angle), np.sin(angle), levels)
    assert list(found) == [atan2_code(d) for d in degrees]


def test_bits_follow_the_equations_in_the_second_quadrant():
    # 100 degrees: q = 0, i = 1, r3 = 1 and S/L = tan(10 deg) = 0.176, so F = 00
    angle = np.radians(100)
    raw = loop.decide(np.cos(angle), np.sin(angle), loop.IDEAL)
    assert raw.astype(int).tolist() == [0, 1, 1, 0, 0]
    assert loop.bits(raw).astype(int).tolist() == [0, 1, 0, 0, 0]


def test_cycle_five_takes_its_level_from_r4():
    # S/L = 0.5 lies above the 8-unit level and below the 14-unit one; the 4-unit level would say 1
    raw = loop.decide(1.0, 0.5, loop.NOMINAL)
    assert raw[3] and not raw[4]


# BOUNDARIES AND ZEROS

@pytest.mark.parametrize("k", range(loop.CODES))
def test_a_phase_on_a_boundary_gives_a_neighbouring_bin(k):
    found = code_at(k * 360 / loop.CODES)
    assert found in {k % loop.CODES, (k - 1) % loop.CODES}


@pytest.mark.parametrize("level", range(4))
def test_a_ratio_exactly_on_a_nominal_level_gives_a_neighbouring_bin(level):
    degrees = math.degrees(math.atan(loop.NOMINAL[level]))
    assert code_at(degrees, loop.NOMINAL) in {level, level + 1}


@pytest.mark.parametrize("i, q, bins", [
    (0.8, 0.0, {31, 0}), (-0.8, 0.0, {15, 16}), (0.0, 0.8, {7, 8}), (0.0, -0.8, {23, 24}),
])
def test_i_or_q_at_zero_gives_a_neighbouring_bin(i, q, bins):
    assert int(loop.codes(i, q, loop.NOMINAL)) in bins


def test_both_at_zero_give_a_code_and_no_error():
    assert 0 <= int(loop.codes(0.0, 0.0, loop.NOMINAL)) < loop.CODES


# OFFSET, ATTENUATION AND NOISE

def test_positive_and_negative_offsets_degrade_alike():
    clean = loop.evaluate(loop.NOMINAL)
    plus = loop.evaluate(loop.NOMINAL, offset_v=5e-3)
    minus = loop.evaluate(loop.NOMINAL, offset_v=-5e-3)
    for index in range(2):
        assert plus[index].enob < clean[index].enob
        assert minus[index].enob < clean[index].enob
        assert abs(plus[index].enob - minus[index].enob) < RECORD_NOISE_BITS


def test_offset_hurts_more_at_a_quarter_of_the_amplitude():
    full, quarter = loop.evaluate(loop.NOMINAL, offset_v=5e-3)
    assert quarter.amplitude_v == pytest.approx(0.2)
    assert quarter.enob < full.enob - 0.05


def test_offset_sense_at_the_first_comparison():
    # Q = +2 mV at I = 0.8 V: +5 mV at the comparator reads Q < 0 (bin 31), -5 mV reads bin 0
    assert int(loop.codes(0.8, 2e-3, loop.NOMINAL, offset_v=5e-3)) == 31
    assert int(loop.codes(0.8, 2e-3, loop.NOMINAL, offset_v=-5e-3)) == 0
    assert int(loop.codes(0.8, 2e-3, loop.NOMINAL, offset_v=1e-3)) == 0


def test_offset_at_the_top_plates_scales_with_the_attenuation():
    halved = loop.convert(loop.NOMINAL, offset_v=2.5e-3, attenuation=0.5, amplitude_v=0.2)
    whole = loop.convert(loop.NOMINAL, offset_v=5e-3, attenuation=1.0, amplitude_v=0.2)
    assert np.array_equal(halved.codes, whole.codes)
    assert not np.array_equal(whole.codes, loop.convert(loop.NOMINAL, amplitude_v=0.2).codes)


def test_noise_follows_its_seed():
    first = loop.convert(loop.NOMINAL, noise_v=5e-3, seed=3, amplitude_v=0.2)
    again = loop.convert(loop.NOMINAL, noise_v=5e-3, seed=3, amplitude_v=0.2)
    other = loop.convert(loop.NOMINAL, noise_v=5e-3, seed=4, amplitude_v=0.2)
    assert np.array_equal(first.codes, again.codes)
    assert not np.array_equal(first.codes, other.codes)
    assert first.enob < loop.convert(loop.NOMINAL, amplitude_v=0.2).enob


def test_amplitude_alone_changes_nothing_without_offset_or_noise():
    full, quarter = loop.evaluate(loop.NOMINAL)
    assert np.array_equal(full.codes, quarter.codes)


# LEVEL FAULT AS A SENSE CHECK

def test_the_14_unit_level_made_12_lowers_the_enob(capsys):
    assert loop.convert(LEVELS_12).enob < loop.convert(loop.NOMINAL).enob - 0.02
    assert loop.main(["--levels", "0.2,0.4,0.6,1"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["enob_change"]) < -0.02


# INPUT CHECKS

@pytest.mark.parametrize("levels", [
    (0.4, 0.2, 0.7, 1.0), (0.2, 0.4, 0.4, 1.0), (0.2, 0.4, 1.0, 0.7),
    (0.2, 0.4, 0.7, 1.0 + 1e-9), (-1e-9, 0.4, 0.7, 1.0), (0.0, 0.4, 0.7, 1.0),
    (math.nan, 0.4, 0.7, 1.0), (0.2, math.inf, 0.7, 1.0), (0.2, 0.4, 0.7),
])
def test_bad_levels_are_refused(levels):
    with pytest.raises(loop.LoopError, match="level"):
        loop.convert(levels)


@pytest.mark.parametrize("levels", [(0.2, 0.4, 0.7, 1.0), (1e-9, 0.4, 0.7, 1.0), (0.2, 0.4, 0.7, 0.99)])
def test_levels_just_inside_are_taken(levels):
    loop.convert(levels)


@pytest.mark.parametrize("options, word", [
    (dict(offset_v=math.nan), "offset"), (dict(noise_v=math.nan), "noise"), (dict(noise_v=-1e-3), "noise"),
    (dict(amplitude_v=math.nan), "amplitude"), (dict(amplitude_v=0.0), "amplitude"),
    (dict(attenuation=math.nan), "attenuation"), (dict(attenuation=1.0 + 1e-9), "attenuation"),
    (dict(attenuation=0.0), "attenuation"),
])
def test_bad_settings_are_refused(options, word):
    with pytest.raises(loop.LoopError, match=word):
        loop.convert(loop.NOMINAL, **options)


def test_nan_at_the_input_is_refused():
    with pytest.raises(loop.LoopError, match="Q"):
        loop.codes(0.8, math.nan, loop.NOMINAL)


def test_noise_of_the_wrong_shape_is_refused():
    with pytest.raises(loop.LoopError, match="shape"):
        loop.decide(np.ones(3), np.ones(3), loop.NOMINAL, noise=np.zeros((3, 4)))


# RECORD

@pytest.mark.parametrize("cycles", [66, 64, 1024, 2048])
def test_a_record_that_is_not_coherent_is_refused(cycles):
    with pytest.raises(loop.LoopError, match="coherent"):
        loop.convert(loop.NOMINAL, cycles=cycles)


def test_the_fastest_record_that_still_unwraps():
    loop.convert(loop.IDEAL, cycles=317)
    with pytest.raises(loop.LoopError, match="unwrap"):
        loop.convert(loop.IDEAL, cycles=319)


@pytest.mark.parametrize("samples, cycles", [(2048, 0), (2048.5, 67), (1, 1)])
def test_a_garbled_record_is_refused(samples, cycles):
    with pytest.raises(loop.LoopError):
        loop.check_record(samples, cycles)


def test_the_phase_reaches_plus_and_minus_pi():
    phase = loop.input_phase()
    assert phase.max() == pytest.approx(math.pi)
    assert phase.min() == pytest.approx(-math.pi, abs=1e-12)


# SPECTRUM AGAINST HAND VALUES

def tone_with_spurs(first, second, samples=2048, cycles=67):
    n = np.arange(samples)
    tone = np.sin(2 * math.pi * cycles * n / samples)
    return 5.0 + tone + first * np.sin(2 * math.pi * 3 * cycles * n / samples) + second * np.sin(
        2 * math.pi * 5 * cycles * n / samples
    )


@pytest.mark.parametrize("first, second", [(0.01, 0.003), (0.003, 0.01)])
def test_sfdr_takes_the_largest_spur_in_either_order(first, second):
    result = loop.spectrum(tone_with_spurs(first, second), 67)
    assert result.sfdr_db == pytest.approx(40.0, abs=1e-6)
    assert result.sndr_db == pytest.approx(-10 * math.log10(first**2 + second**2), abs=1e-6)


def test_enob_follows_the_sndr():
    result = loop.spectrum(tone_with_spurs(10 ** (-31.86 / 20), 0.0), 67)
    assert result.enob == pytest.approx(5.0, abs=1e-3)


@pytest.mark.parametrize("signal, cycles, word", [
    (np.r_[np.ones(10), math.nan], 3, "finite"), (np.ones(16), 0, "bin"), (np.ones(16), 8, "bin"),
    (np.ones(16), 3, "tone"),
])
def test_a_spectrum_that_cannot_be_read_fails(signal, cycles, word):
    with pytest.raises(loop.LoopError, match=word):
        loop.spectrum(signal, cycles)


# COMMAND LINE AND REPORT

def test_command_prints_enob_and_sndr(capsys):
    assert loop.main(["--ideal"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["enob"]) == pytest.approx(loop.convert(loop.IDEAL).enob, abs=1e-4)
    assert float(printed["sndr_db"]) == pytest.approx(loop.convert(loop.IDEAL).sndr_db, abs=1e-3)
    assert "enob_quarter" in printed and "sfdr_db" in printed


def test_command_refuses_bad_levels(capsys):
    assert loop.main(["--levels", "0.4,0.2,0.7,1"]) == 1
    assert "levels must rise" in capsys.readouterr().err


def test_command_refuses_garbled_levels():
    with pytest.raises(SystemExit):
        loop.main(["--levels", "0.2,x,0.7,1"])


def test_command_refuses_an_incoherent_record(capsys):
    assert loop.main(["--cycles", "66"]) == 1
    assert "coherent" in capsys.readouterr().err


def test_spectrum_plot_is_written(tmp_path):
    out = tmp_path / "spectrum.png"
    loop.plot(loop.convert(loop.NOMINAL), out, "nominal")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_report_is_what_the_loop_gives_now():
    assert (ROOT / "doc" / "phase_loop.md").read_text() == loop.report_text()
