# ----------------------------------------------------------------------
# calibration.py                   calibration bench of the PWM pixel
# ----------------------------------------------------------------------
"""python -m mespix.calibration, a command bench that signoff runs once a corner."""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from mespix import schedule

LEVELS = 8
I_0 = 1.35e-9
V_RESET, V_MIN, V_MAX = 1.4, 0.4, 1.4
V_LOW, V_HIGH = 0.4, 1.4              # V_func of code 0 and of code n - 1
V_LINE = 1.1                          # vramp during auto-zero
DELTA_V = 0.01
STEPS = 10000                         # t_max over Delta t
# Each vramp step follows its V_func step at t_k by five time constants of SW and
# C_SH at ss, so a pixel that trips on the step holds a settled code. A lead of
# 20 ns left 30 mV of a 143 mV code step on hold 35 ns after the step at ss,
# which puts the time constant near 22 ns. The code still changes at t_k, so the
# lead moves no boundary.
LEAD = 120e-9
# A pixel just past a boundary trips on a vramp step with a few millivolts of
# overdrive, or ramps slowly through its level, and V_func must hold its code
# until it decides. The transfer study found 0.5 us enough at 2 % from every
# boundary. out itself takes 0.4 us to 0.6 us to fall at 1 nA.
DECISION = 500e-9
EDGE = 10e-9
I_MEASURE = 10e-9
CURVE_STEP = 0.05                     # V between the levels of the charge curve
STEP = -0.2                           # dU of the gain and jump measurement
LADDER_STEP = -0.1                    # dU between the pixels of the vramp ladder
LADDER_COUNT = 7
EARLIEST = 0.3e-6                     # a ladder trip sooner after the step is no ramp crossing
SPICE_TIMEOUT = 600                   # seconds of wall time for one ngspice run
OXIDE = 8.3e-15                       # F/um2 of the 1.8 V devices' gates, for the hand check of C_X

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CalibrationError(Exception):
    """A measurement or a simulation failed; the bench exits non-zero."""


@dataclass(frozen=True)
class Pixel:
    current: float         # A
    code: int              # expected held code


# ----------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------

def pixels(currents, n: int = LEVELS) -> list[Pixel]:
    """One pixel at the middle of each code bin, top bin first, then one without photocurrent.

    Code n - k is held for i_k <= i < i_(k-1). The middle is the geometric mean
    of the bin's boundaries, twice i_1 for the top bin and half of i_(n-1) for
    the bin below i_(n-1).
    """
    currents = list(currents)
    if len(currents) != n - 1:
        raise ValueError(f"{len(currents)} boundaries for n = {n}")
    if any(later >= earlier for earlier, later in zip(currents, currents[1:])):
        raise ValueError("boundary currents must fall with k")
    bins = [Pixel(2 * currents[0], n - 1)]
    bins += [Pixel(math.sqrt(currents[k - 1] * currents[k - 2]), n - k) for k in range(2, n)]
    bins += [Pixel(currents[-1] / 2, 0), Pixel(0.0, 0)]
    return bins


def level(code: int, n: int = LEVELS) -> float:
    """V_func of a code."""
    return V_LOW + code * (V_HIGH - V_LOW) / (n - 1)


def held_code(volts: float, n: int = LEVELS) -> int | None:
    """The code within half a code of a held level, or None."""
    if volts is None or not math.isfinite(volts):
        return None
    step = (V_HIGH - V_LOW) / (n - 1)
    code = round((volts - V_LOW) / step)
    if not 0 <= code <= n - 1 or abs(volts - level(code, n)) >= step / 2:
        return None
    return code


def code_errors(expected: list, held: list, tripped: list, n: int = LEVELS) -> int:
    """Pixels whose held level is not their expected code, or that never tripped."""
    if not len(expected) == len(held) == len(tripped):
        raise ValueError("expected codes, held levels and trips differ in number")
    return sum(1 for code, volts, trip in zip(expected, held, tripped) if not trip or held_code(volts, n) != code)


