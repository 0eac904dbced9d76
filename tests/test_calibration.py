# ----------------------------------------------------------------------
# test_calibration.py              calibration bench's own code
# ----------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from mespix import calibration, schedule
from mespix.calibration import CalibrationError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/calibration"
STEP = 1.0 / 7                       # V_func of one code


def boundaries(kind):
    return schedule.scale(kind, calibration.I_0, calibration.LEVELS)


def pixel_schedule(kind, capacitance, least=calibration.LEAD + calibration.DECISION):
    t_max = capacitance * (calibration.V_RESET - calibration.V_MIN) / calibration.I_0
    dt = t_max / calibration.STEPS
    return schedule.schedule(boundaries(kind), capacitance, calibration.V_RESET, calibration.V_MIN,
                             calibration.V_MAX, t_max, dt, calibration.DELTA_V,
                             schedule.process_times(calibration.LEVELS, dt, least))


# ----------------------------------------------------------------------
# Bins and codes
# ----------------------------------------------------------------------

def test_bin_middles_and_their_codes():
    currents = [8.0, 4.0, 2.0, 1.0, 0.5, 0.25, 0.125]
    found = calibration.pixels(currents)
    assert [pixel.code for pixel in found] == [7, 6, 5, 4, 3, 2, 1, 0, 0]
    assert found[0].current == 16.0                       # twice i_1
    assert found[1].current == pytest.approx(math.sqrt(8.0 * 4.0))
    assert found[6].current == pytest.approx(math.sqrt(0.25 * 0.125))
    assert found[7].current == 0.0625                     # half of i_7
    assert found[8].current == 0.0


@pytest.mark.parametrize("currents", [[0.125, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0], [8.0, 4.0, 4.0, 1.0, 0.5, 0.25, 0.125],
                                      [8.0, 4.0], []])
def test_boundaries_out_of_order_or_of_the_wrong_number_fail(currents):
    with pytest.raises(ValueError):
        calibration.pixels(currents)


@pytest.mark.parametrize("offset, errors", [(0.0, 0), (0.49 * STEP, 0), (-0.49 * STEP, 0), (0.51 * STEP, 1),
                                            (-0.51 * STEP, 1)])
def test_held_level_inside_and_outside_half_a_code(offset, errors):
    assert calibration.code_errors([3], [calibration.level(3) + offset], [1e-6]) == errors


@pytest.mark.parametrize("volts", [0.4 - 0.51 * STEP, 1.4 + 0.51 * STEP, math.nan, None])
def test_held_level_off_the_range_or_garbled_is_no_code(volts):
    assert calibration.held_code(volts) is None


def test_code_errors_count_wrong_codes_and_missing_trips():
    expected = [7, 0, 3]
    held = [calibration.level(7), calibration.level(0), calibration.level(3)]
    assert calibration.code_errors(expected, held, [1e-6, 2e-6, 3e-6]) == 0
    assert calibration.code_errors(expected, held, [1e-6, None, 3e-6]) == 1
    assert calibration.code_errors(expected, list(reversed(held)), [1e-6, 2e-6, 3e-6]) == 2
    assert calibration.code_errors(list(reversed(expected)), held, [1e-6, 2e-6, 3e-6]) == 2
    with pytest.raises(ValueError):
        calibration.code_errors(expected, held, [1e-6])


# ----------------------------------------------------------------------
# Ideal-comparator replay
# ----------------------------------------------------------------------

# C_PD of the extracted pixel at ff, tt and ss, and the specification's most
@pytest.mark.parametrize("capacitance", [131e-15, 150e-15, 169e-15, 180e-15])
@pytest.mark.parametrize("kind", schedule.SCALES)
def test_interval_timing_holds_every_code(kind, capacitance):
    result = pixel_schedule(kind, capacitance)
    bins = calibration.pixels(boundaries(kind))
    held = calibration.replay([pixel.current for pixel in bins], capacitance, result)
    assert held == [pixel.code for pixel in bins]


