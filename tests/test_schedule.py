# ----------------------------------------------------------------------
# test_schedule.py                 Algorithm 1 against hand and limits
# ----------------------------------------------------------------------

import math

import pytest

from mespix import schedule
from mespix.__main__ import main
from mespix.schedule import ChargeCurve, ScheduleError, ScheduleInputError

# hand-worked case, n = 4
C = 100e-15
V_RESET, V_MIN, V_MAX = 1.4, 0.4, 1.4
T_MAX, DT, DV = 100e-6, 1e-6, 0.01
P = [10e-6, 10e-6, 10e-6]
CURRENTS = [2.1e-9, 0.99e-9, 0.52e-9]

# 80 fF from 1.4 V to 0.9 V, 120 fF from 0.9 V to 0.4 V
CURVE = ChargeCurve([1.4, 0.9, 0.4], [0.0, 40e-15, 100e-15])


def run(currents=CURRENTS, process=P, **changes):
    values = dict(capacitance=C, v_reset=V_RESET, v_min=V_MIN, v_max=V_MAX, t_max=T_MAX, dt=DT, dv=DV)
    values.update(changes)
    return schedule.schedule(currents, process_times=process, **values)


def check_boundaries(result, capacitance, v_reset, dt, dv):
    """Realised boundaries at or below i_k by less than one step, t_k and V_k monotone."""
    realised = result.boundaries()
    for k, (current, boundary, time, branch) in enumerate(zip(result.currents, realised, result.times,
                                                             result.branches), 1):
        charge = capacitance * (v_reset - result.levels[k - 1])
        if branch == 1:
            lowest = current - capacitance * dv / time
        else:
            lowest = charge / (charge / current + dt)
        assert boundary <= current * (1 + 1e-9), k
        assert boundary > lowest * (1 - 1e-9), k
    times = list(result.times) + [result.t_max]
    levels = list(result.levels) + [result.v_max]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert all(later >= earlier for earlier, later in zip(levels, levels[1:]))


# ----------------------------------------------------------------------
# Hand-worked case
# ----------------------------------------------------------------------

# k = 3: t_3 = 100 - 10 = 90 us, 1.4 - 0.52 nA x 90 us / 100 fF = 0.932 V, up to 0.94 V
# k = 2: t_2 = 80 us, 1.4 - 0.99 nA x 80 us / 100 fF = 0.608 V, up to 0.61 V
# k = 1: t = 70 us would need 1.4 - 1.47 V, below V_min, so V_1 = V_min and
#        t_1 = 100 fF x 1.0 V / 2.1 nA = 47.62 us, up to 48 us, 32 us before t_2
def test_hand_worked_case():
    result = run()
    assert result.times == pytest.approx((48e-6, 80e-6, 90e-6))
    assert result.levels == pytest.approx((0.40, 0.61, 0.94))
    assert result.branches == (2, 1, 1)
    assert (result.t_max, result.v_max, result.n) == (T_MAX, V_MAX, 4)


def test_hand_worked_case_boundaries():
    result = run()
    assert result.boundaries() == pytest.approx((100e-15 * 1.0 / 48e-6, 100e-15 * 0.79 / 80e-6,
                                                           100e-15 * 0.46 / 90e-6))
    check_boundaries(result, C, V_RESET, DT, DV)


def test_level_at_v_min_sends_every_lower_k_to_the_second_branch():
    # k = 2 lands exactly on V_min: 1.4 - 1.25 nA x 80 us / 100 fF = 0.4 V
    result = run(currents=[2.1e-9, 1.25e-9, 0.52e-9])
    assert result.branches == (2, 1, 1)
    assert result.levels[1] == pytest.approx(V_MIN)
    # k = 1 would give 0.4 V or more at 70 us with 1.4 nA, yet V_2 is V_min already
    result = run(currents=[1.3e-9, 1.25e-9, 0.52e-9], process=[1e-6, 10e-6, 10e-6])
    assert result.branches == (2, 1, 1)
    assert result.times[0] == pytest.approx(77e-6)


# ----------------------------------------------------------------------
# Dark current
# ----------------------------------------------------------------------