# ----------------------------------------------------------------------
# Staircase
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Ladder:
    """vramp steps from V_line against the levels that they apply, V_min first."""
    steps: tuple
    levels: tuple

    def __post_init__(self):
        if len(self.steps) != len(self.levels) or len(self.steps) < 2:
            raise CalibrationError(f"{len(self.steps)} vramp steps for {len(self.levels)} levels")
        if any(value is None or not math.isfinite(value) for value in self.steps + self.levels):
            raise CalibrationError("a step or a level of the vramp ladder is no number")
        if any(later <= earlier for earlier, later in zip(self.levels, self.levels[1:])):
            raise CalibrationError(f"the levels {self.levels} of the vramp ladder do not rise")
        if any(later >= earlier for earlier, later in zip(self.steps, self.steps[1:])):
            raise CalibrationError(f"the steps {self.steps} of the vramp ladder do not fall")

    @classmethod
    def linear(cls, gain: float) -> "Ladder":
        """The ladder of one gain G, each level V applied as the step (V - V_min) / G."""
        if not gain or not math.isfinite(gain):
            raise CalibrationError(f"the vramp gain {gain} cannot apply a schedule")
        return cls((0.0, 1.0 / gain), (V_MIN, V_MIN + 1.0))

    def step(self, volts: float) -> float:
        """The vramp step that applies a level, linear between rungs and past the ends."""
        index = min(max(sum(1 for rung in self.levels if rung <= volts) - 1, 0), len(self.levels) - 2)
        low, high = self.levels[index], self.levels[index + 1]
        share = (volts - low) / (high - low)
        return self.steps[index] + share * (self.steps[index + 1] - self.steps[index])


def ladder(steps, trips, t_plain: float, curve: schedule.ChargeCurve, current: float, start: float) -> Ladder:
    """Levels of 10 nA pixels whose vramp stepped by STEPS at the start, from their trip times.

    The plain pixel trips at V_min, and a pixel that trips sooner has taken
    the charge of that time less. Its level lies where the charge curve holds
    that charge, and the comparator's own delay drops out of the difference.
    """
    steps, trips = list(steps), list(trips)
    if len(steps) != len(trips):
        raise CalibrationError(f"{len(trips)} trips for {len(steps)} ladder steps")
    for value in trips + [t_plain]:
        if value is None or not math.isfinite(value) or value < start + EARLIEST:
            raise CalibrationError(f"a ladder trip at {value} s is missing or is no ramp crossing")
    floor = curve.charge_at(V_MIN)
    levels = [curve.level_at(floor - current * (t_plain - trip)) for trip in trips]
    return Ladder(tuple([0.0] + steps), tuple([V_MIN] + levels))


def staircase(result: schedule.Schedule, rungs: Ladder, coupling: float = 0.0, n: int = LEVELS) -> list[tuple]:
    """(time after the start of integration, vramp, V_func) of each interval.

    Code n - k holds over (t_(k-1), t_k], with t_0 the start of integration,
    and code 0 from t_(n-1). V_k is applied as the vramp step of the ladder,
    which the deck makes LEAD after t_(k-1), and V_max follows t_(n-1).

    V_func falls by a code at each t_k and couples charge onto pd, so each V_k
    is applied where pd holds that charge more than Q(V_k).
    """
    if coupling is None or not math.isfinite(coupling):
        raise CalibrationError(f"the coupling {coupling} of V_func onto pd is no number")
    starts = [0.0] + list(result.times)
    steps = []
    for k, (start, volts) in enumerate(zip(starts, list(result.levels) + [result.v_max]), start=1):
        if k < n:
            volts = result.level_at(result.charge_at(volts) + coupling * (V_HIGH - level(n - k, n)))
        steps.append((start, V_LINE + rungs.step(volts), level(n - k, n)))
    return steps


def replay(currents, capacitance: float, result: schedule.Schedule, n: int = LEVELS,
           from_interval_start: bool = True) -> list:
    """Codes held by ideal comparators, pd falling at i / C against the trip staircase.

    With FROM_INTERVAL_START, V_k and code n - k hold over (t_(k-1), t_k].
    Otherwise both change only at t_k, the other reading of the document, so
    that V_(k-1) and code n - k + 1 hold over (t_(k-1), t_k]. A pixel that has
    not tripped by t_max holds code 0, which the frame end gives it.
    """
    ends = list(result.times) + [result.t_max]
    if from_interval_start:
        trips = list(result.levels) + [result.v_max]
        codes = [n - k for k in range(1, n + 1)]
    else:
        trips = [V_MIN] + list(result.levels)
        codes = [min(n - k + 1, n - 1) for k in range(1, n + 1)]
    held = []
    for current in currents:
        code = 0
        for end, trip, interval_code in zip(ends, trips, codes):
            if V_RESET - current * end / capacitance <= trip:
                code = interval_code
                break
        held.append(code)
    return held


