# ----------------------------------------------------------------------
# test_schedule.py                 Algorithm 1 against hand and limits
# ----------------------------------------------------------------------

import math

import pytest

from mespix import schedule
from mespix.__main__ import main
from mespix.schedule import ScheduleError, ScheduleInputError

# hand-worked case, n = 4
C = 100e-15
V_RESET, V_MIN, V_MAX = 1.4, 0.4, 1.4
T_MAX, DT, DV = 100e-6, 1e-6, 0.01
P = [10e-6, 10e-6, 10e-6]
CURRENTS = [2.1e-9, 0.99e-9, 0.52e-9]


def run(currents=CURRENTS, process=P, **changes):
    values = dict(capacitance=C, v_reset=V_RESET, v_min=V_MIN, v_max=V_MAX, t_max=T_MAX, dt=DT, dv=DV)
    values.update(changes)
    return schedule.schedule(currents, process_times=process, **values)


def check_boundaries(result, capacitance, v_reset, dt, dv):
    """Realised boundaries at or below i_k by less than one step, t_k and V_k monotone."""
    realised = result.boundaries(capacitance, v_reset)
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
    assert result.boundaries(C, V_RESET) == pytest.approx((100e-15 * 1.0 / 48e-6, 100e-15 * 0.79 / 80e-6,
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
    assert len(lines) == 10
    assert lines[-1].split()[:2] == ["8", "0"]


def test_command_reports_abnormal_termination(capsys):
    assert main(["schedule", "--scale", "log", "--n", "8", "--cpd", "138.4e-15", "--i0", "1.35e-9",
                 "--vreset", "1.4", "--vmin", "0.4", "--vmax", "1.4", "--least", "50e-6"]) == 1
    assert "abnormal termination at k = 6" in capsys.readouterr().err
