"""Measurements of the whole-sensor runs: ngspice raw files, edge times, bus values, codes and temperatures.

Product code of the SERTEL benches (tests in tests/test_sertel_meas.py). Every function raises MeasureError on a
missing or garbled input rather than returning a default: a figure that can't be measured must fail its bench.
"""
import math
import re

import numpy as np

LSB_S = 10e-9 / 512          # one interpolator step: 10 ns / 16 taps / 32 steps
T_TRIM_K = 303.15            # the trim temperature, 30 C


class MeasureError(Exception):
    pass


# What ngspice prints when a run can't be trusted. d_cosim that fails to load its library only prints a message,
# and the run goes on without the controller.
SIMULATOR_FAILURES = ("Timestep too small", "simulation(s) aborted", "Error:", "ERROR", "failed to load",
                      "Cannot open")


def check_log(name, text, where):
    """Raise if an ngspice log shows a failure of the simulator."""
    for bad in SIMULATOR_FAILURES:
        if bad in text:
            raise MeasureError(f"{name}: ngspice printed '{bad}'; see {where}")


def read_raw(path, names=None):
    """Read an ngspice binary raw file (real transient data) into {lower-case name: numpy array}."""
    try:
        blob = open(path, "rb").read()
    except OSError as error:
        raise MeasureError(f"raw file {path}: {error}") from None
    at = blob.find(b"Binary:\n")
    if at < 0:
        raise MeasureError(f"raw file {path}: no Binary: section (write raw files with filetype=binary)")
    head = blob[:at].decode(errors="replace")
    try:
        nvars = int(re.search(r"No\. Variables:\s*(\d+)", head)[1])
        npoints = int(re.search(r"No\. Points:\s*(\d+)", head)[1])
        flags = re.search(r"Flags:\s*(.*)", head)[1]
    except TypeError:
        raise MeasureError(f"raw file {path}: header lacks the flags, variable or point count") from None
    if "complex" in flags:
        raise MeasureError(f"raw file {path}: complex data, not a transient")
    listing = head.split("Variables:\n", 1)[1].strip().splitlines()
    variables = [line.split()[1].lower() for line in listing if line.strip()]
    if len(variables) != nvars:
        raise MeasureError(f"raw file {path}: {len(variables)} variables listed, header says {nvars}")
    body = blob[at + len(b"Binary:\n"):]
    if len(body) < 8 * nvars * npoints or npoints < 2:
        raise MeasureError(f"raw file {path}: {len(body)} bytes of data, {8 * nvars * npoints} expected")
    data = np.frombuffer(body[:8 * nvars * npoints], dtype="<f8").reshape(npoints, nvars)
    found = {name: data[:, k].copy() for k, name in enumerate(variables)}
    if "time" not in found:
        raise MeasureError(f"raw file {path}: no time vector")
    if np.any(np.diff(found["time"]) < 0):
        raise MeasureError(f"raw file {path}: time is not increasing")
    for name in names or ():
        if name.lower() not in found:
            raise MeasureError(f"raw file {path}: no vector {name}")
    return found