# ----------------------------------------------------------------------
# Logs and netlists
# ----------------------------------------------------------------------

def measures(text: str, names) -> dict:
    """NAME = VALUE lines that ngspice printed, each name exactly once, else an error."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*({NUMBER})\s*(?:$|\s)", text)
        if len(values) != 1:
            raise CalibrationError(f"the log has {len(values)} values of {name}")
        found[name] = float(values[0])
    return found


def mim_constants(header: Path) -> tuple[float, float]:
    """camimc (F/um2) and cpmimc (F/um) from the files that the header includes."""
    values = {}
    paths = [Path(path) for path in re.findall(r"(?im)^\.include\s+\"?([^\"\s]+)\"?", Path(header).read_text())]
    for path in paths:
        if path.exists():
            for name, value in re.findall(r"(?i)\b(camimc|cpmimc)\s*=\s*(" + NUMBER + r")", path.read_text()):
                values[name.lower()] = float(value)
    if set(values) != {"camimc", "cpmimc"}:
        raise CalibrationError(f"the header's files give {sorted(values) or 'none'} of camimc and cpmimc")
    return values["camimc"], values["cpmimc"]


def coupling(netlist: Path, camimc: float, cpmimc: float) -> dict:
    """C_IN, C_RAMP and C_X of the comparator's x, from its MiM units, wiring and gates in the netlist."""
    text = Path(netlist).read_text()
    flat = re.search(r"(?ims)^\.subckt\s+pixel_pwm\b(.*?)^\.ends", text)
    inner = re.search(r"(?ims)^\.subckt\s+comparator\b(.*?)^\.ends", text)
    if inner:
        body, x, vin, vramp = inner[1], "x", "vin", "vramp"
    elif flat:
        body, x, vin, vramp = flat[1], "x1_x", "pd", "vramp"
    else:
        raise CalibrationError(f"{Path(netlist).name} holds neither pixel_pwm nor comparator")
    c_in = c_ramp = other = 0.0
    for line in re.sub(r"\n\+", " ", body).splitlines():
        words = line.split()
        if not words:
            continue
        values = {key.lower(): value for key, value in re.findall(r"(\w+)=(" + NUMBER + r")", line)}
        if "cap_mim_m3_1" in line:
            nets = words[1:3]
            if x not in nets:
                continue
            w, l = float(values["w"]), float(values["l"])
            farads = camimc * w * l + cpmimc * 2 * (w + l)
        elif words[0][0] in "cC" and len(words) >= 4 and x in words[1:3]:
            nets = words[1:3]
            farads = _farads(words[3])
        elif "fet_01v8" in line and len(words) > 3 and words[2] == x:
            nets = [x, "gate"]
            farads = OXIDE * float(values["w"]) * float(values["l"])
        else:
            continue
        partner = nets[1] if nets[0] == x else nets[0]
        if partner == vin:
            c_in += farads
        elif partner == vramp:
            c_ramp += farads
        else:
            other += farads
    if not c_in or not c_ramp:
        raise CalibrationError(f"no MiM capacitance joins {x} to {vin} and {vramp} in {Path(netlist).name}")
    return {"c_in": c_in, "c_ramp": c_ramp, "c_x": c_in + c_ramp + other}


def feedthrough(netlist: Path) -> float:
    """Capacitance of the pixel's extracted wiring between pd and vfunc or hold."""
    flat = re.search(r"(?ims)^\.subckt\s+pixel_pwm\b(.*?)^\.ends", Path(netlist).read_text())
    if not flat:
        raise CalibrationError(f"{Path(netlist).name} holds no pixel_pwm")
    total = 0.0
    for line in re.sub(r"\n\+", " ", flat[1]).splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC" and "pd" in words[1:3]:
            partner = words[2] if words[1] == "pd" else words[1]
            if partner in ("vfunc", "hold"):
                total += _farads(words[3])
    if not total:
        raise CalibrationError(f"no capacitance joins pd to vfunc or hold in {Path(netlist).name}")
    return total


