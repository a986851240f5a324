"""Gain module"""

import math

import pytest

from bados import gain
from bados.cli import main
from bados.errors import BadosError


def test_differential_output_against_a_hand_calculation():
    print("200 uA on 100 fF for 40 ps: 80 mV per side, 160 mV differential, G = 4 mV/ps")
    assert gain.side_output(40e-12, 200e-6, 100e-15) == pytest.approx(0.080, rel=1e-12)
    assert gain.differential_output(40e-12, 200e-6, 100e-15) == pytest.approx(0.160, rel=1e-12)
    assert gain.differential_gain(200e-6, 100e-15) == pytest.approx(4e9, rel=1e-12)


def test_delay_of_either_sign_keeps_its_sense():
    for delay in (40e-12, -40e-12):
        output = gain.differential_output(delay, 200e-6, 100e-15)
        print(f"{delay * 1e12:+g} ps gives {output * 1e3:+.1f} mV")
        assert math.copysign(1.0, output) == math.copysign(1.0, delay)
        assert abs(output) == pytest.approx(0.160)


def test_equation_3_2_against_a_hand_calculation():
    # 0.6 V at 250 MHz: w_c = 1.5708e9 rad/s, so 40 ps is V_RX = 0.6 x 1.5708e9 x 40e-12 = 37.70 mV
    v_rx = 0.6 * 2 * math.pi * 250e6 * 40e-12
    print(f"V_RX = {v_rx * 1e3:.3f} mV on 0.6 V at 250 MHz")
    assert v_rx == pytest.approx(0.037699, rel=1e-4)
    assert gain.delay_of_received(v_rx, 0.6, 250e6) == pytest.approx(40e-12, rel=1e-12)
    assert gain.side_output_of_received(v_rx, 200e-6, 100e-15, 0.6, 250e6) == pytest.approx(0.080, rel=1e-9)
    assert gain.differential_output_of_received(v_rx, 200e-6, 100e-15, 0.6, 250e6) == pytest.approx(0.160, rel=1e-9)


def test_gain_falls_with_the_tx_amplitude_and_the_carrier():
    low = gain.differential_output_of_received(0.01, 200e-6, 100e-15, 0.3, 250e6)
    high = gain.differential_output_of_received(0.01, 200e-6, 100e-15, 0.6, 250e6)
    faster = gain.differential_output_of_received(0.01, 200e-6, 100e-15, 0.6, 500e6)
    assert low == pytest.approx(2 * high) and faster == pytest.approx(high / 2)


@pytest.mark.parametrize("current, capacitance, message", [
    (0.0, 100e-15, "I_CP must be positive"),
    (-200e-6, 100e-15, "I_CP must be positive"),
    (200e-6, 0.0, "C_CP must be positive"),
    ("200e-6", 100e-15, "I_CP must be a number"),
    (True, 100e-15, "I_CP must be a number"),
    (200e-6, float("nan"), "C_CP must be a number"),
])
def test_bad_values_fail(current, capacitance, message):
    with pytest.raises(BadosError, match=message):
        gain.differential_output(40e-12, current, capacitance)


def test_bad_tx_amplitude_and_carrier_fail():
    with pytest.raises(BadosError, match="A_TX must be positive"):
        gain.delay_of_received(0.01, 0.0, 250e6)
    with pytest.raises(BadosError, match="carrier frequency must be positive"):
        gain.delay_of_received(0.01, 0.6, -250e6)


def test_command(capsys):
    assert main(["gain", "--current-ua", "200", "--cap-ff", "100", "--delay-ps", "40"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "4 mV/ps differential" in out and "80 mV per side, 160 mV differential" in out
    assert main(["gain", "--current-ua", "-200", "--cap-ff", "100", "--delay-ps", "40"]) == 2
    assert "bados gain: error: --current-ua must be positive" in capsys.readouterr().err
    assert main(["gain", "--current-ua", "200", "--cap-ff", "100"]) == 2
    assert "exactly one of --delay-ps and --vrx-mv" in capsys.readouterr().err