@pytest.mark.parametrize("kind", schedule.SCALES)
def test_stepping_only_at_t_k_gives_one_code_too_many(kind):
    result = pixel_schedule(kind, 150e-15)
    bins = calibration.pixels(boundaries(kind))
    held = calibration.replay([pixel.current for pixel in bins], 150e-15, result, from_interval_start=False)
    wrong = [(pixel.code, code) for pixel, code in zip(bins, held) if code != pixel.code]
    assert wrong and all(code == expected + 1 for expected, code in wrong)


def test_t_max_under_the_offset_hold_at_the_largest_c_pd():
    assert 180e-15 * (calibration.V_RESET - calibration.V_MIN) / calibration.I_0 < 150e-6


def test_staircase_applies_v_k_through_the_gain():
    result = pixel_schedule("linear", 150e-15)
    steps = calibration.staircase(result, calibration.Ladder.linear(-1.3))
    assert len(steps) == calibration.LEVELS
    assert steps[0][0] == 0.0 and steps[0][2] == pytest.approx(1.4)
    assert steps[-1][1] == pytest.approx(calibration.V_LINE + (1.4 - 0.4) / -1.3)
    assert steps[-1][2] == pytest.approx(0.4)
    with pytest.raises(CalibrationError):
        calibration.Ladder.linear(0.0)


def test_staircase_makes_up_the_charge_that_v_func_puts_on_pd():
    result = pixel_schedule("linear", 150e-15)
    plain = calibration.staircase(result, calibration.Ladder.linear(-1.3))
    coupled = calibration.staircase(result, calibration.Ladder.linear(-1.3), 0.2e-15)
    # interval 4 holds code 4, 3 codes or 0.4286 V below code 7: 0.0857 fC, 0.571 mV at 150 fF, lower
    lowered = (coupled[3][1] - plain[3][1]) * -1.3
    assert lowered == pytest.approx(-0.2e-15 * 3 / 7 / 150e-15, rel=1e-6)
    assert coupled[0][1] == plain[0][1]                     # code 7, V_func not moved yet
    assert coupled[-1][1] == plain[-1][1]                   # V_max trips every pixel left
    with pytest.raises(CalibrationError):
        calibration.staircase(result, calibration.Ladder.linear(-1.3), math.nan)


# ----------------------------------------------------------------------
# vramp ladder
# ----------------------------------------------------------------------

def test_ladder_steps_between_rungs_and_past_both_ends():
    rungs = calibration.Ladder((0.0, -0.1, -0.3), (0.4, 0.5, 0.8))
    assert rungs.step(0.4) == 0.0
    assert rungs.step(0.45) == pytest.approx(-0.05)
    assert rungs.step(0.6) == pytest.approx(-0.1 - 0.2 / 3)
    assert rungs.step(1.1) == pytest.approx(-0.5)           # past the top, on the last slope
    assert rungs.step(0.3) == pytest.approx(0.1)            # below V_min, on the first slope


@pytest.mark.parametrize("steps, levels", [((0.0,), (0.4,)), ((0.0, -0.1), (0.4, 0.5, 0.6)),
                                           ((0.0, -0.1, -0.2), (0.4, 0.6, 0.5)), ((0.0, -0.2, -0.1), (0.4, 0.5, 0.6)),
                                           ((0.0, math.nan), (0.4, 0.5)), ((0.0, -0.1), (0.4, None))])
def test_ladder_out_of_order_short_or_garbled_fails(steps, levels):
    with pytest.raises(CalibrationError):
        calibration.Ladder(steps, levels)


def curve_of(capacitance):
    return schedule.ChargeCurve([1.4, 0.4], [0.0, capacitance * 1.0])


