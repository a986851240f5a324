"""Sampler gain"""

import math

from bados.errors import BadosError
from bados.files import is_number

# The pump sources I_CP into one output and sinks I_CP from the other, so the
# differential output is twice the single-sided one of equation 3.1
SIDES = 2


def checked(name, value, positive=True):
    if not is_number(value):
        raise BadosError(f"{name} must be a number, not {value!r}")
    if positive and value <= 0:
        raise BadosError(f"{name} must be positive, not {value:g}")
    return float(value)


def side_output(delay, current, capacitance):
    """Equation 3.1, one side: Vout = delay x I_CP / C_CP, in V from s, A and F"""
    delay = checked("delay", delay, positive=False)
    return delay * checked("I_CP", current) / checked("C_CP", capacitance)


def differential_gain(current, capacitance):
    """G = 2 x I_CP / C_CP in V/s, the differential output per unit of delay"""
    return SIDES * checked("I_CP", current) / checked("C_CP", capacitance)


def differential_output(delay, current, capacitance):
    """Held differential output outp - outm for a delay of path B behind path A"""
    return SIDES * side_output(delay, current, capacitance)


def delay_of_received(v_rx, a_tx, carrier_hz):
    """Delay that a received amplitude v_rx gives on a Tx tone of amplitude a_tx: V_RX / (A_TX w_c)"""
    v_rx = checked("V_RX", v_rx, positive=False)
    omega = 2.0 * math.pi * checked("carrier frequency", carrier_hz)
    return v_rx / (checked("A_TX", a_tx) * omega)


def side_output_of_received(v_rx, current, capacitance, a_tx, carrier_hz):
    """Equation 3.2, one side: Vout = V_RX x I_CP / (C_CP x A_TX x w_c)"""
    return side_output(delay_of_received(v_rx, a_tx, carrier_hz), current, capacitance)


def differential_output_of_received(v_rx, current, capacitance, a_tx, carrier_hz):
    """Equation 3.2 for the differential output of this pump, twice the single side"""
    return SIDES * side_output_of_received(v_rx, current, capacitance, a_tx, carrier_hz)


def add_parser(subparsers):
    parser = subparsers.add_parser("gain", help="held output of the sampler from equations 3.1 and 3.2")
    parser.add_argument("--current-ua", type=float, required=True, help="pump current I_CP per side in uA")
    parser.add_argument("--cap-ff", type=float, required=True, help="hold capacitance C_CP per side in fF")
    parser.add_argument("--delay-ps", type=float, help="delay of path B behind path A in ps")
    parser.add_argument("--vrx-mv", type=float, help="received amplitude V_RX in mV (equation 3.2)")
    parser.add_argument("--atx-v", type=float, default=0.6, help="Tx amplitude A_TX in V (default 0.6)")
    parser.add_argument("--carrier-mhz", type=float, default=250.0, help="carrier frequency in MHz (default 250)")
    parser.set_defaults(func=run)
    return parser


def run(args):
    if (args.delay_ps is None) == (args.vrx_mv is None):
        raise BadosError("give exactly one of --delay-ps and --vrx-mv")
    for option, value in (("--current-ua", args.current_ua), ("--cap-ff", args.cap_ff),
                          ("--atx-v", args.atx_v), ("--carrier-mhz", args.carrier_mhz)):
        checked(option, value)
    current, capacitance = args.current_ua * 1e-6, args.cap_ff * 1e-15
    gain = differential_gain(current, capacitance)
    print(f"gain: G = 2 x I_CP / C_CP = {gain * 1e-9:.4g} mV/ps differential, "
          f"{gain / 2 * 1e-9:.4g} mV/ps per side")
    if args.delay_ps is not None:
        delay = args.delay_ps * 1e-12
    else:
        delay = delay_of_received(args.vrx_mv * 1e-3, args.atx_v, args.carrier_mhz * 1e6)
        print(f"gain: V_RX {args.vrx_mv:g} mV on A_TX {args.atx_v:g} V at {args.carrier_mhz:g} MHz "
              f"is a delay of {delay * 1e12:.4g} ps")
    print(f"gain: {delay * 1e12:g} ps gives {side_output(delay, current, capacitance) * 1e3:.4g} mV per side, "
          f"{differential_output(delay, current, capacitance) * 1e3:.4g} mV differential")
