# ----------------------------------------------------------------------
# test_studies.py                  reports of the pixel's studies
# ----------------------------------------------------------------------

import json
import math

import pytest

from mespix import studies
from mespix.studies import StudyError


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def test_printed_reads_every_figure_of_a_log():
    log = "width_us            =  1.20316e+00\nnot a figure\ncpd_ff = 149.4\n"
    assert studies.printed(log) == {"width_us": 1.20316, "cpd_ff": 149.4}


def test_a_figure_printed_twice_fails():
    with pytest.raises(StudyError):
        studies.printed("cpd_ff = 1\ncpd_ff = 2\n")


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0], [2.0, 3.0, 1.0]])
def test_span_in_any_order(values):
    assert studies.span(values) == (1.0, 3.0)


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [None]])
def test_span_of_nothing_or_a_garbled_figure_fails(values):
    with pytest.raises(StudyError):
        studies.span(values)


def test_shown_gives_one_figure_or_a_range():
    assert studies.shown([1.2344, 1.2341]) == "1.23"
    assert studies.shown([4.5, -0.5]) == "-0.5 to 4.5"


# ----------------------------------------------------------------------
# Corner crossings
# ----------------------------------------------------------------------

CONFIG = """
[[corner]]
name    = "sf"
process = "sf"
vdd     = 1.8

[[corner]]
name    = "ff_1v62"
process = "ff"
vdd     = 1.62
res     = "low"
cap     = "low"
"""


def crossing_run(tmp_path, rows=None, notes=()):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    items = rows if rows is not None else [
        {"name": "sample_error", "status": "pass", "text": "4.4 mV (at least -5, at most 5) at ff vfunc=0.4"},
        {"name": "cpd_check", "status": "pass", "text": "1.1 (at least 0.8, at most 1.25) at tt"}]
    (folder / "report.json").write_text(json.dumps({"version": "1.6c", "verdict": "PARTIAL", "checks": {
        "spec": {"status": "pass", "items": items, "notes": list(notes)}}}))
    (folder / "spec/values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "sample_error,tt vfunc=0.4,2.9,mV,layout\n"
        "sample_error,sf vfunc=0.4,3.3,mV,layout\n"
        "sample_error,sf vfunc=1.4,2.6,mV,layout\n"
        "sample_error,ff_1v62 vfunc=0.4,2.5,mV,layout\n"
        "hold_droop,ff_1v62 hold=0.001,-4.44,mV,layout\n"
        "cpd_check,tt iph=1e-08,1.1,,layout\n")
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    return folder, config


def test_crossing_report_of_a_run(tmp_path):
    folder, config = crossing_run(tmp_path, notes=[
        "stretch row hold_droop, missed: -4.43946 mV (at least -2, at most 2) at ff_1v62 hold=0.001"])
    text = studies.crossings(folder, config, "2026-12-23 on commit 0000000")
    assert "2026-12-23 on commit 0000000" in text and "signoff 1.6c" in text
    assert "   * - sample_error\n     - mV\n     - 2.6 to 3.3\n     - 2.5\n     - at least -5, at most 5\n     - met" in text
    assert "     - -4.44\n     - at least -2, at most 2\n     - stretch missed" in text
    assert "cpd_check" not in text                           # measured at tt alone
    assert "   * - ff_1v62\n     - ff\n     - 1.62\n     - low" in text


def test_crossing_row_without_a_verdict_fails(tmp_path):
    folder, config = crossing_run(tmp_path)
    with pytest.raises(StudyError, match="hold_droop"):
        studies.crossings(folder, config, "run")


@pytest.mark.parametrize("missing", ["report.json", "spec/values.csv"])
def test_crossing_run_without_its_files_fails(tmp_path, missing):
    folder, config = crossing_run(tmp_path, notes=["stretch row hold_droop, met: 0 (at most 2) at tt"])
    (folder / missing).unlink()
    with pytest.raises(StudyError):
        studies.crossings(folder, config, "run")


def test_crossing_run_without_spec_items_or_corners_fails(tmp_path):
    folder, config = crossing_run(tmp_path, rows=[])
    with pytest.raises(StudyError):
        studies.crossings(folder, config, "run")
    folder, config = crossing_run(tmp_path / "again")
    config.write_text("")
    with pytest.raises(StudyError):
        studies.crossings(folder, config, "run")


# ----------------------------------------------------------------------
# Pulse width against photocurrent
# ----------------------------------------------------------------------