# i_d = 0.1 nA adds to every i_k
# k = 3: 1.4 - 0.62 nA x 90 us / 100 fF = 0.842 V, up to 0.85 V (0.94 V without i_d)
# k = 2: 1.4 - 1.09 nA x 80 us / 100 fF = 0.528 V, up to 0.53 V (0.61 V)
# k = 1: 2.2 nA x 70 us / 100 fF = 1.54 V is below V_min, so
#        t_1 = 100 fF x 1.0 V / 2.2 nA = 45.45 us, up to 46 us (48 us)
def test_dark_current_hand_worked_case():
    result = run(dark_current=0.1e-9)
    assert result.times == pytest.approx((46e-6, 80e-6, 90e-6))
    assert result.levels == pytest.approx((0.40, 0.53, 0.85))
    assert result.branches == (2, 1, 1)
    assert result.dark_current == 0.1e-9
    plain = run(dark_current=0.0)
    assert (plain.times, plain.levels) == (run().times, run().levels)
    assert (plain.times[0], plain.levels[1:]) != (result.times[0], result.levels[1:])


# 100 fF x (1.4 - V_k) / t_k - 0.1 nA: 100 fC / 46 us - 0.1 nA = 2.07391 nA,
# 87 fC / 80 us - 0.1 nA = 0.9875 nA, 55 fC / 90 us - 0.1 nA = 0.51111 nA
def test_dark_current_boundaries():
    result = run(dark_current=0.1e-9)
    assert result.boundaries() == pytest.approx((2.07391e-9, 0.9875e-9, 0.51111e-9), rel=1e-5, abs=0)


# i_3 = 0.45 nA, i_2 = 0.51 nA. V_3 falls faster with i_d than V_2, because t_3 is later.
# i_d = 0.049 nA: V_3 = 1.4 - 0.499 x 0.9 = 0.9509 V and V_2 = 1.4 - 0.559 x 0.8 = 0.9528 V, both up to 0.96 V
# i_d = 0.05 nA:  V_3 = 1.4 - 0.5 x 0.9 = 0.95 V exactly and V_2 = 1.4 - 0.56 x 0.8 = 0.952 V, up to 0.96 V
def test_dark_current_just_past_feasibility():
    result = run(currents=[2.1e-9, 0.51e-9, 0.45e-9], dark_current=0.049e-9)
    assert result.levels == pytest.approx((0.40, 0.96, 0.96))
    with pytest.raises(ScheduleError, match=r"k = 2: V_2 = 0.96 V lies above V_3 = 0.95 V"):
        run(currents=[2.1e-9, 0.51e-9, 0.45e-9], dark_current=0.05e-9)


# ----------------------------------------------------------------------
# Charge curve
# ----------------------------------------------------------------------

# Q(1.15 V) = 80 fF x 0.25 V = 20 fC, V(70 fC) = 0.9 - 30 fC / 120 fF = 0.65 V,
# and the end segments carry on to Q(1.5 V) = -8 fC and V(112 fC) = 0.3 V
def test_curve_interpolates_and_extends_its_end_segments():
    assert CURVE.charge_at(1.15) * 1e15 == pytest.approx(20)
    assert CURVE.level_at(70e-15) == pytest.approx(0.65)
    assert CURVE.charge_at(1.5) * 1e15 == pytest.approx(-8)
    assert CURVE.level_at(112e-15) == pytest.approx(0.3)
    assert (CURVE.charge_at(0.9), CURVE.level_at(40e-15)) == (40e-15, 0.9)
    assert ChargeCurve([0.4, 0.9, 1.4], [100e-15, 40e-15, 0.0]) == CURVE


# i_3 = 0.42 nA: Q = 37.8 fC at 90 us, on the upper segment, 1.4 - 37.8 fC / 80 fF = 0.9275 V, up to 0.93 V
# i_2 = 0.99 nA: Q = 79.2 fC at 80 us, 0.9 - 39.2 fC / 120 fF = 0.5733 V, up to 0.58 V
# i_1 = 2.1 nA:  Q = 147 fC at 70 us lies past Q(V_min) = 100 fC, so t_1 = 100 fC / 2.1 nA = 47.6 us, up to 48 us
# realised: 37.6 fC / 90 us = 0.417778 nA, (40 + 0.32 x 120) fC / 80 us = 0.98 nA, 100 fC / 48 us = 2.08333 nA
def test_curved_charge_hand_worked_case():
    result = run(currents=[2.1e-9, 0.99e-9, 0.42e-9], capacitance=None, charge=CURVE)
    assert result.times == pytest.approx((48e-6, 80e-6, 90e-6))
    assert result.levels == pytest.approx((0.40, 0.58, 0.93))
    assert result.branches == (2, 1, 1)
    assert result.charge == CURVE
    assert result.boundaries() == pytest.approx((2.08333e-9, 0.98e-9, 0.417778e-9), rel=1e-5, abs=0)


