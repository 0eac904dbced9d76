# ----------------------------------------------------------------------
# test_transfer.py                 transfer-curve bench's own code
# ----------------------------------------------------------------------

import csv
import math

import pytest

from mespix import calibration, schedule, transfer
from mespix.calibration import CalibrationError

REALISED = [8.0, 4.0, 2.0, 1.0, 0.5, 0.25, 0.125]


def test_probes_straddle_each_boundary_with_its_two_codes():
    found = transfer.probes(REALISED)
    assert len(found) == 4 * 7 * 2 + 9
    above, below = found[0], found[1]
    assert (above.current, above.code, above.boundary, above.margin) == (pytest.approx(8.24), 7, 1, 0.03)
    assert (below.current, below.code, below.boundary, below.margin) == (pytest.approx(7.76), 6, 1, -0.03)
    last = [probe for probe in found if probe.boundary == 7 and probe.margin == -0.005][0]
    assert (last.current, last.code) == (pytest.approx(0.125 * 0.995), 0)
    middles = [probe for probe in found if not probe.boundary]
    assert [probe.code for probe in middles] == [7, 6, 5, 4, 3, 2, 1, 0, 0]


@pytest.mark.parametrize("realised", [REALISED[:-1], REALISED[::-1], [8.0, 4.0, 4.0, 1.0, 0.5, 0.25, 0.125],
                                      [8.0, 4.0, 2.0, 1.0, 0.5, 0.25, -0.125], [8.0, math.nan, 2.0, 1.0, 0.5, 0.25, 0.1]])
def test_probes_of_garbled_boundaries_fail(realised):
    with pytest.raises(CalibrationError):
        transfer.probes(realised)


@pytest.mark.parametrize("margins", [(), (0.0,), (1.0,), (0.03, -0.01)])
def test_probes_of_a_margin_outside_zero_to_one_fail(margins):
    with pytest.raises(CalibrationError):
        transfer.probes(REALISED, margins=margins)


def test_a_pixel_without_a_trip_or_with_another_code_is_wrong():
    probe = transfer.Probe(1e-9, 3, 1, 0.03)
    assert not transfer.wrong(probe, calibration.level(3), 1e-6)
    assert transfer.wrong(probe, calibration.level(3), None)
    assert transfer.wrong(probe, calibration.level(4), 1e-6)
    assert transfer.wrong(probe, None, 1e-6)


def errors_at(found, failing):
    return [bool(probe.boundary) and abs(probe.margin) in failing for probe in found]


@pytest.mark.parametrize("failing, margin", [(set(), 0.005), ({0.005}, 0.01), ({0.01}, 0.02), ({0.02, 0.005}, 0.03),
                                             ({0.03}, None), ({0.03, 0.005}, None)])
def test_smallest_margin_holds_at_every_larger_margin(failing, margin):
    found = transfer.probes(REALISED)
    assert transfer.smallest_margin(found, errors_at(found, failing)) == margin
    # the same pixels in the other order
    assert transfer.smallest_margin(found[::-1], errors_at(found, failing)[::-1]) == margin


def test_a_wrong_bin_middle_leaves_the_margin_alone():
    found = transfer.probes(REALISED)
    errors = [not probe.boundary for probe in found]
    assert transfer.smallest_margin(found, errors) == 0.005


def test_smallest_margin_of_unequal_lists_or_no_boundary_fails():
    found = transfer.probes(REALISED)
    with pytest.raises(CalibrationError):
        transfer.smallest_margin(found, [False] * (len(found) - 1))
    middles = [probe for probe in found if not probe.boundary]
    with pytest.raises(CalibrationError):
        transfer.smallest_margin(middles, [False] * len(middles))


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def measurement(capacitance=150e-15, dark=0.2e-12):
    curve = schedule.ChargeCurve([1.4, 0.9, 0.4], [0.0, 0.95 * capacitance * 0.5, capacitance * 1.0])
    return calibration.Measurement(capacitance, -1.34, 0.31, dark, curve, calibration.Ladder.linear(-1.34), 0.2e-15)


def fake_frame(wrong_margin=None):
    """Held levels of ideal pixels, with the pixels at WRONG_MARGIN given one code too many."""
    def frame(header, netlist, folder, vdd, planned, rungs, coupling, currents, name):
        kind = name.split("_")[0]
        realised = planned.boundaries()
        found = {round(probe.current, 22): probe for probe in transfer.probes(realised)}
        held = []
        for current in currents:
            probe = found[round(current, 22)]
            code = probe.code
            if wrong_margin is not None and abs(probe.margin) == wrong_margin and probe.boundary:
                code = min(code + 1, 7)
            held.append(calibration.level(code))
        assert kind in transfer.SCALES
        return held, [1e-6] * len(currents)
    return frame


def test_study_figures_and_files(monkeypatch, tmp_path):
    monkeypatch.setattr(calibration, "measure", lambda *arguments: measurement())
    monkeypatch.setattr(calibration, "frame", fake_frame())
    figures = transfer.study(tmp_path / "h", tmp_path / "n", tmp_path, 1.8)
    assert figures["linear_errors"] == figures["log_errors"] == 0
    assert figures["linear_margin_pct"] == figures["log_margin_pct"] == 0.5
    assert figures["dark_current_pa"] == pytest.approx(0.2)
    with open(tmp_path / "boundaries.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 14 and {row["scale"] for row in rows} == {"linear", "log"}
    with open(tmp_path / "pixels.csv") as handle:
        assert len(list(csv.DictReader(handle))) == 2 * 65


def test_study_with_wrong_codes_at_one_percent(monkeypatch, tmp_path):
    monkeypatch.setattr(calibration, "measure", lambda *arguments: measurement())
    monkeypatch.setattr(calibration, "frame", fake_frame(0.01))
    figures = transfer.study(tmp_path / "h", tmp_path / "n", tmp_path, 1.8)
    assert figures["linear_errors"] == 0 and figures["linear_margin_pct"] == 2.0


def test_study_that_fails_at_three_percent_prints_no_margin(monkeypatch, tmp_path):
    monkeypatch.setattr(calibration, "measure", lambda *arguments: measurement())
    monkeypatch.setattr(calibration, "frame", fake_frame(0.03))
    figures = transfer.study(tmp_path / "h", tmp_path / "n", tmp_path, 1.8)
    # the pixels below each boundary hold one code too many; code 7 above k = 1 stays
    assert figures["linear_errors"] == 13
    assert "linear_margin_pct" not in figures


def test_command_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert transfer.main([]) == 1
    assert "is not set" in capsys.readouterr().err