def _farads(text: str) -> float:
    match = re.fullmatch(r"(" + NUMBER + r")([fpnu]?)", text.lower())
    if not match:
        raise CalibrationError(f"unread capacitance {text}")
    return float(match[1]) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}[match[2]]


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

# The photocurrent falls to zero below 0.3 V, within 3 ppm of its value at V_min.
# With the cut of the pixel's benches (0.1 V), a pixel that tripped early lies
# near vss when the staircase steps vramp down, and the solver stops.
PHOTOCURRENT = "b{name} {node} 0 i={{{current}*(1+tanh((v({node})-0.3)/15m))/2}}"

# Every pixel gets its own bias generator, outside the pixel, because a decision
# kicks vbias through the sources' gates. Its supply source is its own, so that its
# current is not counted as the pixel's.
BIAS = 3e-6
GENERATOR = ("vvdd_{node} vdd_{node} 0 {vdd}\n"
             "x{node} {node} {node} vdd_{node} vdd_{node} sky130_fd_pr__pfet_01v8 w=0.42 l=1\n"
             "i{node} {node} 0 {current}")


def _frame(vdd: float, v_ref: float) -> tuple[str, float]:
    """Auto-zero at v_ref, reset to V_reset, integration from the fall of rst; returns lines and its time."""
    t_end = 1e-6 + EDGE
    t_rst = t_end + 1e-6
    lines = f"""
vvdd  vdd   0 {vdd}
vvss  vss   0 0
vvcol col   0 0.9
vvsel sel   0 0
vselb sel_b 0 {vdd}
vaz   az    0 pwl(0 {vdd} 1u {vdd} {t_end} 0)
vazb  az_b  0 pwl(0 0 1u 0 {t_end} {vdd})
vvrst vrst  0 pwl(0 {v_ref} {t_end + 0.2e-6} {v_ref} {t_end + 0.3e-6} {V_RESET})
vrst  rst   0 pwl(0 {vdd} {t_rst} {vdd} {t_rst + EDGE} 0)
vrstb rst_b 0 pwl(0 0 {t_rst} 0 {t_rst + EDGE} {vdd})
"""
    return lines, t_rst + EDGE / 2


def _head(title: str, header: Path, netlist: Path) -> str:
    # reltol and the photocurrent follow the pixel's benches (doc/pixel_pwm.rst, Section 4)
    return f"""{title}
.include {header}
.include {netlist}
.option gmin=1e-15 reltol=1e-4 abstol=1e-15 vntol=1e-8 chgtol=1e-18
"""


def curve_levels() -> list:
    """Levels of the charge curve, V_reset - 50 mV down to V_min."""
    count = round((V_RESET - V_MIN) / CURVE_STEP)
    return [round(V_RESET - CURVE_STEP * step, 6) for step in range(1, count + 1)]


