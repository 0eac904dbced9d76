# ----------------------------------------------------------------------
# test_cace_figures.py             offset figures and table of CACE runs
# ----------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("offset_figures", ROOT / "cace" / "offset_figures.py")
figures = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(figures)

MEASURES = """
  Measurements for Transient Analysis

vin_fall            =  6.009282e-01
vin_rise            =  6.009404e-01
vos_fall_mv         =  9.28193e-01
vos_rise_mv         =  9.40353e-01
vos_mv              =  9.28193e-01
delay_term_mv       =  -6.07988e-03
"""
HOLDS = ["100u", "150u", "1m"]


def _run(folder, measures=MEASURES, errors=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / figures.MEASURE_FILE).write_text(measures)
    if errors is not None:
        (folder / figures.STDERR_FILE).write_text(errors)
    return {"simpath": str(folder), "hold": "150u"}


def _summary(run_dir, corner, values, holds=HOLDS):
    folder = run_dir / "parameters" / f"offset_{corner}"
    rows = ["run,hold,vos_mv"]
    for index, (hold, value) in enumerate(zip(holds, values)):
        rows.append(f"run_{index},{hold},{value:.3f}")
        _run(folder / f"run_{index}", f"vos_mv = {value!r}\n")
    (folder / "simulation_summary.csv").write_text("\n".join(rows) + "\n")
    return folder


def _whole_run(run_dir, tt=(0.93, 0.95, 1.38), ss=(0.08, 0.09, 0.37), ff=(0.88, 0.92, 1.60)):
    for corner, values in (("tt", tt), ("ss", ss), ("ff", ff)):
        _summary(run_dir, corner, values)
    return run_dir


def _rows(table):
    return {line.split(" | ")[0].lstrip("| "): line.strip("| \n").split(" | ")[1:] for line in table.splitlines()[2:]}


# ----------------------------------------------------------------------
# Measure file of one run
# ----------------------------------------------------------------------

def test_measure_file_is_read(tmp_path):
    _run(tmp_path)
    read = figures.read_figures(tmp_path / figures.MEASURE_FILE)
    assert read["vos_mv"] == pytest.approx(0.928193)
    assert read["delay_term_mv"] == pytest.approx(-0.00607988)


def test_missing_measure_file_fails(tmp_path):
    with pytest.raises(figures.FigureError, match="no measure file"):
        figures.read_figures(tmp_path / figures.MEASURE_FILE)


@pytest.mark.parametrize("line, message", [
    ("vos_mv              =   failed", "'failed'"),
    ("vos_mv 0.93", "unreadable line"),
    ("vos_mv = 0.93 mV", "unreadable line"),
    ("vos_mv = 9.28e-01x", "'9.28e-01x'"),
    ("vin_fall = 0.601", "given twice"),
])
def test_garbled_measure_file_fails(tmp_path, line, message):
    _run(tmp_path, MEASURES + line + "\n")
    with pytest.raises(figures.FigureError, match=message):
        figures.read_figures(tmp_path / figures.MEASURE_FILE)


