"""Known answers for the benches' own measurements."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
FIGURE = re.compile(r"^([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$")
TOP, BOTTOM = 0.8508, 0.4008
LSB = (TOP - BOTTOM) / 256


def run_deck(tmp_path, name, text):
    """Run one deck in ngspice and return its figures and log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / f"{name}.sp"
    deck.write_text(text.replace("$ROOT", str(ROOT)))
    print("running: ngspice -b", deck)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path)
    log = result.stdout + result.stderr
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, log, result.returncode


def failed(log, returncode, figure, figures):
    """A measurement fails when ngspice reports an error or the figure is missing."""
    error = re.search(r"(?<![_a-z])(error|failed)(?![_a-z])|no such vector", log,
                      re.IGNORECASE) is not None
    return returncode != 0 or error or figure not in figures


def case(name):
    return (CASES / name).read_text()


def bits(code, prefix, level=1.0):
    """DC sources that set a code on nodes prefix0 to prefix7."""
    return "\n".join(f"Vbit_{prefix}{i} {prefix}{i} 0 {level * ((code >> i) & 1)}"
                     for i in range(8))


def code_sources(prefix, times_codes):
    """PWL sources that step a code on nodes prefix0 to prefix7 at the given times."""
    lines = []
    for i in range(8):
        points = []
        for start, code in times_codes:
            value = (code >> i) & 1
            points += [f"{start}", f"{value}"]
        lines.append(f"Vbit_{prefix}{i} {prefix}{i} 0 PWL({' '.join(points)})")
    return "\n".join(lines)


# end-fit INL

def taps_deck(deviations, missing=None):
    """A string of ideal taps with the given deviations in LSB."""
    lines = [".subckt ideal_taps"]
    for k in range(257):
        if k == missing:
            continue
        value = TOP - k * LSB + deviations.get(k, 0.0) * LSB
        lines.append(f"Vtap{k} tap{k} 0 {value:.9f}")
    lines.append(".ends")
    return case("inl.sp").replace("* taps\n", "\n".join(lines) + "\n")