def width_run(tmp_path, corners=("tt", "ss", "ff"), extra=True):
    place = tmp_path / "spec/pulse"
    for corner in corners:
        for current in (1e-9, 1e-8):
            run = place / f"{corner}_iph_{current:g}"
            run.mkdir(parents=True)
            # 150 fF over 0.8 V: 120 us at 1 nA; the pixel is 1 % long
            width = 150e-15 * 0.8 / current * 1.01
            run.joinpath("run.log").write_text(f"width_us = {width * 1e6:.6e}\ncpd_ff = 150\n")
            run.joinpath("run.sp").write_text(".param vref=0.6 vreset=1.4 vline=0.9\n")
    if extra:
        run = place / "tt_idark_1e-11_iph_1e-08"
        run.mkdir()
        run.joinpath("run.log").write_text("width_us = 1\ncpd_ff = 1\n")
        run.joinpath("run.sp").write_text(".param vref=0.6 vreset=1.4\n")
    return tmp_path


def test_width_errors_against_equation_one_by_hand(tmp_path):
    runs, levels = studies.width_runs(width_run(tmp_path))
    assert levels == (1.4, 0.6)
    assert list(runs) == ["tt", "ss", "ff"] and len(runs["tt"]) == 2     # the known-current run is left out
    table = studies.width_errors(runs, *levels)
    current, width, expected, error = table["tt"][0]
    assert expected == pytest.approx(120e-6) and error == pytest.approx(1.0, rel=1e-5)


def test_width_report_names_its_run_and_worst_point(tmp_path, monkeypatch):
    monkeypatch.setattr(studies, "_plot_widths", lambda table, picture: None)
    text = studies.widths(width_run(tmp_path), "2026-12-23 on commit 0000000", tmp_path / "widths.png")
    assert "2026-12-23 on commit 0000000" in text and "+1.00 %" in text and "widths.png" in text


def test_width_run_missing_a_corner_or_its_levels_fails(tmp_path):
    with pytest.raises(StudyError, match="ff"):
        studies.width_runs(width_run(tmp_path / "a", corners=("tt", "ss")))
    folder = width_run(tmp_path / "b")
    (folder / "spec/pulse/ss_iph_1e-08/run.sp").write_text(".param vdd=1.8\n")
    with pytest.raises(StudyError):
        studies.width_runs(folder)


def test_plot_without_matplotlib_fails(monkeypatch):
    import builtins
    original = builtins.__import__

    def refuse(name, *arguments, **keywords):
        if name.startswith("matplotlib"):
            raise ImportError(name)
        return original(name, *arguments, **keywords)

    monkeypatch.setattr(builtins, "__import__", refuse)
    with pytest.raises(StudyError, match="matplotlib"):
        studies._pyplot()


# ----------------------------------------------------------------------
# Transfer curve
# ----------------------------------------------------------------------

def transfer_run(tmp_path, corners=("tt", "ss", "ff")):
    for corner in corners:
        place = tmp_path / "spec/transfer" / corner
        place.mkdir(parents=True)
        place.joinpath("command.log").write_text("mespix: a line of the bench\ncpd_ff = 150\ndark_current_pa = 0.2\n"
                                                 "linear_errors = 0\nlinear_margin_pct = 1\nlog_errors = 1\n")
        lines = ["scale,k,intended_a,realised_a,t_k_s,v_k_v"]
        for kind in ("linear", "log"):
            for k in range(1, 8):
                intended = 1e-9 * (8 - k)
                lines.append(f"{kind},{k},{intended:.6e},{intended * 0.99:.6e},1e-05,0.400")
        place.joinpath("boundaries.csv").write_text("\n".join(lines) + "\n")
        place.joinpath("pixels.csv").write_text("scale,k,margin,current_a,expected,held_v,held_code,trip_s,wrong\n"
                                                "linear,1,+0.030,7.2e-09,7,1.4010,7,1e-06,0\n")
    return tmp_path


def test_transfer_report_gives_margins_and_boundaries(tmp_path, monkeypatch):
    monkeypatch.setattr(studies, "_plot_codes", lambda runs, picture: None)
    text = studies.transfer(transfer_run(tmp_path), "2026-12-23 on commit 0000000", tmp_path / "codes.png")
    assert "2026-12-23 on commit 0000000" in text and "codes.png" in text
    assert "   * - linear\n     - tt\n     - 150.0\n     - 0.2\n     - 0\n     - 1\n" in text
    assert "   * - log\n     - ff\n     - 150.0\n     - 0.2\n     - 1\n     - none held\n" in text
    assert "     - 6.93 (-1.00 %)" in text                      # 7 nA realised 1 % low


def test_transfer_run_missing_a_corner_or_a_boundary_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(studies, "_plot_codes", lambda runs, picture: None)
    with pytest.raises(StudyError):
        studies.transfer(transfer_run(tmp_path / "a", corners=("tt", "ss")), "run", tmp_path / "codes.png")
    folder = transfer_run(tmp_path / "b")
    boundaries = folder / "spec/transfer/ss/boundaries.csv"
    boundaries.write_text("\n".join(boundaries.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(StudyError, match="boundary 7"):
        studies.transfer(folder, "run", tmp_path / "codes.png")