def test_ladder_from_trips_worked_by_hand():
    # 150 fF at 10 nA: 1.5 us sooner is 15 fC less, 0.1 V above V_min, and 4.5 us is 0.3 V
    rungs = calibration.ladder([-0.1, -0.2], [10.5e-6, 7.5e-6], 12e-6, curve_of(150e-15), 10e-9, 2e-6)
    assert rungs.steps == (0.0, -0.1, -0.2)
    assert rungs.levels == pytest.approx((0.4, 0.5, 0.7))


def test_ladder_of_one_capacitor_and_a_linear_gain_agree():
    # trips of a pixel whose level moves by G dU, with G = -1.3
    trips = [12e-6 - 150e-15 * -1.3 * step / 10e-9 for step in (-0.1, -0.2, -0.4)]
    rungs = calibration.ladder([-0.1, -0.2, -0.4], trips, 12e-6, curve_of(150e-15), 10e-9, 2e-6)
    linear = calibration.Ladder.linear(-1.3)
    for volts in (0.4, 0.55, 0.93, 1.33, 1.4):
        assert rungs.step(volts) == pytest.approx(linear.step(volts))


@pytest.mark.parametrize("trips, t_plain", [([10.5e-6], 12e-6), ([10.5e-6, None], 12e-6), ([10.5e-6, 2.2e-6], 12e-6),
                                            ([10.5e-6, 8.5e-6], math.nan), ([8.5e-6, 10.5e-6], 12e-6)])
def test_ladder_trip_missing_at_the_step_or_out_of_order_fails(trips, t_plain):
    with pytest.raises(CalibrationError):
        calibration.ladder([-0.1, -0.2], trips, t_plain, curve_of(150e-15), 10e-9, 2e-6)


def test_ladder_trip_just_after_the_earliest_ramp_crossing_passes():
    start = 2e-6
    earliest = start + calibration.EARLIEST
    rungs = calibration.ladder([-0.1, -0.2], [10.5e-6, earliest + 1e-9], 12e-6, curve_of(150e-15), 10e-9, start)
    assert rungs.levels[-1] < 1.4
    with pytest.raises(CalibrationError):
        calibration.ladder([-0.1, -0.2], [10.5e-6, earliest - 1e-9], 12e-6, curve_of(150e-15), 10e-9, start)


# ----------------------------------------------------------------------
# Logs, headers and netlists
# ----------------------------------------------------------------------

def test_measures_read_each_name_once():
    log = "t_a                 =   2.71102e-06\nt_b = 1.7e-05 from= 0\nheld0 =  1.4012e+00\n"
    assert calibration.measures(log, ["t_a", "t_b", "held0"]) == {"t_a": 2.71102e-06, "t_b": 1.7e-05, "held0": 1.4012}


@pytest.mark.parametrize("log", ["t_b = 1.0\n", "t_a = 1.0\nt_a = 2.0\n", "t_a = failed\n", ""])
def test_missing_repeated_or_garbled_measure_fails(log):
    with pytest.raises(CalibrationError, match="t_a"):
        calibration.measures(log, ["t_a"])


def test_mim_constants_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.include {CASES / 'capacitors.spice'}\n.include {tmp_path / 'absent.spice'}\n")
    assert calibration.mim_constants(header) == (2.00e-15, 0.19e-15)
    header.write_text("* tt\n")
    with pytest.raises(CalibrationError, match="camimc"):
        calibration.mim_constants(header)


UNIT = 2.00e-15 * 9 + 0.19e-15 * 2 * 6          # one 3 um x 3 um unit


def test_coupling_of_the_extracted_pixel():
    parts = calibration.coupling(CASES / "flat.spice", 2.00e-15, 0.19e-15)
    assert parts["c_in"] == pytest.approx(2 * UNIT + 1e-15)
    assert parts["c_ramp"] == pytest.approx(2 * UNIT + 2e-15)
    gates = calibration.OXIDE * 1 * 0.5                   # the source's gate is on vbias, not x
    assert parts["c_x"] == pytest.approx(4 * UNIT + 3e-15 + 3e-15 + gates)