def test_run_gives_its_offset(tmp_path):
    conditions = _run(tmp_path, errors="Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert figures.postprocess({}, conditions) == {"vos_mv": [pytest.approx(0.928193)]}


def test_run_without_offset_fails(tmp_path):
    conditions = _run(tmp_path, MEASURES.replace("vos_mv              =  9.28193e-01\n", ""))
    with pytest.raises(figures.FigureError, match="no vos_mv"):
        figures.postprocess({}, conditions)


def test_run_with_a_warning_fails(tmp_path):
    conditions = _run(tmp_path, errors="Warning : voltage source vvin has non-increasing PWL time points.\n")
    with pytest.raises(figures.FigureError, match="non-increasing PWL"):
        figures.postprocess({}, conditions)


def test_run_without_its_folder_fails():
    with pytest.raises(figures.FigureError, match="simpath"):
        figures.postprocess({}, {"hold": "150u"})


# ----------------------------------------------------------------------
# Table of a whole run
# ----------------------------------------------------------------------

def test_hold_times_are_read_with_their_suffix():
    assert figures.spice_number("150u") == pytest.approx(150e-6)
    assert figures.spice_number("1m") == pytest.approx(1e-3)
    assert figures.spice_number("2e-4") == pytest.approx(2e-4)
    with pytest.raises(figures.FigureError):
        figures.spice_number("1x")


def test_table_rows_follow_the_hold_time(tmp_path):
    holds = ["1m", "100u", "300u"]
    _summary(tmp_path, "tt", [1.38, 0.93, 1.03], holds=holds)
    _summary(tmp_path, "ss", [0.37, 0.08, 0.14], holds=holds)
    _summary(tmp_path, "ff", [1.60, 0.88, 1.04], holds=holds)
    table = figures.offset_table(tmp_path)
    assert table.splitlines()[0] == "| hold (us) | tt, 1.8 V | ss, 1.62 V | ff, 1.98 V |"
    assert [line.split(" | ")[0] for line in table.splitlines()[2:5]] == ["| 100", "| 300", "| 1000"]
    assert _rows(table)["100"] == ["0.93", "0.08", "0.88"]
    assert _rows(table)["within -10 to 10 mV"] == ["pass", "pass", "pass"]


@pytest.mark.parametrize("value, verdict", [(10.0, "pass"), (10.0004, "fail"), (-10.0, "pass"), (-10.0004, "fail")])
def test_limit_is_judged_at_its_edge(tmp_path, value, verdict):
    _whole_run(tmp_path, ff=(0.88, value, 1.60))
    rows = _rows(figures.offset_table(tmp_path))
    assert rows["150"][2].endswith("(fail)") == (verdict == "fail")
    assert rows["within -10 to 10 mV"] == ["pass", "pass", verdict]


@pytest.mark.parametrize("values, largest", [
    ((-3.0, 2.0, 1.0), -3.0), ((2.0, -3.0, 1.0), -3.0),
    ((3.0, -2.0, 1.0), 3.0), ((-2.0, 3.0, 1.0), 3.0),
])
def test_largest_magnitude_in_either_order(tmp_path, values, largest):
    assert figures.worst(values) == largest
    _whole_run(tmp_path, ss=values)
    assert _rows(figures.offset_table(tmp_path))["largest magnitude"][1] == f"{largest:.2f}"


def test_missing_corner_fails(tmp_path):
    _whole_run(tmp_path)
    (tmp_path / "parameters" / "offset_ss" / "simulation_summary.csv").unlink()
    with pytest.raises(figures.FigureError, match="offset_ss"):
        figures.offset_table(tmp_path)


def test_corners_with_other_hold_times_fail(tmp_path):
    _whole_run(tmp_path)
    _summary(tmp_path, "ff", [0.88, 0.92, 1.20], holds=["100u", "150u", "500u"])
    with pytest.raises(figures.FigureError, match="differ"):
        figures.offset_table(tmp_path)


@pytest.mark.parametrize("header, rows, message", [
    ("run,vos_mv", ["run_0,0.930"], "header"),
    ("run,hold,vos_mv", ["run_0,100u,abc"], "'abc'"),
    ("run,hold,vos_mv", ["run_0,100u"], "2 fields"),
    ("run,hold,vos_mv", ["run_0,100u,0.930", "run_1,100u,0.950"], "given twice"),
    ("run,hold,vos_mv", ["run_0,1x,0.930"], "not a number"),
    ("run,hold,vos_mv", ["run_0,100u,0.935"], "but 0.93 in"),
    ("run,hold,vos_mv", ["run_2,100u,0.930"], "no measure file"),
    ("run,hold,vos_mv", [], "no runs"),
])
def test_garbled_summary_fails(tmp_path, header, rows, message):
    folder = _summary(tmp_path, "tt", [0.93, 0.95])
    path = folder / "simulation_summary.csv"
    path.write_text("\n".join([header] + rows) + "\n")
    with pytest.raises(figures.FigureError, match=message):
        figures.read_summary(path)


def test_summary_takes_the_unrounded_figure(tmp_path):
    folder = _summary(tmp_path, "tt", [10.0004, 0.95])
    assert figures.read_summary(folder / "simulation_summary.csv")["100u"] == pytest.approx(10.0004)


@pytest.mark.parametrize("text, match", [
    ('kind = "analog"\n[[corner]]\nname = "tt"\nvdd = 1.8\n', "0 rows named offset_residual"),
    ('[[corner]]\nname = "tt"\nvdd = 1.8\n[[spec]]\nname = "offset_residual"\nmin = -10.0\ncorners = ["tt"]\n',
     "no max"),
    ('[[corner]]\nname = "tt"\nvdd = 1.8\n[[spec]]\nname = "offset_residual"\nmin = -10.0\nmax = 10.0\n'
     'corners = ["tt", "ss"]\n', "no corner ss"),
])
def test_unusable_limits_fail(tmp_path, text, match):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(figures.FigureError, match=match):
        figures.read_limits(limits)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_command_prints_the_table(tmp_path, capsys):
    assert figures.main([str(_whole_run(tmp_path))]) == 0
    assert "| largest magnitude | 1.38 | 0.37 | 1.60 |" in capsys.readouterr().out


def test_command_fails_without_a_run(tmp_path, capsys):
    assert figures.main([str(tmp_path / "RUN_none")]) == 1
    assert "no simulation summary" in capsys.readouterr().err