def measure_deck(header: Path, netlist: Path, vdd: float) -> tuple[str, float]:
    """Pixels auto-zeroed at V_min: plain, with the vramp step, with rst open and the step, dark,
    with V_func stepped over its range, and the ladder.

    The third and fourth have no photocurrent.
    """
    frame, start = _frame(vdd, V_MIN)
    long = 180e-15 * (V_RESET - V_MIN) / I_MEASURE
    step_at = start + 1e-6
    stop = start + 1.1 * long
    text = _head("pixel calibration measures", header, netlist) + frame + f"""
vvfunc vfunc 0 {V_LOW}
vline  line  0 {V_LINE}
vstep  ramp  0 pwl(0 {V_LINE} {step_at} {V_LINE} {step_at + EDGE} {V_LINE + STEP})
xplain pd_plain vrst rst rst_b az az_b line vbias_plain vfunc out_plain sel sel_b col vdd vss pixel_pwm
xstep  pd_step  vrst rst rst_b az az_b ramp vbias_step  vfunc out_step  sel sel_b col vdd vss pixel_pwm
xjump  pd_jump  vrst rst rst_b az az_b ramp vbias_jump  vfunc out_jump  sel sel_b col vdd vss pixel_pwm
xdark  pd_dark  vrst rst rst_b az az_b line vbias_dark  vfunc out_dark  sel sel_b col vdd vss pixel_pwm
vcode  vfunc_code 0 pwl(0 {V_HIGH} {step_at} {V_HIGH} {step_at + EDGE} {V_LOW})
xcode  pd_code  vrst rst rst_b az az_b line vbias_code  vfunc_code out_code sel sel_b col vdd vss pixel_pwm
{GENERATOR.format(node="vbias_plain", vdd=vdd, current=BIAS)}
{GENERATOR.format(node="vbias_step", vdd=vdd, current=BIAS)}
{GENERATOR.format(node="vbias_jump", vdd=vdd, current=BIAS)}
{GENERATOR.format(node="vbias_dark", vdd=vdd, current=BIAS)}
{GENERATOR.format(node="vbias_code", vdd=vdd, current=BIAS)}
{PHOTOCURRENT.format(name="plain", node="pd_plain", current=I_MEASURE)}
{PHOTOCURRENT.format(name="step", node="pd_step", current=I_MEASURE)}
{PHOTOCURRENT.format(name="code", node="pd_code", current=I_MEASURE)}
.ic v(xplain.hold)={V_LOW} v(xstep.hold)={V_LOW} v(xjump.hold)={V_LOW} v(xdark.hold)={V_LOW} v(xcode.hold)={V_HIGH}
.tran 1n {stop} 0 0.1u
.meas tran t_a     when v(pd_plain)={V_RESET - 0.05} fall=1 td={start}
.meas tran t_b     when v(pd_plain)={V_MIN} fall=1 td={start}
.meas tran dark_a  find v(pd_dark) when v(pd_plain)={V_RESET - 0.05} fall=1 td={start}
.meas tran dark_b  find v(pd_dark) when v(pd_plain)={V_MIN} fall=1 td={start}
.meas tran dark_fall param='dark_a-dark_b'
.meas tran t_plain when v(out_plain)={vdd / 2} fall=1 td={start}
.meas tran t_step  when v(out_step)={vdd / 2} fall=1 td={start}
.meas tran t_code  when v(out_code)={vdd / 2} fall=1 td={start}
.meas tran j_before find v(pd_jump) at={step_at - 0.1e-6}
.meas tran j_after  find v(pd_jump) at={step_at + 0.5e-6}
"""
    for index, volts in enumerate(curve_levels()):
        text += f".meas tran curve{index} when v(pd_plain)={volts} fall=1 td={start}\n"

    # vramp ladder, each rung stepped as rst opens, as the schedule's first level is
    for rung in range(1, LADDER_COUNT + 1):
        node = f"ladder{rung}"
        text += (f"v{node} ramp_{node} 0 pwl(0 {V_LINE} {start} {V_LINE} {start + EDGE} "
                 f"{V_LINE + LADDER_STEP * rung:.6f})\n"
                 f"x{node} pd_{node} vrst rst rst_b az az_b ramp_{node} vbias_{node} vfunc out_{node} sel sel_b col "
                 "vdd vss pixel_pwm\n"
                 + GENERATOR.format(node=f"vbias_{node}", vdd=vdd, current=BIAS) + "\n"
                 + PHOTOCURRENT.format(name=node, node=f"pd_{node}", current=I_MEASURE) + "\n"
                 f".ic v(x{node}.hold)={V_LOW}\n"
                 f".meas tran {node} when v(out_{node})={vdd / 2} fall=1 td={start}\n")
    return text + ".end\n", start