def test_feedthrough_of_the_extracted_pixel():
    # pd to vfunc 0.12 fF and hold to pd 0.08 fF; hold to vfunc is not counted
    assert calibration.feedthrough(CASES / "flat.spice") == pytest.approx(0.2e-15)


@pytest.mark.parametrize("name", ["hierarchy.spice", "no_capacitor.spice"])
def test_feedthrough_without_a_flat_pixel_or_its_wiring_fails(name):
    with pytest.raises(CalibrationError):
        calibration.feedthrough(CASES / name)


def test_coupling_of_the_schematic():
    parts = calibration.coupling(CASES / "hierarchy.spice", 2.00e-15, 0.19e-15)
    assert (parts["c_in"], parts["c_ramp"]) == pytest.approx((UNIT, UNIT))
    assert parts["c_x"] == pytest.approx(2 * UNIT + calibration.OXIDE * 0.5)


@pytest.mark.parametrize("name", ["no_capacitor.spice", "capacitors.spice"])
def test_netlist_without_c_in_or_pixel_fails(name):
    with pytest.raises(CalibrationError):
        calibration.coupling(CASES / name, 2.00e-15, 0.19e-15)


# ----------------------------------------------------------------------
# Dark current and charge curve
# ----------------------------------------------------------------------

def test_dark_current_worked_by_hand():
    # 1 mV of dark fall while the lit pixel falls 1 V: i_d = 10 nA 0.001 / 0.999
    assert calibration.dark_current(10e-9, 1e-3, 1.0) == pytest.approx(10.01001e-12, rel=1e-6)
    assert calibration.dark_current(10e-9, 0.0, 1.0) == 0.0


@pytest.mark.parametrize("fall, swing", [(1.0, 1.0), (1.0 + 1e-9, 1.0), (-1e-9, 1.0), (math.nan, 1.0), (None, 1.0),
                                         (1e-3, 0.0), (1e-3, -1.0)])
def test_dark_fall_as_far_as_the_lit_pixel_rising_or_garbled_fails(fall, swing):
    with pytest.raises(CalibrationError):
        calibration.dark_current(10e-9, fall, swing)


def test_dark_fall_just_inside_the_lit_pixel_passes():
    assert calibration.dark_current(10e-9, 1.0 - 1e-6, 1.0) > 0


def test_charge_curve_from_crossings_worked_by_hand():
    curve = calibration.charge_curve([1.35, 0.4], [3e-6, 17e-6], 2e-6, 10e-9)
    assert curve.charge_at(1.4) == 0.0
    assert curve.charge_at(1.35) * 1e15 == pytest.approx(10.0)
    assert curve.charge_at(0.4) * 1e15 == pytest.approx(150.0)
    assert curve.level_at(80e-15) == pytest.approx(0.875)


@pytest.mark.parametrize("levels, crossings", [([1.35, 0.4], [3e-6]), ([1.35, 0.4], [3e-6, None]),
                                               ([1.35, 0.4], [1e-6, 17e-6]), ([1.35, 0.4], [17e-6, 3e-6]),
                                               ([1.35, 0.4], [3e-6, math.inf]), ([1.35, 1.35], [3e-6, 17e-6])])
def test_charge_curve_missing_early_or_out_of_order_fails(levels, crossings):
    with pytest.raises(CalibrationError):
        calibration.charge_curve(levels, crossings, 2e-6, 10e-9)


