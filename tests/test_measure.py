# ------------------------------------------------------------------------------
# test_measure.py    DNL, INL and SNDR on known quantizer records
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

import records
from shearcap.measure import MeasureError, code_density, sndr_db, spectrum_db, worst
from shearcap.waveform import WaveformError

LENGTH = 4096
CYCLES = 127
HISTOGRAM_LENGTH = 2**18
HISTOGRAM_CYCLES = 1021
OVERDRIVE = 132.0
RAMP_TOLERANCE = 1e-9
SINE_TOLERANCE = 0.01


def ideal_codes(dbfs=0.0, length=LENGTH, cycles=CYCLES, error=0.0):
    inputs = records.sine(length, cycles, records.full_scale(dbfs=dbfs), error=error)
    return records.quantize(inputs, records.transitions())


def histogram_codes(stimulus, changes=None):
    inputs = records.ramp() if stimulus == "ramp" else records.sine(HISTOGRAM_LENGTH, HISTOGRAM_CYCLES, OVERDRIVE)
    return records.quantize(inputs, records.transitions(changes=changes))


TOLERANCE = {"ramp": RAMP_TOLERANCE, "sine": SINE_TOLERANCE}


# ------------------------------------------------------------------------------
# SNDR
# ------------------------------------------------------------------------------

def test_ideal_full_scale_sine_gives_textbook_sndr():
    # The peaks dwell in the end codes, where the error is not uniform, so 49.81 dB is read.
    assert sndr_db(ideal_codes(), CYCLES) == pytest.approx(6.02 * 8 + 1.76, abs=0.15)


def test_minus_one_dbfs_gives_one_db_less():
    full = sndr_db(ideal_codes(), CYCLES)
    lower = sndr_db(ideal_codes(dbfs=-1.0), CYCLES)
    assert full - lower == pytest.approx(1.0, abs=0.15)


def test_sndr_of_a_known_harmonic_and_nyquist_tone():
    times = np.arange(LENGTH)
    tone = np.sin(2 * np.pi * CYCLES * times / LENGTH)
    harmonic = 0.01 * np.sin(2 * np.pi * 3 * CYCLES * times / LENGTH + 0.7)
    nyquist = 0.01 * np.cos(np.pi * times)
    assert sndr_db(0.3 + tone + harmonic, CYCLES) == pytest.approx(40.0, abs=1e-9)
    assert sndr_db(0.3 + tone + nyquist, CYCLES) == pytest.approx(40.0 - 10 * math.log10(2), abs=1e-9)


def test_sndr_of_codes_and_volts_agree():
    codes = ideal_codes()
    assert sndr_db(codes * 1.2 / 256, CYCLES, length=LENGTH) == pytest.approx(sndr_db(codes, CYCLES), abs=1e-9)


def test_spectrum_is_relative_to_the_signal_bin():
    times = np.arange(LENGTH)
    record = np.sin(2 * np.pi * CYCLES * times / LENGTH) + 0.01 * np.sin(2 * np.pi * 3 * CYCLES * times / LENGTH)
    for spectrum in (spectrum_db(record), spectrum_db(record, CYCLES)):
        assert len(spectrum) == LENGTH // 2 + 1
        assert spectrum[CYCLES] == pytest.approx(0.0, abs=1e-9)
        assert spectrum[3 * CYCLES] == pytest.approx(-40.0, abs=1e-9)
        assert np.max(np.delete(spectrum, [CYCLES, 3 * CYCLES])) < -200


# ------------------------------------------------------------------------------
# DNL and INL
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("stimulus", ["ramp", "sine"])
def test_ideal_quantizer_is_linear(stimulus):
    result = code_density(histogram_codes(stimulus), stimulus=stimulus)
    assert len(result.dnl) == len(result.inl) == 256
    assert np.isnan(result.dnl[[0, 255]]).all() and np.isnan(result.inl[[0, 255]]).all()
    assert np.nanmax(np.abs(result.dnl)) < TOLERANCE[stimulus]
    assert np.nanmax(np.abs(result.inl)) < TOLERANCE[stimulus]