def scale_deck(header: Path, netlist: Path, vdd: float, steps: list, t_max: float, currents: list) -> str:
    """Every pixel of one scale in one frame against the vramp and V_func staircase."""
    frame, start = _frame(vdd, V_MIN)
    vramp = [(0.0, V_LINE), (start, V_LINE), (start + EDGE, steps[0][1])]
    vfunc = [(0.0, steps[0][2])]
    for time, ramp, func in steps[1:]:
        at = start + time
        vfunc += [(at - EDGE, vfunc[-1][1]), (at, func)]
        vramp += [(at + LEAD, vramp[-1][1]), (at + LEAD + EDGE, ramp)]
    frame_end = start + t_max
    lift = frame_end + LEAD
    top = frame_end + 1e-6
    read = frame_end + 2e-6
    vfunc += [(frame_end - EDGE, vfunc[-1][1]), (frame_end, level(0)), (top, level(0)), (top + EDGE, level(LEVELS - 1))]
    vramp += [(lift, vramp[-1][1]), (lift + EDGE, 0.0)]
    text = _head("pixel calibration scale", header, netlist) + frame
    text += "vvfunc vfunc 0 pwl(" + " ".join(f"{time:.6e} {volts:.6f}" for time, volts in vfunc) + ")\n"
    text += "vvramp vramp 0 pwl(" + " ".join(f"{time:.6e} {volts:.6f}" for time, volts in vramp) + ")\n"
    for index, current in enumerate(currents):
        text += (f"xp{index} pd{index} vrst rst rst_b az az_b vramp vbias{index} vfunc out{index} sel sel_b col vdd vss "
                 "pixel_pwm\n"
                 + GENERATOR.format(node=f"vbias{index}", vdd=vdd, current=BIAS) + "\n"
                 + PHOTOCURRENT.format(name=f"p{index}", node=f"pd{index}", current=current) + "\n")
    text += ".ic " + " ".join(f"v(xp{index}.hold)={V_LOW}" for index in range(len(currents))) + "\n"
    text += f".tran 1n {read + 0.2e-6} 0 0.2u\n"
    for index in range(len(currents)):
        text += f".meas tran trip{index} when v(out{index})={vdd / 2} fall=1 td={start}\n"
        text += f".meas tran held{index} find v(xp{index}.hold) at={read}\n"
    return text + ".end\n", start


def pulse_deck(header: Path, netlist: Path, vdd: float, root: Path) -> str:
    """The pulse bench's own deck at 10 nA, for its cpd_ff at this corner."""
    lines = (root / "benches/pulse.sp").read_text().splitlines()
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:])
    text = re.sub(r"(?m)^\.param vdd=\S+ iph=\S+", f".param vdd={vdd} iph={I_MEASURE}", text)
    if f"iph={I_MEASURE}" not in text:
        raise CalibrationError("the pulse bench's deck has no .param vdd iph line to set")
    return text + "\n"


