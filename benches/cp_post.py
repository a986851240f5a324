#!/usr/bin/env python3
"""Charge pump mismatch from the cp bench"""

import math
import os
import sys

# agreement asked of the superposition check, as a share of the mean pump current
SUPERPOSITION_TOLERANCE = 0.005
POINTS = 41


class BenchError(Exception):
    pass


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path, columns):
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
    if len(rows) != POINTS:
        raise BenchError(f"{path} has {len(rows)} points, expected {POINTS}")
    return {name: [row[name] for row in rows] for name in columns}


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


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cp_post: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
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
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