@pytest.mark.parametrize("stimulus", ["ramp", "sine"])
@pytest.mark.parametrize("sign", [1, -1])
def test_widened_code_gives_its_dnl_and_inl(stimulus, sign):
    changes = {100: 0.4 * sign, 101: -0.25 * sign, 102: -0.15 * sign}
    result = code_density(histogram_codes(stimulus, changes), stimulus=stimulus)
    tolerance = TOLERANCE[stimulus]

    for code, change in changes.items():
        assert result.dnl[code] == pytest.approx(change, abs=tolerance)
    assert np.nanmax(np.abs(np.delete(result.dnl, list(changes)))) < tolerance
    assert (result.worst_dnl_code, result.worst_dnl) == (100, pytest.approx(0.4 * sign, abs=tolerance))

    # the lower transitions of codes 101 and 102 move, and none other
    assert result.inl[100] == pytest.approx(0.0, abs=tolerance)
    assert result.inl[101] == pytest.approx(0.4 * sign, abs=tolerance)
    assert result.inl[102] == pytest.approx(0.15 * sign, abs=tolerance)
    assert np.nanmax(np.abs(np.delete(result.inl, [101, 102]))) < tolerance
    assert (result.worst_inl_code, result.worst_inl) == (101, pytest.approx(0.4 * sign, abs=tolerance))


@pytest.mark.parametrize("stimulus", ["ramp", "sine"])
def test_missing_code_gives_dnl_minus_one(stimulus):
    changes = {99: 0.5, 100: -1.0, 101: 0.5}
    result = code_density(histogram_codes(stimulus, changes), stimulus=stimulus)
    tolerance = TOLERANCE[stimulus]
    assert result.counts[100] == 0
    assert result.dnl[100] == pytest.approx(-1.0, abs=tolerance)
    assert result.dnl[99] == pytest.approx(0.5, abs=tolerance)
    assert result.inl[100] == pytest.approx(0.5, abs=tolerance)
    assert result.inl[101] == pytest.approx(-0.5, abs=tolerance)
    assert (result.worst_dnl_code, result.worst_dnl) == (100, pytest.approx(-1.0, abs=tolerance))


# ------------------------------------------------------------------------------
# Worst value
# ------------------------------------------------------------------------------

def test_worst_keeps_largest_magnitude_and_sign_in_both_orders():
    assert worst([0.1, -0.3, 0.2]) == (1, -0.3)
    assert worst([0.2, -0.3, 0.1]) == (1, -0.3)
    assert worst([0.3, -0.2]) == (0, 0.3)
    assert worst([-0.2, 0.3]) == (1, 0.3)
    assert worst([np.nan, -0.5, 0.4, np.nan]) == (1, -0.5)
    assert worst([np.nan, 0.4, -0.5, np.nan]) == (2, -0.5)


def test_worst_rejects_nothing_to_compare():
    with pytest.raises(MeasureError, match="no finite value"):
        worst([np.nan, np.nan])
    with pytest.raises(MeasureError, match="no finite value"):
        worst([])


# ------------------------------------------------------------------------------
# Truncated records
# ------------------------------------------------------------------------------

def test_rejections_are_waveform_errors():
    assert issubclass(MeasureError, WaveformError)


def test_short_sndr_record_is_truncated():
    with pytest.raises(MeasureError, match="truncated record: 4091 samples, not 4096"):
        sndr_db(ideal_codes()[:-5], CYCLES, length=LENGTH)
    with pytest.raises(MeasureError, match="record of 4096 samples, not 4000"):
        sndr_db(ideal_codes(), CYCLES, length=4000)
    with pytest.raises(MeasureError, match="truncated record: it holds no samples"):
        sndr_db([], CYCLES)


def test_short_histogram_is_truncated():
    codes = records.quantize(records.ramp(per_lsb=20), records.transitions())
    with pytest.raises(MeasureError, match=r"truncated record: 5200 samples, fewer than 8192 \(32 for each of 256 codes\)"):
        code_density(codes, stimulus="ramp")


# ------------------------------------------------------------------------------
# Garbled records
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_non_finite_samples_are_garbled(bad):
    codes = ideal_codes().astype(float)
    codes[[10, 20]] = bad
    with pytest.raises(MeasureError, match="garbled record: 2 samples are NaN or infinite"):
        sndr_db(codes, CYCLES)
    histogram = histogram_codes("ramp").astype(float)
    histogram[5] = bad
    with pytest.raises(MeasureError, match="garbled record: 1 samples are NaN or infinite"):
        code_density(histogram, stimulus="ramp")


def test_fractional_codes_are_garbled():
    codes = histogram_codes("ramp").astype(float)
    codes[100:103] += 0.5
    with pytest.raises(MeasureError, match="garbled record: 3 codes are not whole numbers"):
        code_density(codes, stimulus="ramp")