# i_d = 0.1 nA
# k = 3: Q = 0.52 nA x 90 us = 46.8 fC, 0.9 - 6.8 fC / 120 fF = 0.8433 V, up to 0.85 V
# k = 2: Q = 1.09 nA x 80 us = 87.2 fC, 0.9 - 47.2 fC / 120 fF = 0.5067 V, up to 0.51 V
# k = 1: t_1 = 100 fC / 2.2 nA = 45.45 us, up to 46 us
# realised: (40 + 0.05 x 120) fC / 90 us - 0.1 nA = 0.411111 nA,
#           (40 + 0.39 x 120) fC / 80 us - 0.1 nA = 0.985 nA, 100 fC / 46 us - 0.1 nA = 2.07391 nA
def test_curve_with_dark_current_boundaries():
    result = run(currents=[2.1e-9, 0.99e-9, 0.42e-9], charge=CURVE, dark_current=0.1e-9)
    assert result.times == pytest.approx((46e-6, 80e-6, 90e-6))
    assert result.levels == pytest.approx((0.40, 0.51, 0.85))
    assert result.boundaries() == pytest.approx((2.07391e-9, 0.985e-9, 0.411111e-9), rel=1e-5, abs=0)


# pixel's figures, and the bench's levels from the reset and then 1.35 V down to V_min in 50 mV steps
@pytest.mark.parametrize("points", [[1.4, 0.4], [1.4] + [1.35 - 0.05 * j for j in range(20)]])
@pytest.mark.parametrize("n", [8, 64])
@pytest.mark.parametrize("kind", schedule.SCALES)
def test_linear_curve_gives_the_one_c_schedule(kind, n, points):
    capacitance, i_0 = 150e-15, 1.35e-9
    t_max = capacitance * (1.4 - 0.4) / i_0
    dt = t_max / 10000
    values = (schedule.scale(kind, i_0, n), capacitance, 1.4, 0.4, 1.4, t_max, dt, 0.01,
              schedule.process_times(n, dt, 150e-9))
    curve = ChargeCurve(points, [capacitance * (1.4 - level) for level in points])
    plain, curved = schedule.schedule(*values), schedule.schedule(*values, charge=curve)
    assert (curved.times, curved.levels, curved.branches) == (plain.times, plain.levels, plain.branches)
    assert set(plain.branches) == {1, 2}
    assert curved.boundaries() == pytest.approx(plain.boundaries(), rel=1e-12, abs=0)


@pytest.mark.parametrize("first, last, passes", [
    (1.4 + 0.5e-9, 0.4 + 0.5e-9, True),
    (1.4 + 2e-9, 0.4, False),
    (1.4, 0.4 + 2e-9, False),
    (1.4, 0.41, False),
])
def test_curve_ends_around_v_reset_and_v_min(first, last, passes):
    curve = ChargeCurve([first, 0.9, last], [0.0, 40e-15, 100e-15])
    if passes:
        assert run(charge=curve).n == 4
    else:
        with pytest.raises(ScheduleInputError, match="charge curve"):
            run(charge=curve)


# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

@pytest.mark.parametrize("current, branch, level", [
    (1.2375e-9, 1, 0.41),     # 1.4 - 0.99 = 0.41 V, one Delta V above V_min
    (1.25e-9, 1, 0.40),       # exactly V_min
    (1.2625e-9, 2, 0.40),     # 0.39 V, one Delta V below V_min
])
def test_first_branch_around_v_min(current, branch, level):
    result = run(currents=[3e-9, current, 0.52e-9])
    assert result.branches[1] == branch
    assert result.levels[1] == pytest.approx(level)


def test_level_one_step_above_the_next_fails():
    # k = 3 at 90 us: 1.4 - 0.456 nA x 90 us / 100 fF = 0.9896 V, up to 0.99 V
    # k = 2 at 80 us: 1.4 - 0.5 nA x 80 us / 100 fF = 1.0 V, one Delta V above
    with pytest.raises(ScheduleError, match=r"k = 2: V_2 = 1 V lies above V_3 = 0.99 V"):
        run(currents=[2.1e-9, 0.5e-9, 0.456e-9])


def test_level_equal_to_the_next_passes():
    # k = 2 at 80 us: 1.4 - 0.52 nA x 80 us / 100 fF = 0.984 V, up to 0.99 V
    result = run(currents=[2.1e-9, 0.52e-9, 0.456e-9])
    assert result.levels[1] == pytest.approx(result.levels[2]) == pytest.approx(0.99)


