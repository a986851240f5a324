#!/usr/bin/env python3
"""Charge pump mismatch from the cp bench"""

import math
import os
import sys

# agreement asked of the superposition check, as a share of the mean pump current
SUPERPOSITION_TOLERANCE = 0.005
POINTS = 41

# pulse trains, one file per hold level, offsets from vdd/2
PULSE_FILES = ("cp_pulse0.dat", "cp_pulse1.dat", "cp_pulse2.dat")
LEVELS = (-0.2, 0.0, 0.2)
PULSE_COLUMNS = ("time", "outp_current", "outm_current", "up_volts", "dn_volts", "vdd_volts")
PERIOD = 4e-9
PERIODS = 6
KEPT = (2, 3, 4, 5)
NOMINAL_UA = 200.0

# Period k's window starts 180 ps before its first control edge (0.98 ns + 4 ns k) and
# ends at the next one's start, so each boundary lies in quiet time 3.6 ns after a reset.
WINDOW_START = 0.8e-9

# Periods 3 and 6 carry the same widths, so the fit's residual is their disagreement:
# the largest residual allowed, as a share of the period's pulse charge
RESIDUAL_TOLERANCE = 0.02

# The source and the sink width must each vary by this share of their mean over the
# kept periods, and not in step with each other, or the fit cannot tell them apart.
WIDTH_SPREAD = 0.1
WIDTH_CORRELATION = 0.95


class BenchError(Exception):
    pass


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_columns(path, columns):
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or is_number(lines[0][0]):
        raise BenchError(f"{path} has no header line")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise BenchError(f"{path} lacks the columns {', '.join(missing)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise BenchError(f"{path} line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path} line {number} holds a value that is not finite")
        rows.append(dict(zip(header, values)))
    return {name: [row[name] for row in rows] for name in columns}


def read_table(path, columns):
    table = read_columns(path, columns)
    count = len(table[columns[0]])
    if count != POINTS:
        raise BenchError(f"{path} has {count} points, expected {POINTS}")
    return table


def mismatch_pct(source, sink):
    """|I_source - I_sink| over their mean, in percent; both given as magnitudes"""
    if source <= 0 or sink <= 0:
        raise BenchError(f"source {source:.4g} A and sink {sink:.4g} A must both flow in their own sense")
    return 100.0 * abs(source - sink) / ((source + sink) / 2.0)


def evaluate(up, down, both, off):
    """Worst mismatch of both outputs over the sweep, the pump current at mid-range and the leakage"""
    for name, table in (("dn", down), ("both", both), ("off", off)):
        if any(abs(a - b) > 1e-6 for a, b in zip(up["force_v"], table["force_v"])):
            raise BenchError(f"the {name} sweep does not force the same voltages as the up sweep")

    worst = None
    leakage = 0.0
    for index in range(POINTS):
        # UP sources into outp and sinks from outm; DN the reverse
        outp_source, outp_sink = up["up_outp"][index], -down["dn_outp"][index]
        outm_source, outm_sink = down["dn_outm"][index], -up["up_outm"][index]
        for output, source, sink, measured, leak in (
            ("outp", outp_source, outp_sink, both["both_outp"][index], off["off_outp"][index]),
            ("outm", outm_source, outm_sink, both["both_outm"][index], off["off_outm"][index]),
        ):
            value = mismatch_pct(source, sink)

            # both on must equal the difference of the single runs once the leakage of the
            # clamped, switched-off branches (both off) is taken out
            expected = source - sink - leak
            if abs(measured - expected) > SUPERPOSITION_TOLERANCE * (source + sink) / 2.0:
                raise BenchError(
                    f"{output} at {up['force_v'][index]:.3f} V: both on gives {measured:.6g} A,"
                    f" the single runs less the leakage give {expected:.6g} A"
                )
            leakage = max(leakage, abs(leak))
            if worst is None or value > worst[0]:
                worst = (value, up["force_v"][index])

    middle = POINTS // 2
    return {
        "mismatch_pct": worst[0],
        "worst_volts": worst[1],
        "i_up_ua": 1e6 * up["up_outp"][middle],
        "i_dn_ua": -1e6 * down["dn_outp"][middle],
        "leak_ua": 1e6 * leakage,
    }


def window(period):
    start = WINDOW_START + PERIOD * period
    return start, start + PERIOD