def test_curve_levels_reach_from_near_v_reset_to_v_min():
    levels = calibration.curve_levels()
    assert levels[0] == pytest.approx(1.35) and levels[-1] == pytest.approx(calibration.V_MIN)
    assert len(levels) == 20


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def fake_logs(missing=None):
    """ngspice logs of a pixel at 152 fF with G -1.34 and J 0.31, every code held."""
    logs = {
        "measure": "t_a = 2.711e-06\nt_b = 1.7176e-05\nt_plain = 1.7189e-05\nt_step = 1.3119e-05\n"
                   "t_code = 1.7169e-05\nj_before = 1.3995\nj_after = 1.3375\ndark_fall = 5.0e-5\n",
        "pulse": "cpd_ff = 150.26\n",
    }
    # pd at 152 fF from V_reset at the start of integration, 2.015 us
    logs["measure"] += "".join(f"curve{index} = {2.015e-6 + 152e-15 * (1.4 - volts) / 10e-9}\n"
                               for index, volts in enumerate(calibration.curve_levels()))
    # ladder of G = -1.34 from the plain pixel's trip
    logs["measure"] += "".join(f"ladder{rung} = {1.7189e-05 - 152e-15 * 1.34 * 0.1 * rung / 10e-9}\n"
                               for rung in range(1, calibration.LADDER_COUNT + 1))
    scale = "".join(f"trip{index} = {20e-6 + index * 1e-6}\nheld{index} = {calibration.level(code)}\n"
                    for index, code in enumerate([7, 6, 5, 4, 3, 2, 1, 0, 0]))
    logs["linear"] = logs["log"] = scale
    if missing:
        logs["measure"] = logs["measure"].replace(missing, "other")
    return logs


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(f".include {CASES / 'capacitors.spice'}\n")
    return path


def test_command_figures_from_its_logs(monkeypatch, tmp_path, header):
    logs = fake_logs()
    monkeypatch.setattr(calibration, "run", lambda deck, folder, name: logs[name])
    figures = calibration.calibrate(header, CASES / "flat.spice", tmp_path, 1.8, ROOT)
    # dark pixel 50 uV down over 0.95 V: i_d = 10 nA 5.263e-5 / (1 - 5.263e-5)
    assert figures["dark_current_pa"] == pytest.approx(0.52634, rel=1e-4)
    total = 10e-9 + 0.52634e-12
    assert figures["cpd_ff"] == pytest.approx(total * (1.7176e-05 - 2.711e-06) / 0.95 * 1e15, rel=1e-6)
    assert figures["vramp_gain"] == pytest.approx(-total * (1.3119e-05 - 1.7189e-05) / (figures["cpd_ff"] * 1e-15 * -0.2))
    assert figures["vramp_jump"] == pytest.approx((1.3375 - 1.3995) / -0.2)
    assert figures["cpd_ratio"] == pytest.approx(figures["cpd_ff"] / 150.26)
    # 20 ns sooner at 10 nA over 1 V of V_func, against 0.2 fF of wiring
    assert figures["vfunc_coupling_ff"] == pytest.approx(0.2, rel=1e-3)
    assert figures["coupling_ratio"] == pytest.approx(1.0, rel=1e-3)
    assert figures["linear_code_errors"] == figures["log_code_errors"] == 0


def test_command_passes_the_dark_current_and_the_curve_to_the_schedule(monkeypatch, tmp_path, header):
    monkeypatch.setattr(calibration, "run", lambda deck, folder, name: fake_logs()[name])
    seen = []
    original = calibration.schedule.schedule

    def spy(*arguments, **keywords):
        seen.append(keywords)
        return original(*arguments, **keywords)

    monkeypatch.setattr(calibration.schedule, "schedule", spy)
    calibration.calibrate(header, CASES / "flat.spice", tmp_path, 1.8, ROOT)
    assert len(seen) == 2
    for keywords in seen:
        assert keywords["dark_current"] == pytest.approx(0.52634e-12, rel=1e-4)
        assert keywords["charge"].charge_at(0.4) * 1e15 == pytest.approx(152.0 * (1 + 0.52634e-12 / 10e-9), rel=1e-6)


def test_pixel_without_a_trip_is_a_code_error(monkeypatch, tmp_path, header):
    logs = fake_logs()
    logs["log"] = logs["log"].replace("trip3 =", "other =")
    monkeypatch.setattr(calibration, "run", lambda deck, folder, name: logs[name])
    figures = calibration.calibrate(header, CASES / "flat.spice", tmp_path, 1.8, ROOT)
    assert (figures["linear_code_errors"], figures["log_code_errors"]) == (0, 1)