# V_2 lands on V_min at t_2 = 80 us (1.25 nA), so k = 1 takes the second branch
# whatever its current, and t_1 = 100 fF x 1.0 V / i_1 can come too close to t_2.
def test_interval_one_step_under_p_fails():
    # t_1 = 100 fF x 1.0 V / 1.4184 nA = 70.5 us, up to 71 us, 9 us before t_2
    with pytest.raises(ScheduleError, match=r"k = 1: t_2 - t_1 = 9e-06 s is under P_1 = 1e-05 s"):
        run(currents=[1e-13 / 70.5e-6, 1.25e-9, 0.52e-9])


def test_interval_equal_to_p_passes():
    # t_1 = 100 fF x 1.0 V / 1.4286 nA = 70 us exactly, 10 us before t_2
    result = run(currents=[1e-13 / 70e-6, 1.25e-9, 0.52e-9])
    assert result.times[0] == pytest.approx(70e-6)
    assert result.branches == (2, 1, 1)


def test_time_at_the_reset_fails():
    with pytest.raises(ScheduleError, match=r"k = 3: t_3 = t_4 - P_3 = 0 s is not after the reset"):
        run(process=[10e-6, 10e-6, 100e-6])


# ----------------------------------------------------------------------
# Document's setting
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kind", schedule.SCALES)
def test_document_setting_is_feasible(kind):
    capacitance, v_reset, v_min, v_max, t_max = 100e-15, 3.3, 1.0, 3.3, 8e-3
    dt = t_max / 10000
    i_0 = capacitance * (v_reset - v_min) / t_max
    result = schedule.schedule(schedule.scale(kind, i_0), capacitance, v_reset, v_min, v_max, t_max, dt, 0.01,
                               schedule.process_times(64, dt))
    assert result.n == 64
    assert set(result.branches) == {1, 2}
    check_boundaries(result, capacitance, v_reset, dt, 0.01)


@pytest.mark.parametrize("kind", schedule.SCALES)
def test_reduced_pixel_setting_is_feasible(kind):
    capacitance, i_0 = 138.4e-15, 1.35e-9
    t_max = capacitance * (1.4 - 0.4) / i_0
    dt = t_max / 10000
    result = schedule.schedule(schedule.scale(kind, i_0, 8), capacitance, 1.4, 0.4, 1.4, t_max, dt, 0.01,
                               schedule.process_times(8, dt))
    check_boundaries(result, capacitance, 1.4, dt, 0.01)


# ----------------------------------------------------------------------
# Scales and process times
# ----------------------------------------------------------------------

def test_reduced_scales_take_every_eighth_boundary():
    assert schedule.scale("linear", 1.0, 8) == pytest.approx([0.24 * (8 - k) for k in range(1, 8)])
    assert schedule.scale("log", 1.0, 8) == pytest.approx([0.03 * 1.12 ** (8 * (8 - k)) for k in range(1, 8)])
    assert schedule.scale("linear", 1.0) == pytest.approx([0.03 * (64 - k) for k in range(1, 64)])


def test_document_process_times():
    assert schedule.process_times(8, 1.0) == [7, 10, 10, 13, 13, 13, 13]


@pytest.mark.parametrize("least, expected", [(12.5, [13, 13, 13, 13, 13, 13, 13]), (3.0, [7, 10, 10, 13, 13, 13, 13])])
def test_least_process_time_in_both_orders(least, expected):
    assert schedule.process_times(8, 1.0, least) == expected


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------

@pytest.mark.parametrize("currents", [[0.52e-9, 0.99e-9, 2.1e-9], [2.1e-9, 2.1e-9, 0.52e-9]])
def test_currents_out_of_order_fail(currents):
    with pytest.raises(ScheduleInputError, match="fall with k"):
        run(currents=currents)


@pytest.mark.parametrize("changes, message", [
    ({"capacitance": None}, "C is missing"),
    ({"capacitance": "100f"}, "C must be a number"),
    ({"capacitance": -1e-15}, "C must be positive"),
    ({"v_min": math.nan}, "V_min must be finite"),
    ({"v_min": 1.4}, "V_min = 1.4 must lie below V_max"),
    ({"v_max": 0.3}, "must lie below V_max"),
    ({"v_min": 1.5, "v_max": 1.6}, "must lie below V_reset"),
    ({"dt": True}, "Delta t must be a number"),
    ({"t_max": 100.5e-6}, "t_max = .* is not a multiple"),
    ({"currents": None}, "currents is missing"),
    ({"currents": "2.1e-9"}, "currents must be a sequence"),
    ({"currents": []}, "currents are empty"),
    ({"currents": [2.1e-9, -1e-9, -2e-9]}, "i_2 must be positive"),
    ({"process": [10e-6, 10e-6]}, "2 process times for 3 boundaries"),
    ({"process": [10e-6, -1e-6, 10e-6]}, "process times must not be negative"),
    ({"process": [10e-6, 10.5e-6, 10e-6]}, "P_2 = .* is not a multiple"),
])
def test_garbled_inputs_fail(changes, message):
    with pytest.raises(ScheduleInputError, match=message):
        run(**changes)


