"""Known answers for the error and noise model."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))

import agreement  # noqa: E402
import blocks  # noqa: E402
import spice_io  # noqa: E402
import thermal_model as model  # noqa: E402

TOP, BOTTOM = 0.8508, 0.4008
LSB = (TOP - BOTTOM) / 256
GRID = np.round(np.arange(-40.0, 125.0001, 0.1), 6)


def linear_converter(offset_lsb):
    """VBE falling by exactly one LSB per C, continuous code T + offset_lsb."""
    vbe = lambda t: TOP - (np.asarray(t, dtype=float) + offset_lsb) * LSB
    return model.Converter(vbe, model.constant(TOP), model.constant(BOTTOM), model.constant(0.0))


def synthetic_vbe(temp_c, vg0=1.17, vbe0=0.65, eta=3.6, reference_k=model.REFERENCE_K):
    temp_k = np.asarray(temp_c, dtype=float) + model.KELVIN
    ratio = temp_k / reference_k
    return (vg0 * (1 - ratio) + vbe0 * ratio
            - (eta - 1) * model.BOLTZMANN * temp_k / model.CHARGE * np.log(ratio))


# worst of a set

@pytest.mark.parametrize("values, index, value", [
    ([1.0, -3.0], 1, -3.0),
    ([-3.0, 1.0], 0, -3.0),
    ([2.0, -1.0], 0, 2.0),
    ([-1.0, 2.0], 1, 2.0),
])
def test_worst_picks_largest_magnitude_in_both_orders(values, index, value):
    assert model.worst(values) == (index, value)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_of_bad_set_raises(values):
    with pytest.raises(ValueError):
        model.worst(values)


@pytest.mark.parametrize("model_code, transistor_code", [(3, 5), (5, 3)])
def test_code_error_is_absolute_in_both_orders(model_code, transistor_code):
    assert model.code_error(model_code, transistor_code) == 2


# VBE fit

def test_fit_recovers_known_vg0_and_eta():
    temps = np.arange(-40.0, 126.0, 15.0)
    fit = model.fit_vbe(temps, synthetic_vbe(temps))
    assert fit.vg0 == pytest.approx(1.17, abs=1e-9)
    assert fit.vbe0 == pytest.approx(0.65, abs=1e-9)
    assert fit.eta == pytest.approx(3.6, abs=1e-7)
    assert fit.residual_worst_mv < 1e-9


def test_fit_slope_is_the_derivative():
    temps = np.arange(-40.0, 126.0, 15.0)
    fit = model.fit_vbe(temps, synthetic_vbe(temps))
    numeric = (fit.vbe(50.001) - fit.vbe(49.999)) / 0.002 * 1e3
    assert fit.slope_mv_per_c(50.0) == pytest.approx(numeric, rel=1e-6)
    assert fit.slope_mv_per_c(50.0) < 0


@pytest.mark.parametrize("bumped, sign", [(5, 1.0), (6, -1.0)])
def test_fit_residual_reports_the_worst_point(bumped, sign):
    temps = np.arange(-40.0, 126.0, 15.0)
    vbe = synthetic_vbe(temps)
    vbe[bumped] += sign * 1e-3
    fit = model.fit_vbe(temps, vbe)
    residual_mv = (vbe - fit.vbe(temps)) * 1e3
    assert fit.residual_worst_mv == pytest.approx(abs(residual_mv[bumped]))
    assert 0.7 < fit.residual_worst_mv < 0.9
    assert fit.residual_rms_mv < fit.residual_worst_mv


def test_fit_refuses_bad_data():
    temps = np.arange(-40.0, 126.0, 15.0)
    vbe = synthetic_vbe(temps)
    vbe[3] = np.nan
    with pytest.raises(ValueError):
        model.fit_vbe(temps, vbe)
    with pytest.raises(ValueError):
        model.fit_vbe(temps[:3], vbe[:3])


# quantiser and string

def test_ideal_string_matches_floor_and_clips():
    levels = TOP - (np.array([-3.0, 0.4, 1.6, 100.5, 254.2, 255.7, 300.0])) * LSB
    codes = model.quantise(levels, TOP, BOTTOM)
    assert list(codes) == [0, 0, 1, 100, 254, 255, 255]


def test_comparator_offset_lowers_the_code():
    level = TOP - 100.5 * LSB
    assert model.quantise(level, TOP, BOTTOM) == 100
    assert model.quantise(level + 2 * LSB, TOP, BOTTOM) == 98


def test_converter_subtracts_the_offset_and_centres_the_reading():
    vbe = lambda t: TOP - (np.asarray(t, dtype=float) + 50.35) * LSB
    clean = model.Converter(vbe, model.constant(TOP), model.constant(BOTTOM), model.constant(0.0))
    offset = model.Converter(vbe, model.constant(TOP), model.constant(BOTTOM),
                             model.constant(2 * LSB))
    assert clean.code(20.0) == 70
    assert offset.code(20.0) == 68
    assert clean.reading(20.0) == 70.5
    assert clean.continuous_reading(20.0) == pytest.approx(70.35)


def test_ideal_string_has_zero_inl_and_no_draw():
    taps = TOP - np.arange(257) * LSB
    assert np.max(np.abs(model.string_inl(taps))) < 1e-9
    with pytest.raises(ValueError):
        model.drawn_inl(taps)


def test_inl_of_a_low_tap_moves_the_code():
    taps = TOP - np.arange(257) * LSB
    taps[100] -= 0.6 * LSB
    inl = model.drawn_inl(taps)
    assert inl[100] == pytest.approx(0.6, abs=1e-9)
    assert np.max(np.abs(np.delete(inl, 100))) < 1e-9
    assert model.quantise(TOP - 100.3 * LSB, TOP, BOTTOM) == 100
    assert model.quantise(TOP - 100.3 * LSB, TOP, BOTTOM, inl) == 99


@pytest.mark.parametrize("taps", [np.linspace(TOP, BOTTOM, 256), np.linspace(BOTTOM, TOP, 257)])
def test_string_inl_refuses_bad_taps(taps):
    with pytest.raises(ValueError):
        model.string_inl(taps)


def test_inverted_window_raises():
    with pytest.raises(ValueError):
        model.quantise(0.6, BOTTOM, TOP)


def test_window_of_the_reference():
    assert model.ideal_top(0.9) == pytest.approx(0.8508, abs=1e-4)
    assert model.ideal_bottom(0.9) == pytest.approx(0.4008, abs=1e-4)


@pytest.mark.parametrize("position", [-0.5, 256.0, 300.0])
def test_agreement_refuses_a_level_outside_the_window(position):
    with pytest.raises(RuntimeError):
        agreement.inside_window("model", position)


@pytest.mark.parametrize("position", [0.0, 127.4, 255.9])
def test_agreement_takes_a_level_inside_the_window(position):
    agreement.inside_window("model", position)


# two-point trim

def test_linear_vbe_trims_to_zero_on_the_continuous_reading():
    error = model.continuous_trimmed_error(linear_converter(50.35), GRID)
    assert np.max(np.abs(error)) < 1e-9


def test_linear_vbe_trims_within_quantisation_on_codes():
    # The code is floor(T + 50.35) and both trim readings sit 0.15 LSB above
    # their temperatures, so the error is floor(T + 0.35) - T, worst -0.6 C.
    errors = model.trimmed_errors(linear_converter(50.35), GRID, 0.0)
    index, value = model.worst(errors.uncorrected_c)
    assert value == pytest.approx(-0.6, abs=1e-9)
    assert errors.worst_uncorrected_c == pytest.approx(0.6, abs=1e-9)
    assert np.array_equal(errors.corrected_c, errors.uncorrected_c)


def test_trim_reads_temperature_from_codes():
    trim = model.two_point_trim(lambda t: 2.0 * t + 100.0)
    assert trim.temperature(2.0 * 40.0 + 100.0) == pytest.approx(40.0)
    assert trim.temperature(100.0) == pytest.approx(0.0)


def test_curvature_correction_removes_a_known_bow():
    bow = 4e-4
    temps = np.linspace(-40.0, 125.0, 166)
    error = bow * (temps - model.TRIM_LOW_C) * (temps - model.TRIM_HIGH_C)
    assert model.curvature_coefficient(temps, error) == pytest.approx(bow, rel=1e-12)
    read = temps + error
    residual = model.corrected(read, bow) - temps
    assert np.max(np.abs(residual)) < 0.1 * np.max(np.abs(error))


# R10 on the kit-derived curve

def kit_fit():
    data = spice_io.read_csv(CASES / "vbe_tt_sweep.csv", ["temp_c", "vbe_mv"])
    return model.fit_vbe(data["temp_c"], data["vbe_mv"] * 1e-3)


def test_kit_curve_gives_the_committed_curvature():
    fit = kit_fit()
    assert fit.residual_worst_mv < 0.1
    assert model.kit_curvature(fit, GRID) == pytest.approx(model.CURVATURE_PER_C, rel=0.03)


@pytest.mark.xfail(strict=True, reason="listed miss: two-point trim alone reads 1.92 C worst on the "
                                       "tt curve, under the 2 C that the bow and quantisation "
                                       "were expected to exceed")
def test_kit_curve_two_point_trim_alone_exceeds_2c():
    errors = model.trimmed_errors(model.ideal_converter(kit_fit().vbe), GRID, model.CURVATURE_PER_C)
    print("two-point trim alone, worst", errors.worst_uncorrected_c, "C")
    assert errors.worst_uncorrected_c > 2.0


def test_kit_curve_corrected_within_1p3c():
    errors = model.trimmed_errors(model.ideal_converter(kit_fit().vbe), GRID, model.CURVATURE_PER_C)
    print("corrected, worst", errors.worst_corrected_c, "C")
    assert errors.worst_corrected_c <= 1.3
    assert errors.worst_corrected_c < errors.worst_uncorrected_c


# reading noise

def test_noise_sums_in_power():
    assert model.summed_noise_mv({"a": 0.3, "b": 0.4, "c": 1.2}) == pytest.approx(1.3)
    assert model.reading_noise_c({"a": 3.0, "b": 4.0}, -2.0) == pytest.approx(2.5)
    assert model.reading_noise_c({"a": 3.0, "b": 4.0}, 2.0) == pytest.approx(2.5)


@pytest.mark.parametrize("parts, slope", [({"a": -1.0}, 2.0), ({}, 2.0), ({"a": 1.0}, 0.0),
                                          ({"a": float("nan")}, 2.0)])
def test_bad_noise_input_raises(parts, slope):
    with pytest.raises(ValueError):
        model.reading_noise_c(parts, slope)


# interpolation

def test_interpolation_through_three_points():
    line = model.interpolated([-40.0, 40.0, 125.0], [1.0, 2.0, 5.0])
    assert line(40.0) == pytest.approx(2.0)
    assert line(125.0) == pytest.approx(5.0)
    assert model.interpolated([10.0], [3.0])(99.0) == pytest.approx(3.0)


# input files

@pytest.mark.parametrize("name", ["vbe_missing_column.csv", "vbe_non_numeric.csv", "vbe_empty.csv"])
def test_garbled_csv_raises(name):
    with pytest.raises(ValueError):
        spice_io.read_csv(CASES / name, ["temp_c", "vbe_mv"])


# ngspice output

def test_parser_reads_the_converter_log():
    log = (CASES / "converter.log").read_text()
    levels = [spice_io.figure(log, f"bit_{i}") for i in range(8)]
    assert blocks.code_from_levels(levels) == 188
    assert spice_io.figure(log, "vbe_conversion") == pytest.approx(0.5198106)
    assert spice_io.figure(log, "done_at") == pytest.approx(13.5051e-6)
    spice_io.check_log(log)


def test_parser_ignores_lines_that_are_not_figures():
    log = "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\nx = 2\n"
    assert spice_io.figures(log) == {"x": 2.0}
    with pytest.raises(spice_io.SimulationError):
        spice_io.figure(log, "TEMP")


def test_log_without_the_figure_raises():
    log = (CASES / "converter_without_vbe.log").read_text()
    with pytest.raises(spice_io.SimulationError):
        spice_io.figure(log, "vbe_conversion")


def test_aborted_log_raises():
    with pytest.raises(spice_io.SimulationError):
        spice_io.check_log((CASES / "converter_aborted.log").read_text())


def test_non_finite_figure_raises():
    log = (CASES / "trip_nan.log").read_text()
    assert spice_io.figure(log, "usable") == 1.0
    with pytest.raises(spice_io.SimulationError):
        spice_io.figure(log, "offset_v")


def test_code_bits_in_order_and_settled():
    assert blocks.code_from_levels([1, 0, 0, 0, 0, 0, 0, 1]) == 129
    assert blocks.code_from_levels([0, 1, 1, 1, 1, 1, 1, 0]) == 126
    with pytest.raises(spice_io.SimulationError):
        blocks.code_from_levels([1, 0, 0.5, 0, 0, 0, 0, 1])
    with pytest.raises(spice_io.SimulationError):
        blocks.code_from_levels([1, 0, 0, 0])