def crossings(t, v, level, edge):
    """Times where v crosses level, rising ('rise') or falling ('fall'), by linear interpolation."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("crossings need two equal vectors of two points or more")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    above = v > level
    if edge == "rise":
        where = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        where = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[where], v[where + 1]
    return t[where] + (level - v0) / (v1 - v0) * (t[where + 1] - t[where])


def level_at(t, v, when):
    """The value of v at time when, linearly interpolated; outside the run is an error."""
    t = np.asarray(t, float)
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"time {when:.4g} s lies outside the run ({t[0]:.4g} to {t[-1]:.4g} s)")
    return float(np.interp(when, t, v))


def bus_at(t, bits, when, vdd):
    """The unsigned value of a bus (bits[0] is the LSB) at time when; a bit between 20% and 80% is an error."""
    value = 0
    for k, v in enumerate(bits):
        level = level_at(t, v, when) / vdd
        if 0.2 < level < 0.8:
            raise MeasureError(f"bus bit {k} sits at {level:.2f} of vdd at {when:.4g} s: not a logic level")
        value |= (level >= 0.8) << k
    return value


def one_hot_at(t, lines, when, vdd):
    """The index of the one line that is high at time when; none, several or a mid-level line is an error."""
    levels = [bus_at(t, [v], when, vdd) for v in lines]
    if sum(levels) != 1:
        raise MeasureError(f"{sum(levels)} of {len(lines)} one-hot lines are high at {when:.4g} s")
    return levels.index(1)


def first_rise(t, v, vdd, after=0.0):
    """The first rising crossing of vdd/2 after a time; none is an error."""
    times = crossings(t, v, vdd / 2, "rise")
    times = times[times > after]
    if not times.size:
        raise MeasureError("the signal never rises")
    return float(times[0])


def edge_before(times, when):
    """The last edge time at or before when; none is an error."""
    times = np.asarray(times, float)
    earlier = times[times <= when]
    if not earlier.size:
        raise MeasureError(f"no edge before {when:.4g} s")
    return float(earlier[-1])


def residual_lsb(t_c, t_d_trial, code, trial):
    """Sensing edge against the reference edge of the found code, in LSB.

    The last decision of a conversion sets the trial code N | 1 and keeps it when the reference edge comes first, so
    the trial is the code itself or one more. The reference edge at the code lies (trial - code) LSB before the one
    measured at the trial. A floor leaves the residual in [0, 1) LSB."""
    if trial - code not in (0, 1):
        raise MeasureError(f"trial {trial} is neither the code {code} nor one more")
    return (t_c - t_d_trial) / LSB_S + (trial - code)


def temperature_c(code, code_trim, alpha, t_trim_k=T_TRIM_K):
    """T = T_C (N_m / N_C)^(1/alpha), in Celsius."""
    if code <= 0 or code_trim <= 0 or alpha <= 0:
        raise MeasureError(f"codes and alpha must be positive: N_m {code}, N_C {code_trim}, alpha {alpha}")
    return t_trim_k * (code / code_trim) ** (1.0 / alpha) - 273.15


def resolution_c_per_lsb(points):
    """Largest temperature step per code between neighbouring points [(temp_c, code), ...] sorted by temperature.

    A code that does not grow with temperature has no resolution: infinity, which fails any bound."""
    if len(points) < 2:
        raise MeasureError("resolution needs codes at two temperatures or more")
    ordered = sorted(points)
    worst = 0.0
    for (t0, n0), (t1, n1) in zip(ordered, ordered[1:]):
        if t1 == t0:
            raise MeasureError(f"two codes at one temperature, {t0} C")
        worst = max(worst, (t1 - t0) / (n1 - n0) if n1 > n0 else math.inf)
    return worst


def worst_abs(values):
    """The largest magnitude; an empty list or a NaN is an error."""
    values = list(values)
    if not values or any(math.isnan(v) for v in values):
        raise MeasureError(f"no worst of {values}")
    return max(abs(v) for v in values)


def average(t, v, start, stop):
    """The time average of v over [start, stop]."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:.4g}-{stop:.4g} s lies outside the run")
    grid = np.linspace(start, stop, 20001)
    return float(np.trapezoid(np.interp(grid, t, v), grid) / (stop - start))


def average_power_w(t, i_supply, vdd, start, stop):
    """Average power drawn from a supply source over [start, stop]; ngspice's source current is negative when the
    source delivers, so the power is -vdd * mean(i)."""
    return -vdd * average(t, i_supply, start, stop)


# ngspice's analysis and load times are wall-clock seconds (checked against the kernel's count of a run's CPU)
RUSAGE = {"accepted": "Accepted timepoints", "rejected": "Rejected timepoints",
          "wall_s": "Transient analysis time", "load_s": "Transient load time"}


def parse_rusage(text):
    """The `rusage all` blocks of an ngspice log, in order: [{field: value}] for the fields of RUSAGE (cumulative
    counters of the run); a block that lacks a field or has a garbled number is an error."""
    blocks, current = [], {}
    for line in text.splitlines():
        for key, label in RUSAGE.items():
            found = re.fullmatch(rf"\s*{re.escape(label)}\s*=\s*(\S+)\s*", line)
            if found:
                try:
                    current[key] = float(found[1])
                except ValueError:
                    raise MeasureError(f"rusage: '{line.strip()}' is not a number") from None
        if current.keys() == RUSAGE.keys():
            blocks.append(current)
            current = {}
    if current:
        raise MeasureError(f"rusage: a block ends without {sorted(RUSAGE.keys() - current.keys())}")
    return blocks


def vreg_hold_cycles(text):
    """The controller's VREG_HOLD (clock cycles from VREG_EN to the earliest search), from sertel_ctrl.sv's text."""
    found = re.findall(r"localparam\s+logic\s*\[\s*\d+\s*:\s*0\s*\]\s*VREG_HOLD\s*=\s*(\d+)'d(\d+)\s*;", text)
    if len(found) != 1:
        raise MeasureError(f"the controller defines VREG_HOLD {len(found)} times, once wanted")
    width, value = (int(x) for x in found[0])
    if value < 1 or value >= 2 ** width:
        raise MeasureError(f"VREG_HOLD = {width}'d{value} is no hold")
    return value


def settle_ns(text):
    """The vreg_start deck's settle_ns, from its log: exactly one, a number of 0 ns or more."""
    found = re.findall(r"^settle_ns\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"the log holds {len(found)} settle_ns lines, one wanted")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"settle_ns = {found[0]}: not a number") from None
    if not value >= 0:
        raise MeasureError(f"settle_ns = {found[0]}: negative")
    return value