@pytest.mark.parametrize("dark_current, message", [
    (-1e-12, "i_d must not be negative"),
    (math.nan, "i_d must be finite"),
    (math.inf, "i_d must be finite"),
    (True, "i_d must be a number"),
    ("0.1n", "i_d must be a number"),
    (None, "i_d is missing"),
])
def test_garbled_dark_current_fails(dark_current, message):
    with pytest.raises(ScheduleInputError, match=message):
        run(dark_current=dark_current)


@pytest.mark.parametrize("levels, charges, message", [
    ([1.4, 0.9, 1.0, 0.4], [0.0, 40e-15, 60e-15, 100e-15], "levels must be strictly monotonic"),
    ([1.4, 0.9, 0.9, 0.4], [0.0, 40e-15, 60e-15, 100e-15], "levels must be strictly monotonic"),
    ([1.4, 0.9, 0.6, 0.4], [0.0, 40e-15, 30e-15, 100e-15], "charge must grow as the level falls"),
    ([1.4, 0.9, 0.6, 0.4], [0.0, 40e-15, 40e-15, 100e-15], "charge must grow as the level falls"),
    ([1.4], [0.0], "two points or more"),
    ([1.4, 0.9, 0.4], [0.0, 100e-15], "3 curve levels for 2 charges"),
    ([1.4, math.nan, 0.4], [0.0, 40e-15, 100e-15], "curve level 1 must be finite"),
    ([1.4, 0.9, 0.4], [0.0, "40f", 100e-15], "curve charge 1 must be a number"),
    ("1.4 0.4", [0.0, 100e-15], "curve levels must be a sequence"),
    ([1.4, 0.4], None, "curve charges is missing"),
])
def test_garbled_charge_curve_fails(levels, charges, message):
    with pytest.raises(ScheduleInputError, match=message):
        ChargeCurve(levels, charges)


@pytest.mark.parametrize("changes, message", [
    ({"charge": [1.4, 0.4]}, "charge must be a ChargeCurve"),
    ({"charge": ChargeCurve([1.4, 0.4], [1e-15, 100e-15])}, "must start at V_reset = 1.4 V with Q = 0"),
    ({"charge": CURVE, "capacitance": "100f"}, "C must be a number"),
    ({"charge": None, "capacitance": None}, "C is missing"),
])
def test_charge_curve_that_does_not_fit_fails(changes, message):
    with pytest.raises(ScheduleInputError, match=message):
        run(**changes)


@pytest.mark.parametrize("kind, n", [("nokit", 8), ("linear", 7), ("log", 1), ("log", True)])
def test_unknown_scale_fails(kind, n):
    with pytest.raises(ScheduleInputError):
        schedule.scale(kind, 1e-9, n)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def test_command_prints_the_table(capsys):
    assert main(["schedule", "--scale", "log", "--n", "8", "--cpd", "138.4e-15", "--i0", "1.35e-9",
                 "--vreset", "1.4", "--vmin", "0.4", "--vmax", "1.4"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("mespix: log scale, n = 8")
    assert lines[1] == "dark current 0 nA, Q(V) = C (V_reset - V), C = 138.4 fF"
    assert len(lines) == 11
    assert lines[-1].split()[:2] == ["8", "0"]


def test_table_shows_dark_current_and_curve_boundaries():
    lines = schedule.table(run(currents=[2.1e-9, 0.99e-9, 0.42e-9], charge=CURVE, dark_current=0.1e-9)).splitlines()
    assert lines[0] == "dark current 0.1 nA, Q(V) from 3 points, 1.400 V to 0.400 V"
    assert [line.split()[-1] for line in lines[2:5]] == ["2.0739", "0.985", "0.41111"]


def test_command_reports_abnormal_termination(capsys):
    assert main(["schedule", "--scale", "log", "--n", "8", "--cpd", "138.4e-15", "--i0", "1.35e-9",
                 "--vreset", "1.4", "--vmin", "0.4", "--vmax", "1.4", "--least", "50e-6"]) == 1
    assert "abnormal termination at k = 6" in capsys.readouterr().err


def test_boundaries_without_a_curve_or_c_fail():
    bare = schedule.Schedule((1e-9,), (10e-6,), (0.9,), (1,), 20e-6, 1.4)
    with pytest.raises(ScheduleInputError, match="C and V_reset are needed"):
        bare.boundaries()