def test_rejected_schedule_is_eight_code_errors(monkeypatch, tmp_path, header):
    monkeypatch.setattr(calibration, "run", lambda deck, folder, name: fake_logs()[name])

    def reject(*arguments, **keywords):
        raise schedule.ScheduleError("abnormal termination at k = 6")

    monkeypatch.setattr(calibration.schedule, "schedule", reject)
    figures = calibration.calibrate(header, CASES / "flat.spice", tmp_path, 1.8, ROOT)
    assert figures["linear_code_errors"] == figures["log_code_errors"] == 8


@pytest.mark.parametrize("missing", ["t_step", "dark_fall", "curve7", "ladder3"])
def test_failed_measurement_fails_the_command(monkeypatch, tmp_path, header, missing):
    monkeypatch.setattr(calibration, "run", lambda deck, folder, name: fake_logs(missing)[name])
    with pytest.raises(CalibrationError, match=missing):
        calibration.calibrate(header, CASES / "flat.spice", tmp_path, 1.8, ROOT)


def test_command_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert calibration.main([]) == 1
    assert "is not set" in capsys.readouterr().err


def test_scale_deck_holds_each_step_after_its_lead():
    result = pixel_schedule("log", 150e-15)
    steps = calibration.staircase(result, calibration.Ladder.linear(-1.3))
    deck, start = calibration.scale_deck(Path("header.spice"), Path("cells.spice"), 1.8, steps, result.t_max,
                                         [1e-9] * 9)
    edges = {}
    for name in ("vvfunc", "vvramp"):
        line = next(line for line in deck.splitlines() if line.startswith(name))
        points = [float(value) for value in line.split("(")[1].rstrip(")").split()]
        times, volts = points[0::2], points[1::2]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), name
        edges[name] = [later for (earlier, before), (later, after) in zip(zip(times, volts), zip(times[1:], volts[1:]))
                       if before != after]
    # V_func changes at each t_k and vramp LEAD after it, the first level and the frame end aside
    for k, time in enumerate(result.times):
        assert start + time in [pytest.approx(edge) for edge in edges["vvfunc"]], k
    lagging = [start + time + calibration.LEAD + calibration.EDGE for time in result.times]
    assert len(edges["vvramp"]) == 5                       # V_5, V_6, V_7, V_max and the lift
    for edge in edges["vvramp"][:-1]:
        assert edge in [pytest.approx(time) for time in lagging]
    assert deck.count("pixel_pwm\n") == 9 and ".include header.spice" in deck


def pixel_lines(deck):
    return [line.split() for line in deck.splitlines() if line.endswith(" pixel_pwm")]


def test_decks_give_each_pixel_its_ports_and_its_own_generator():
    ports = re.search(r"(?m)^\.subckt pixel_pwm (.*)$", (CASES / "hierarchy.spice").read_text())[1].split()
    result = pixel_schedule("log", 150e-15)
    scale, _ = calibration.scale_deck(Path("header.spice"), Path("cells.spice"), 1.8,
                                      calibration.staircase(result, calibration.Ladder.linear(-1.3)), result.t_max, [1e-9] * 9)
    measure, _ = calibration.measure_deck(Path("header.spice"), Path("cells.spice"), 1.8)
    for deck, count in ((scale, 9), (measure, 5 + calibration.LADDER_COUNT)):
        pixels = pixel_lines(deck)
        assert len(pixels) == count and all(len(words) == len(ports) + 2 for words in pixels)
        biases = {words[1 + ports.index("vbias")] for words in pixels}
        assert len(biases) == count
        for bias in biases:
            assert f"x{bias} {bias} {bias} vdd_{bias} vdd_{bias} sky130_fd_pr__pfet_01v8" in deck
            assert f"vvdd_{bias} vdd_{bias} 0 1.8" in deck