def run(deck: str, folder: Path, name: str) -> str:
    """Run one deck in batch ngspice with one thread; returns its log."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=SPICE_TIMEOUT, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise CalibrationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CalibrationError(f"{name}: ngspice ran past {SPICE_TIMEOUT} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    # A measure that finds no crossing is reported in the log and is no failed simulation.
    if done.returncode != 0 or re.search(r"(?i)timestep too small|simulation\(s\) aborted|error on line|"
                                         r"unknown subckt|could not find", log):
        raise CalibrationError(f"{name}: ngspice failed; see {folder / (name + '.log')}")
    return log


# ----------------------------------------------------------------------
# Dark current and charge curve
# ----------------------------------------------------------------------

def dark_current(current: float, fall: float, swing: float) -> float:
    """i_d from a dark pixel's fall over the interval in which a lit pixel falls by SWING.

    The dark pixel sits near V_reset, so its fall and the lit pixel's share
    C_PD, and i_d / (I + i_d) = fall / swing.
    """
    for name, value in (("current", current), ("fall", fall), ("swing", swing)):
        if value is None or not math.isfinite(value):
            raise CalibrationError(f"the dark pixel's {name} {value} is no measurement")
    if not current > 0 or not swing > 0:
        raise CalibrationError(f"current {current} A and swing {swing} V must be positive")
    share = fall / swing
    if share < 0:
        raise CalibrationError(f"the dark pixel rose by {-fall * 1e3:.4g} mV, and a negative dark current "
                               "is not scheduled")
    if share >= 1:
        raise CalibrationError(f"the dark pixel fell by {fall:.4g} V, as far as the lit pixel")
    return current * share / (1 - share)


def charge_curve(levels, crossings, start: float, current: float) -> schedule.ChargeCurve:
    """Q(V) from the times at which a pixel under CURRENT crosses each level, Q(V_reset) = 0.

    The charge runs from the start of integration, so it holds the charge
    that the fall of rst injects, as a pixel of the schedule sees it.
    """
    levels, crossings = list(levels), list(crossings)
    if len(levels) != len(crossings):
        raise CalibrationError(f"{len(crossings)} crossings for {len(levels)} levels")
    if any(time is None or not math.isfinite(time) or time <= start for time in crossings):
        raise CalibrationError("a crossing of the charge curve is missing or lies before the start of integration")
    try:
        return schedule.ChargeCurve([V_RESET] + levels, [0.0] + [current * (time - start) for time in crossings])
    except schedule.ScheduleInputError as error:
        raise CalibrationError(f"the charge curve is no measurement: {error}") from None


@dataclass(frozen=True)
class Measurement:
    capacitance: float     # F, over V_reset - 50 mV to V_min
    gain: float            # G of vramp
    jump: float            # J of pd
    dark_current: float    # A
    curve: schedule.ChargeCurve
    rungs: Ladder
    coupling: float        # F, charge onto pd for each volt that V_func falls


def measure(header: Path, netlist: Path, folder: Path, vdd: float) -> Measurement:
    """C_PD, G, J, i_d and Q(V) at this corner."""
    log = run(measure_deck(header, netlist, vdd)[0], folder, "measure")
    levels = curve_levels()
    # The fall is printed as its own measure, because each level alone is
    # printed to 1 uV, about 5 % of the fall at 0.2 pA.
    names = ["t_a", "t_b", "t_plain", "t_step", "t_code", "j_before", "j_after", "dark_fall"]
    rungs = [f"ladder{rung}" for rung in range(1, LADDER_COUNT + 1)]
    found = measures(log, names + [f"curve{index}" for index in range(len(levels))] + rungs)
    swing = V_RESET - 0.05 - V_MIN
    dark = dark_current(I_MEASURE, found["dark_fall"], swing)
    total = I_MEASURE + dark
    capacitance = total * (found["t_b"] - found["t_a"]) / swing
    gain = -total * (found["t_step"] - found["t_plain"]) / (capacitance * STEP)
    jump = (found["j_after"] - found["j_before"]) / STEP
    if not capacitance > 0 or not math.isfinite(gain) or not math.isfinite(jump):
        raise CalibrationError(f"C {capacitance}, G {gain} or J {jump} is no measurement")
    _, start = _frame(vdd, V_MIN)
    curve = charge_curve(levels, [found[f"curve{index}"] for index in range(len(levels))], start, total)
    steps = [LADDER_STEP * rung for rung in range(1, LADDER_COUNT + 1)]
    rungs = ladder(steps, [found[name] for name in rungs], found["t_plain"], curve, total, start)
    coupling = total * (found["t_plain"] - found["t_code"]) / (V_HIGH - V_LOW)
    if not math.isfinite(coupling):
        raise CalibrationError(f"the coupling {coupling} of V_func onto pd is no measurement")
    return Measurement(capacitance, gain, jump, dark, curve, rungs, coupling)


def curve_table(result: Measurement) -> str:
    """Q(V) beside C (V_reset - V), one line a level."""
    lines = [f"{'V (V)':>7} {'Q (fC)':>9} {'C (V_reset - V) (fC)':>21} {'ratio':>7}"]
    for volts, charge in zip(result.curve.levels[1:], result.curve.charges[1:]):
        single = result.capacitance * (V_RESET - volts)
        lines.append(f"{volts:>7.3f} {charge * 1e15:>9.3f} {single * 1e15:>21.3f} {charge / single:>7.4f}")
    return "\n".join(lines)


def plan(result: Measurement, kind: str) -> schedule.Schedule:
    """The schedule of one n = 8 scale with the measured C, i_d and Q(V)."""
    t_max = result.capacitance * (V_RESET - V_MIN) / I_0
    dt = t_max / STEPS
    return schedule.schedule(schedule.scale(kind, I_0, LEVELS), result.capacitance, V_RESET, V_MIN, V_MAX, t_max,
                             dt, DELTA_V, schedule.process_times(LEVELS, dt, LEAD + DECISION),
                             dark_current=result.dark_current, charge=result.curve)


def frame(header: Path, netlist: Path, folder: Path, vdd: float, result: schedule.Schedule, rungs: Ladder,
          coupling: float, currents: list, name: str) -> tuple[list, list]:
    """Held levels and trip times, from the start of integration, of pixels in one frame of a schedule."""
    deck, start = scale_deck(header, netlist, vdd, staircase(result, rungs, coupling), result.t_max, currents)
    log = run(deck, folder, name)
    held, trips = [], []
    for index in range(len(currents)):
        held.append(measures(log, [f"held{index}"])[f"held{index}"])
        trip = re.findall(rf"(?m)^trip{index}\s*=\s*({NUMBER})", log)
        trips.append(float(trip[0]) - start if trip else None)
    return held, trips


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def calibrate(header: Path, netlist: Path, folder: Path, vdd: float, root: Path) -> dict:
    """Every figure of the bench at one corner, as name -> value."""
    result = measure(header, netlist, folder, vdd)
    capacitance, gain, jump = result.capacitance, result.gain, result.jump
    figures = {"cpd_ff": capacitance * 1e15, "vramp_gain": gain, "vramp_jump": jump,
               "dark_current_pa": result.dark_current * 1e12, "vfunc_coupling_ff": result.coupling * 1e15}
    print(f"mespix: dark current {result.dark_current * 1e12:.4g} pA, charge curve at 10 nA\n" + curve_table(result),
          file=sys.stderr)
    print("mespix: vramp ladder, step (V) and level (V), against one gain G\n"
          + "\n".join(f"{step:>8.3f} {volts:>8.4f} {V_MIN + gain * step:>8.4f}"
                      for step, volts in zip(result.rungs.steps, result.rungs.levels)), file=sys.stderr)

    # hand checks: J and G against the netlist's capacitances, C against the pulse bench
    camimc, cpmimc = mim_constants(header)
    parts = coupling(netlist, camimc, cpmimc)
    jump_hand = parts["c_ramp"] * parts["c_in"] / (parts["c_x"] * capacitance)
    figures["jump_ratio"] = jump / jump_hand
    figures["gain_ratio"] = gain / -(parts["c_ramp"] / parts["c_in"] + jump)
    figures["coupling_ratio"] = result.coupling / feedthrough(netlist)
    pulse = measures(run(pulse_deck(header, netlist, vdd, root), folder, "pulse"), ["cpd_ff"])
    figures["cpd_ratio"] = figures["cpd_ff"] / pulse["cpd_ff"]

    # each scale in one transient
    for kind, name in (("linear", "linear_code_errors"), ("log", "log_code_errors")):
        bins = pixels(schedule.scale(kind, I_0, LEVELS))
        try:
            planned = plan(result, kind)
        except schedule.ScheduleError as error:
            print(f"mespix: the {kind} schedule is rejected, {error}", file=sys.stderr)
            figures[name] = float(len(bins) - 1)
            continue
        print(f"mespix: {kind} schedule at C = {capacitance * 1e15:.1f} fF\n" + schedule.table(planned),
              file=sys.stderr)
        held, trips = frame(header, netlist, folder, vdd, planned, result.rungs, result.coupling,
                            [pixel.current for pixel in bins], kind)
        for index, pixel in enumerate(bins):
            shown = "none" if trips[index] is None else f"{trips[index] * 1e6:.3f} us"
            print(f"mespix: {kind} pixel {index} at {pixel.current * 1e9:.4g} nA, code {pixel.code}: trip {shown}, "
                  f"held {held[index]:.4f} V, code {held_code(held[index])}", file=sys.stderr)
        figures[name] = float(code_errors([pixel.code for pixel in bins], held, trips))
    return figures


def command(bench) -> int:
    """Run a command bench on signoff's header, netlist, folder and supply, and print its figures."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"mespix: error: {error.args[0]} is not set; signoff runs this bench", file=sys.stderr)
        return 1
    try:
        figures = bench(header, netlist, folder, vdd)
    except (CalibrationError, ValueError, OSError) as error:
        print(f"mespix: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None) -> int:
    return command(lambda header, netlist, folder, vdd: calibrate(header, netlist, folder, vdd, Path.cwd()))


if __name__ == "__main__":
    sys.exit(main())