@pytest.mark.parametrize("bad", [256, -1, 1000])
def test_codes_out_of_range_are_garbled(bad):
    codes = histogram_codes("ramp")
    codes[7] = bad
    with pytest.raises(MeasureError, match="garbled record: 1 codes lie outside 0 to 255"):
        code_density(codes, stimulus="ramp")


def test_unknown_stimulus_is_garbled():
    with pytest.raises(MeasureError, match="unknown stimulus 'triangle', not ramp or sine"):
        code_density(histogram_codes("ramp"), stimulus="triangle")


def test_sine_short_of_the_end_codes_is_garbled():
    codes = records.quantize(records.sine(HISTOGRAM_LENGTH, HISTOGRAM_CYCLES, 120.0), records.transitions())
    with pytest.raises(MeasureError, match=r"the sine does not reach both end codes \(reaches neither\)"):
        code_density(codes, stimulus="sine")
    codes = records.quantize(records.sine(HISTOGRAM_LENGTH, HISTOGRAM_CYCLES, 128.0) - 2.0, records.transitions())
    with pytest.raises(MeasureError, match=r"the sine does not reach both end codes \(reaches \[0\]\)"):
        code_density(codes, stimulus="sine")


def test_ramp_short_of_the_end_codes_is_garbled():
    codes = histogram_codes("ramp")
    with pytest.raises(MeasureError, match=r"the ramp does not reach both end codes \(reaches \[0\]\)"):
        code_density(codes[codes < 200], stimulus="ramp")


def test_two_dimensional_record_is_garbled():
    with pytest.raises(MeasureError, match="garbled record: 2 dimensions"):
        sndr_db(ideal_codes().reshape(2, -1), CYCLES)


# ------------------------------------------------------------------------------
# Non-coherent records
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("length, cycles, factor", [(4096, 128, 128), (4096, 126, 2), (3072, 1023, 3)])
def test_cycles_sharing_a_factor_with_the_length_is_non_coherent(length, cycles, factor):
    with pytest.raises(MeasureError, match=f"cycles {cycles} and length {length} share the factor {factor}"):
        sndr_db(ideal_codes(length=length, cycles=cycles), cycles)


@pytest.mark.parametrize("cycles", [LENGTH // 2, LENGTH // 2 + 1, LENGTH])
def test_cycles_at_or_above_half_the_length_is_non_coherent(cycles):
    with pytest.raises(MeasureError, match=f"cycles {cycles} is at or above half the length 4096"):
        sndr_db(ideal_codes(), cycles)


@pytest.mark.parametrize("cycles, message", [(1, "no bin below the tone"), (0, "no bin below the tone"), (127.0, "not a whole number")])
def test_unusable_cycles_are_rejected(cycles, message):
    with pytest.raises(MeasureError, match=message):
        sndr_db(ideal_codes(), cycles)


@pytest.mark.parametrize("error", [0.02, 0.1, -0.1, 0.4])
def test_tone_off_its_bin_is_non_coherent(error):
    with pytest.raises(MeasureError, match="non-coherent record: .* dB leaks into both bins next to the tone"):
        sndr_db(ideal_codes(error=error), CYCLES)


def test_harmonic_folding_next_to_the_tone_is_not_leakage():
    # The second harmonic of 21 periods in 64 samples folds to bin 22.
    times = np.arange(64)
    record = np.sin(2 * np.pi * 21 * times / 64) + 0.03 * np.sin(2 * np.pi * 42 * times / 64)
    assert sndr_db(record, 21) == pytest.approx(-20 * math.log10(0.03), abs=1e-9)


def test_tone_in_another_bin_is_non_coherent():
    with pytest.raises(MeasureError, match="non-coherent record: the tone lies in bin 131, not in bin 127"):
        sndr_db(ideal_codes(cycles=131), CYCLES)


@pytest.mark.parametrize("length, cycles", [(64, 5), (128, 13), (256, 31), (1024, 127), (4096, 1021), (8192, 3)])
@pytest.mark.parametrize("dbfs", [0.0, -1.0, -6.0])
def test_coherent_quantized_records_pass_the_leakage_limit(length, cycles, dbfs):
    codes = ideal_codes(dbfs=dbfs, length=length, cycles=cycles)
    assert 40 < sndr_db(codes, cycles, length=length) < 52