def read_record(path):
    """One pulse train's raw time points, checked to cover every period"""
    record = read_columns(path, PULSE_COLUMNS)
    time = record["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise BenchError(f"{path} has time points out of order")
    first, last = window(0)[0], window(PERIODS - 1)[1]
    if not time or time[0] > first or time[-1] < last:
        span = f"{time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns" if time else "nothing"
        raise BenchError(f"{path} covers {span}, too few periods: {PERIODS} need {first * 1e9:.3f} to {last * 1e9:.3f} ns")
    return record


def interpolate(time, values, index, at):
    earlier, later = time[index - 1], time[index]
    if later == earlier:
        return values[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (at - earlier) / (later - earlier)


def charge(time, current, start, end):
    """Trapezoid integral of the current from start to end, over the raw time points"""
    total = 0.0
    previous_time = start
    previous_current = None
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        if previous_current is None:
            previous_current = interpolate(time, current, index, start)
        if time[index] >= end:
            total += 0.5 * (previous_current + interpolate(time, current, index, end)) * (end - previous_time)
            return total
        total += 0.5 * (previous_current + current[index]) * (time[index] - previous_time)
        previous_time, previous_current = time[index], current[index]
    raise BenchError(f"the record ends before {end * 1e9:.3f} ns")


def pulse_width(record, control, period, path):
    """Width of one control pulse at half of v(vdd), from its rising and falling crossings"""
    time, volts, supply = record["time"], record[control], record["vdd_volts"]
    start, end = window(period)
    crossings = []
    for index in range(1, len(time)):
        if time[index] <= start or time[index - 1] >= end:
            continue
        before = volts[index - 1] - supply[index - 1] / 2.0
        after = volts[index] - supply[index] / 2.0
        if (before < 0.0) == (after < 0.0):
            continue
        at = time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
        if start <= at < end:
            crossings.append((at, after >= 0.0))
    name = control.split("_")[0].upper()
    if [rising for _, rising in crossings] != [True, False]:
        raise BenchError(
            f"{path} period {period + 1}: {name} crosses half of v(vdd) {len(crossings)} times, expected one pulse"
        )
    return crossings[1][0] - crossings[0][0]


def check_widths(source, sink, where):
    """Refuse widths that cannot separate the source current, the sink current and the fixed charge"""
    spreads = []
    for name, widths in (("source", source), ("sink", sink)):
        mean = sum(widths) / len(widths)
        spread = math.sqrt(sum((width - mean) ** 2 for width in widths) / len(widths))
        if spread < WIDTH_SPREAD * mean:
            raise BenchError(
                f"{where}: the {name} widths vary by {100 * spread / mean:.1f} % of their mean,"
                f" under the {100 * WIDTH_SPREAD:.0f} % a well-posed fit needs"
            )
        spreads.append((mean, spread))
    (source_mean, source_spread), (sink_mean, sink_spread) = spreads
    covariance = sum((a - source_mean) * (b - sink_mean) for a, b in zip(source, sink)) / len(source)
    correlation = covariance / (source_spread * sink_spread)
    if abs(correlation) > WIDTH_CORRELATION:
        raise BenchError(
            f"{where}: the source and sink widths move together (correlation {correlation:.3f}),"
            f" so the fit cannot tell the currents apart"
        )


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting on a small square system"""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0.0:
            raise BenchError("the pulse fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for k in range(column, size + 1):
                rows[row][k] -= factor * rows[column][k]
    solution = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][k] * solution[k] for k in range(row + 1, size))
        solution[row] = (rows[row][size] - known) / rows[row][row]
    return solution


def fit_charges(source, sink, charges):
    """Least-squares fit of Q = I_src w_src - I_snk w_snk + F; returns I_src, I_snk, F in SI units"""
    # Scale to ps and fC to keep the normal equations well conditioned.
    design = [(1e12 * a, -1e12 * b, 1.0) for a, b in zip(source, sink)]
    target = [1e15 * q for q in charges]
    normal = [[sum(row[i] * row[j] for row in design) for j in range(3)] for i in range(3)]
    right = [sum(row[i] * q for row, q in zip(design, target)) for i in range(3)]
    slope_source, slope_sink, fixed = solve(normal, right)
    return 1e-3 * slope_source, 1e-3 * slope_sink, 1e-15 * fixed


def fit_level(record, path):
    """Mean supply of one pulse train and, per output, its fitted currents, fixed charge, settling and worst miss"""
    widths = {control: [pulse_width(record, control, period, path) for period in KEPT] for control in ("up_volts", "dn_volts")}
    time = record["time"]
    supply = sum(record["vdd_volts"]) / len(record["vdd_volts"])
    outputs = {}
    # UP sources into outp and sinks from outm; DN the reverse
    for output, source, sink in (("outp", "up_volts", "dn_volts"), ("outm", "dn_volts", "up_volts")):
        where = f"{path} {output}"
        charges = [charge(time, record[f"{output}_current"], *window(period)) for period in KEPT]
        check_widths(widths[source], widths[sink], where)
        source_current, sink_current, fixed = fit_charges(widths[source], widths[sink], charges)
        if source_current <= 0 or sink_current <= 0:
            raise BenchError(
                f"{where}: source {1e6 * source_current:.4g} uA and sink {1e6 * sink_current:.4g} uA"
                f" must both flow in their own sense"
            )
        misses = []
        for period, a, b, q in zip(KEPT, widths[source], widths[sink], charges):
            pulse = source_current * a + sink_current * b
            residual = q - (source_current * a - sink_current * b + fixed)
            misses.append((abs(residual) / pulse, period, residual, pulse))
        third, sixth = charges[KEPT.index(2)], charges[KEPT.index(5)]
        if third == 0.0:
            raise BenchError(f"{where}: the third period moves no charge, so the settling cannot be measured")
        outputs[output] = {
            "source": source_current,
            "sink": sink_current,
            "fixed": fixed,
            "settling": 100.0 * (sixth - third) / third,
            "miss": max(misses),
        }
    return supply, outputs


def check_residual(outputs, path):
    """Refuse a fit that misses any period's charge by more than the tolerance"""
    for output, fit in outputs.items():
        share, period, residual, pulse = fit["miss"]
        if share > RESIDUAL_TOLERANCE:
            raise BenchError(
                f"{path} {output} period {period + 1}: the fit misses the charge by {1e15 * residual:.3f} fC,"
                f" over {100 * RESIDUAL_TOLERANCE:.0f} % of the {1e15 * pulse:.3f} fC pulse charge,"
                f" so periods of equal widths disagree and the pump has not settled"
            )


def evaluate_pulses(records):
    """Worst pulse mismatch, currents, fixed charge and settling over the hold levels"""
    worst = None
    farthest = {}
    fixed = None
    settling = None
    for level, (supply, outputs) in zip(LEVELS, records):
        volts = supply / 2.0 + level
        for output in ("outp", "outm"):
            fit = outputs[output]
            value = mismatch_pct(fit["source"], fit["sink"])
            if worst is None or value > worst[0]:
                worst = (value, volts, output)
            for role in ("source", "sink"):
                current = 1e6 * fit[role]
                key = (output, role)
                if key not in farthest or abs(current - NOMINAL_UA) > abs(farthest[key] - NOMINAL_UA):
                    farthest[key] = current
            if fixed is None or abs(fit["fixed"]) > abs(fixed):
                fixed = fit["fixed"]
            if settling is None or abs(fit["settling"]) > abs(settling):
                settling = fit["settling"]
    return {
        "pulse_mismatch_pct": worst[0],
        "pulse_worst_volts": worst[1],
        "pulse_worst_outm": 1 if worst[2] == "outm" else 0,
        "pulse_ua": [farthest[(output, role)] for output in ("outp", "outm") for role in ("source", "sink")],
        "fixed_fc": 1e15 * fixed,
        "settling_pct": settling,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cp_post: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    # steady currents
    try:
        up = read_table(os.path.join(folder, "cp_up.dat"), ("force_v", "up_outp", "up_outm"))
        down = read_table(os.path.join(folder, "cp_dn.dat"), ("force_v", "dn_outp", "dn_outm"))
        both = read_table(os.path.join(folder, "cp_both.dat"), ("force_v", "both_outp", "both_outm"))
        off = read_table(os.path.join(folder, "cp_off.dat"), ("force_v", "off_outp", "off_outm"))
        result = evaluate(up, down, both, off)
    except BenchError as error:
        print(f"cp_post: {error}", file=sys.stderr)
        return 1
    print(f"worst_volts = {result['worst_volts']:.3f}")
    print(f"i_up_ua = {result['i_up_ua']:.4f}")
    print(f"i_dn_ua = {result['i_dn_ua']:.4f}")
    print(f"leak_ua = {result['leak_ua']:.4f}")
    print(f"mismatch_pct = {result['mismatch_pct']:.5f}")

    # Pulse trains. A train that cannot be read or fitted prints no pulse figure, so its rows
    # fail as not measured, while the steady figures above still stand for their own rows.
    try:
        records = []
        for name in PULSE_FILES:
            path = os.path.join(folder, name)
            supply, outputs = fit_level(read_record(path), path)
            check_residual(outputs, path)
            records.append((supply, outputs))
        pulses = evaluate_pulses(records)
    except BenchError as error:
        print(f"cp_post: pulse figures not measured: {error}", file=sys.stderr)
        return 0
    print(f"pulse_worst_volts = {pulses['pulse_worst_volts']:.3f}")
    print(f"pulse_worst_outm = {pulses['pulse_worst_outm']}")
    for current in pulses["pulse_ua"]:
        print(f"pulse_ua = {current:.4f}")
    print(f"fixed_fc = {pulses['fixed_fc']:.4f}")
    print(f"settling_pct = {pulses['settling_pct']:.4f}")
    print(f"pulse_mismatch_pct = {pulses['pulse_mismatch_pct']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