def test_inl_of_ideal_string_is_zero(tmp_path):
    figures, log, code = run_deck(tmp_path, "inl_ideal", taps_deck({}))
    assert not failed(log, code, "inl_lsb", figures), log
    assert figures["inl_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["lsb_mv"] == pytest.approx(LSB * 1e3, rel=1e-5)


@pytest.mark.parametrize("deviations, worst, tap", [
    ({10: -0.2, 200: 0.3}, 0.3, 200),
    ({10: -0.3, 200: 0.2}, 0.3, 10),
])
def test_inl_picks_the_worst_tap(tmp_path, deviations, worst, tap):
    figures, log, code = run_deck(tmp_path, "inl_worst", taps_deck(deviations))
    assert not failed(log, code, "inl_lsb", figures), log
    assert figures["inl_lsb"] == pytest.approx(worst, abs=1e-4)
    assert figures["worst_tap"] == tap


def test_inl_fails_on_a_missing_tap(tmp_path):
    figures, log, code = run_deck(tmp_path, "inl_missing", taps_deck({}, missing=77))
    assert failed(log, code, "inl_lsb", figures)


# DAC settling

def settling_deck(ramps, miss_mv=0.0):
    """vdac ramps linearly from 10 mV off each tap onto it, over the given times in ns."""
    targets = [(1e-6, 64), (3e-6, 128), (4e-6, 192)]
    points = ["0", f"{TOP - 128 * LSB:.9f}"]
    for (start, tap), ramp in zip(targets, ramps):
        level = TOP - tap * LSB + miss_mv * 1e-3
        points += [f"{start + 1e-12:.12e}", f"{level + 0.01:.9f}",
                   f"{start + ramp * 1e-9:.12e}", f"{level:.9f}"]
        end = {1e-6: 3e-6, 3e-6: 4e-6, 4e-6: 5e-6}[start]
        points += [f"{end:.12e}", f"{level:.9f}"]
    source = f"Vdac vdac 0 PWL({' '.join(points)})"
    return case("settling.sp").replace("* vdac\n", source + "\n")


@pytest.mark.parametrize("ramps, worst", [
    ((200, 300, 100), 300 * (1 - 0.044)),
    ((100, 200, 300), 300 * (1 - 0.044)),
    ((300, 100, 200), 300 * (1 - 0.044)),
])
def test_settling_is_the_last_exit_from_a_quarter_lsb(tmp_path, ramps, worst):
    figures, log, code = run_deck(tmp_path, "settling", settling_deck(ramps))
    assert not failed(log, code, "settle_ns", figures), log
    assert figures["settle_ns"] == pytest.approx(worst, abs=1.0)
    assert figures["settle_128_64_ns"] == pytest.approx(ramps[0] * (1 - 0.044), abs=1.0)


def test_settling_off_the_tap_counts_as_never_settled(tmp_path):
    figures, log, code = run_deck(tmp_path, "settling_miss", settling_deck((100, 100, 100), 1.0))
    assert figures["settle_ns"] == 1000
    assert figures["tap_miss_mv"] == pytest.approx(1.0, abs=0.01)


def test_settling_fails_without_vdac(tmp_path):
    figures, log, code = run_deck(tmp_path, "settling_none", case("settling.sp"))
    assert failed(log, code, "settle_ns", figures)


# comparator delay and recovery

def comparator_deck(rise_ns, fall_ns, recover_rise_ns, recover_fall_ns):
    """comp crosses mid-supply the given times after the middle of each input edge."""
    edges = [(1.0025e-6, rise_ns, 1.8), (2.0025e-6, fall_ns, 0.0),
             (4.0025e-6, recover_rise_ns, 1.8), (6.0025e-6, recover_fall_ns, 0.0)]
    points = ["0", "0"]
    level = 0.0
    for middle, delay, target in edges:
        cross = middle + delay * 1e-9
        # a 2 ns linear edge centred on the crossing
        points += [f"{cross - 1e-9:.12e}", f"{level}", f"{cross + 1e-9:.12e}", f"{target}"]
        level = target
    source = f"Vcomp comp 0 PWL({' '.join(points)})"
    return case("comparator.sp").replace("* comp\n", source + "\n").replace("HALF", "0.9")


@pytest.mark.parametrize("times, delay, recovery", [
    ((150, 120, 400, 300), 150, 400),
    ((120, 150, 300, 400), 150, 400),
])
def test_delay_and_recovery_take_the_slower_edge(tmp_path, times, delay, recovery):
    figures, log, code = run_deck(tmp_path, "comparator", comparator_deck(*times))
    assert not failed(log, code, "delay_ns", figures), log
    assert figures["delay_ns"] == pytest.approx(delay, abs=0.5)
    assert figures["recovery_ns"] == pytest.approx(recovery, abs=0.5)


def test_delay_fails_when_comp_never_rises(tmp_path):
    deck = case("comparator.sp").replace("* comp\n", "Vcomp comp 0 0\n").replace("HALF", "0.9")
    figures, log, code = run_deck(tmp_path, "comparator_stuck", deck)
    assert failed(log, code, "delay_ns", figures)


# trip search

@pytest.mark.parametrize("offset_mv", [1.234, -0.77, 12.5])
def test_trip_search_finds_a_known_offset(tmp_path, offset_mv):
    deck = case("trip_search.sp").replace("OFFSET", f"{offset_mv}m")
    figures, log, code = run_deck(tmp_path, "trip", deck)
    assert not failed(log, code, "offset_mv", figures), log
    assert figures["offset_mv"] == pytest.approx(offset_mv, abs=0.002)


def test_trip_search_refuses_a_trip_outside_its_bracket(tmp_path):
    deck = case("trip_search.sp").replace("OFFSET", "40m")
    figures, log, code = run_deck(tmp_path, "trip_outside", deck)
    assert failed(log, code, "offset_mv", figures)


# conversion figures

def tap_sources(top=TOP, bottom=BOTTOM):
    """Window taps, each a level or a PWL text, referred to the subcircuit's vss."""
    def source(name, level):
        value = level if isinstance(level, str) else f"{level:.9f}"
        return f"V{name} {name} vss {value}"
    return source("tap0", top) + "\n" + source("tap256", bottom)


def conversion_deck(first, second, vbe=0.6, kick_mv=5.0, return_ns=100.0, taps=None):
    """Two known codes, a fixed window and one vbe kick at the 22.5 us edge."""
    kick = vbe - kick_mv * 1e-3
    vbe_source = (f"Vvbe vbe vss PWL(0 {vbe} 22.5u {vbe} 22.501u {kick} "
                  f"{22.501e-6 + return_ns * 1e-9:.12e} {vbe})")
    codes = code_sources("code", [(0, 0), ("13.9u", 0), ("13.901u", first),
                                  ("23.9u", first), ("23.901u", second)])
    deck = case("conversion.sp")
    deck = deck.replace("* vbe\n", vbe_source + "\n").replace("* codes\n", codes + "\n")
    deck = deck.replace("* taps\n", (taps or tap_sources()) + "\n")
    return deck


def expected_error(first, second, vbe, kick_mv, return_ns):
    # the kick's triangle lowers the second window's mean
    vbe_second = vbe - kick_mv * 1e-3 * return_ns * 1e-9 / 2 / 9e-6
    errors = [abs(first + 0.5 - (TOP - vbe) / LSB), abs(second + 0.5 - (TOP - vbe_second) / LSB)]
    return max(errors)


@pytest.mark.parametrize("first, second", [(142, 143), (143, 142)])
def test_conversion_error_against_the_ideal_quantiser(tmp_path, first, second):
    figures, log, code = run_deck(tmp_path, "conversion", conversion_deck(first, second))
    assert not failed(log, code, "code_error_lsb", figures), log
    assert figures["code_first"] == first
    assert figures["code_second"] == second
    assert figures["code_error_lsb"] == pytest.approx(
        expected_error(first, second, 0.6, 5.0, 100.0), abs=1e-3)
    assert figures["lsb_mv"] == pytest.approx(LSB * 1e3, rel=1e-5)


def test_conversion_currents_kick_and_return(tmp_path):
    figures, log, code = run_deck(tmp_path, "conversion_kick", conversion_deck(142, 142))
    assert not failed(log, code, "vbe_return_ns", figures), log
    # 1.795 V across 18 kohm and 36 kohm
    assert figures["analog_ua"] == pytest.approx(1.795 / 18e3 * 1e6, rel=1e-3)
    assert figures["driver_ua"] == pytest.approx(1.795 / 36e3 * 1e6, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(1.795 / 12e3 * 1e6, rel=1e-3)
    assert figures["vbe_kick_mv"] == pytest.approx(5.0, abs=0.01)
    # the kick starts 1 ns after the edge
    quarter = LSB / 4 * 1e3
    assert figures["vbe_return_ns"] == pytest.approx(1.0 + 100.0 * (1 - quarter / 5.0), abs=1.0)


def test_window_is_the_mean_of_each_end_tap_above_vss(tmp_path):
    # the top tap spends half the window at each level
    taps = tap_sources("PWL(0 0.8498 14u 0.8498 14.000001u 0.8522)", 0.4012)
    figures, log, code = run_deck(tmp_path, "conversion_window",
                                  conversion_deck(142, 142, taps=taps))
    assert not failed(log, code, "window_top_v", figures), log
    assert figures["window_top_v"] == pytest.approx(0.8510, abs=2e-6)
    assert figures["window_bottom_v"] == pytest.approx(0.4012, abs=2e-6)


def test_window_fails_without_the_bottom_tap(tmp_path):
    deck = conversion_deck(142, 142, taps=tap_sources().splitlines()[0])
    figures, log, code = run_deck(tmp_path, "conversion_no_bottom", deck)
    assert failed(log, code, "window_bottom_v", figures)


def test_conversion_fails_without_done(tmp_path):
    deck = conversion_deck(142, 143).replace("Vdone done", "* Vdone done")
    figures, log, code = run_deck(tmp_path, "conversion_no_done", deck)
    assert failed(log, code, "code_error_lsb", figures)


# code shift after a supply step

def code_shift_deck(after, vbe="0.6", taps=None):
    """Code 107 before the step and the given codes after it."""
    codes = code_sources("code", [(0, 0), ("13.9u", 0), ("13.901u", 107),
                                  ("23.9u", 107), ("23.901u", after[0]),
                                  ("33.9u", after[0]), ("33.901u", after[1]),
                                  ("43.9u", after[1]), ("43.901u", after[2])])
    deck = case("code_shift.sp").replace("* codes\n", codes + "\n")
    deck = deck.replace("* vbe\n", f"Vvbe vbe vss {vbe}\n")
    return deck.replace("* taps\n", (taps or tap_sources()) + "\n")


@pytest.mark.parametrize("after, shift", [((106, 109, 108), 2), ((109, 106, 107), 2),
                                          ((107, 108, 104), 3), ((107, 107, 107), 0)])
def test_code_shift_is_the_largest_move(tmp_path, after, shift):
    figures, log, code = run_deck(tmp_path, "code_shift", code_shift_deck(after))
    assert not failed(log, code, "code_shift_lsb", figures), log
    assert figures["code_shift_lsb"] == shift
    assert figures["code_before"] == 107


def test_code_shift_ideal_codes_and_supply_levels(tmp_path):
    # vbe drops 10 mV, the top tap rises 0.8 mV and the bottom tap falls 0.4 mV
    vbe = "PWL(0 0.6 25u 0.6 25.001u 0.59)"
    taps = tap_sources("PWL(0 0.8508 25u 0.8508 25.001u 0.8516)",
                       "PWL(0 0.4008 25u 0.4008 25.001u 0.4004)")
    figures, log, code = run_deck(tmp_path, "code_shift_ideal",
                                  code_shift_deck((107, 107, 107), vbe, taps))
    assert not failed(log, code, "ideal_after", figures), log
    assert figures["ideal_before"] == pytest.approx(256 * (TOP - 0.6) / (TOP - BOTTOM), abs=1e-3)
    assert figures["ideal_after"] == pytest.approx(
        256 * (0.8516 - 0.59) / (0.8516 - 0.4004), abs=1e-3)
    assert figures["vbe_shift_mv"] == pytest.approx(-10.0, abs=1e-3)
    assert figures["supply_before_v"] == pytest.approx(1.89, abs=1e-6)
    assert figures["supply_after_v"] == pytest.approx(1.71, abs=1e-6)


def test_code_shift_fails_without_the_taps(tmp_path):
    deck = code_shift_deck((107, 107, 107)).replace("Xdac vss window", "* Xdac vss window")
    figures, log, code = run_deck(tmp_path, "code_shift_no_taps", deck)
    assert failed(log, code, "ideal_after", figures)


# supply rejection

# ngspice spreads the points of "ac dec 20 10k 30meg" evenly up to 30 MHz,
# 70 of them, so they fall off the decades.
SWEEP = [1e4 * 3000 ** (n / 69) for n in range(70)]


def resonance(hertz, peak, height, quality):
    return height / abs(complex(1, quality * (hertz / peak - peak / hertz)))


def rejection_deck(peaks, ground_share=0.5):
    """Input-referred supply transfer as a sum of resonances (hertz, height, quality)."""
    lines = [f"let ratio = ratio + {height} / (1 + j({quality} * (freq_hz / {hertz} - {hertz} / freq_hz)))"
             for hertz, height, quality in peaks]
    deck = case("rejection.sp").replace("* transfers\n", "\n".join(lines) + "\n")
    return deck.replace("GROUND", str(ground_share))


def decibels(ratio):
    return 20 * math.log10(ratio)


@pytest.mark.parametrize("heights, worst_index", [((0.02, 0.05), 40), ((0.05, 0.02), 20)])
def test_rejection_takes_the_worst_in_band(tmp_path, heights, worst_index):
    # a larger resonance at 10.6 MHz lies outside the band
    peaks = ((SWEEP[20], heights[0], 10), (SWEEP[40], heights[1], 10), (SWEEP[60], 0.2, 10))
    figures, log, code = run_deck(tmp_path, "rejection", rejection_deck(peaks))
    assert not failed(log, code, "ripple_rejection_db", figures), log
    assert figures["ripple_rejection_db"] == pytest.approx(decibels(0.05), abs=0.05)
    assert figures["worst_khz"] == pytest.approx(SWEEP[worst_index] / 1e3, rel=1e-3)
    assert figures["rejection_wide_db"] == pytest.approx(decibels(0.2), abs=0.05)
    assert figures["wide_worst_khz"] == pytest.approx(SWEEP[60] / 1e3, rel=1e-3)
    assert figures["vss_rejection_db"] == pytest.approx(decibels(0.025), abs=0.05)
    assert figures["vss_worst_khz"] == pytest.approx(SWEEP[worst_index] / 1e3, rel=1e-3)


def test_rejection_reads_the_band_edge(tmp_path):
    # a broad resonance at 10.6 MHz still rises at 2 MHz, between two points
    peaks = ((SWEEP[60], 0.2, 1),)
    figures, log, code = run_deck(tmp_path, "rejection_edge", rejection_deck(peaks))
    assert not failed(log, code, "ripple_rejection_db", figures), log
    assert figures["ripple_rejection_db"] == pytest.approx(
        decibels(resonance(2e6, *peaks[0])), abs=0.1)
    assert figures["worst_khz"] == 2000
    assert figures["rejection_1mhz_db"] == pytest.approx(
        decibels(resonance(1e6, *peaks[0])), abs=0.1)


def test_rejection_fails_without_the_input_transfer(tmp_path):
    deck = rejection_deck(((SWEEP[40], 0.05, 10),)).replace("let input_gain", "* let input_gain")
    figures, log, code = run_deck(tmp_path, "rejection_no_input", deck)
    assert failed(log, code, "ripple_rejection_db", figures)


# codes under supply ripple

def ripple_codes_deck(ripple, vbe="PWL(0 0.6 13u 0.6 13.001u 0.59)"):
    """Code 107 clean, then the two ripple codes; vbe falls 10 mV once the clean conversion ends."""
    codes = code_sources("code", [(0, 0), ("13.9u", 0), ("13.901u", 107),
                                  ("23.9u", 107), ("23.901u", ripple[0]),
                                  ("33.9u", ripple[0]), ("33.901u", ripple[1])])
    deck = case("ripple_codes.sp").replace("* codes\n", codes + "\n")
    deck = deck.replace("* vbe\n", f"Vvbe vbe vss {vbe}\n")
    return deck.replace("* taps\n", tap_sources() + "\n")


@pytest.mark.parametrize("ripple, shift", [((109, 105), 2), ((105, 110), 3), ((107, 107), 0)])
def test_ripple_code_shift_is_the_larger_move(tmp_path, ripple, shift):
    figures, log, code = run_deck(tmp_path, "ripple_codes", ripple_codes_deck(ripple))
    assert not failed(log, code, "code_shift_lsb", figures), log
    assert figures["code_shift_lsb"] == shift
    assert figures["code_clean"] == 107
    assert figures["code_ripple1"] == ripple[0]
    assert figures["code_ripple2"] == ripple[1]
    # the ideal code takes vbe from the clean conversion alone
    assert figures["ideal_code"] == pytest.approx(256 * (TOP - 0.6) / (TOP - BOTTOM), abs=1e-3)


def test_ripple_codes_fail_without_the_third_conversion(tmp_path):
    deck = ripple_codes_deck((107, 107)).replace("+ 33.9u 0 33.901u 1 34.4u 1 34.401u 0", "+ 34.4u 0")
    figures, log, code = run_deck(tmp_path, "ripple_codes_short", deck)
    assert failed(log, code, "code_shift_lsb", figures)
