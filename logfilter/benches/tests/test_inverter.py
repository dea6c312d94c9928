"""Sign inverter bench measurements"""
import cmath
import os
import math

import numpy as np
import pytest

import inverter
import run
import spice


def test_ratio_error_against_a_hand_calculation():
    # 2.97, 3.03 and 3.06 against 3: the worst is 3.06, 2 % off
    assert inverter.ratio_error([2.97, 3.03, 3.06], 3) == pytest.approx(2.0)


def test_ratio_error_takes_the_worst_in_either_order():
    for ratios in ([2.91, 3.05], [3.05, 2.91]):
        assert inverter.ratio_error(ratios, 3) == pytest.approx(3.0)


def test_ratio_error_refuses_garbled_input():
    for bad in ([], [3.0, float("nan")], [3.0, float("inf")]):
        with pytest.raises(spice.SimError):
            inverter.ratio_error(bad, 3)
    with pytest.raises(spice.SimError):
        inverter.ratio_error([3.0], 0)


def test_lag_of_a_known_phase():
    assert inverter.lag_deg(3 * cmath.exp(-1j * math.radians(5))) == pytest.approx(5.0)
    assert inverter.lag_deg(3 * cmath.exp(1j * math.radians(2))) == pytest.approx(-2.0)


def test_lag_refuses_a_ratio_of_the_wrong_sign():
    for bad in (-3.0, complex(0, 3), complex(float("nan"), 0)):
        with pytest.raises(spice.SimError):
            inverter.lag_deg(bad)


def test_residual_after_the_lead():
    # 200 ps leads by 1.8, 3.6 and 7.2 degrees at 25, 50 and 100 MHz
    freqs = [25e6, 50e6, 100e6]
    assert inverter.residual_deg([2.0, 4.0, 8.0], freqs, 200e-12) == pytest.approx(0.8)
    assert inverter.residual_deg([8.0, 4.0, 2.0], freqs[::-1], 200e-12) == pytest.approx(0.8)
    # an over-compensated edge counts as much as an under-compensated one
    assert inverter.residual_deg([1.0, 3.6, 7.2], freqs, 200e-12) == pytest.approx(0.8)
    with pytest.raises(spice.SimError):
        inverter.residual_deg([1.0], freqs, 200e-12)


def test_noise_ratio_against_a_hand_calculation():
    # output noise 1.69 times the mirrored shot noise of 75 uA at 3:1: an amplitude of 1.3
    x = 75e-6
    shot = 9 * 2 * inverter.Q * x
    assert inverter.noise_ratio(1.69 * shot, x, 3) == pytest.approx(1.3)
    assert inverter.noise_ratio(1.3001 ** 2 * shot, x, 3) > 1.3


def test_noise_ratio_refuses_missing_input():
    for s_out, x in ((0.0, 75e-6), (-1e-22, 75e-6), (1e-22, 0.0), (float("nan"), 75e-6)):
        with pytest.raises(spice.SimError):
            inverter.noise_ratio(s_out, x, 3)


def test_edge_current_scales_as_the_plan_counts():
    # ss 85 C: MIM 1.1 x and Ut 1.193 x, so 1.31 x the design point for a 50 MHz edge
    assert inverter.edge_current("tt", 27.0, 50e6) == pytest.approx(run.I_T)
    assert inverter.edge_current("ss", 85.0, 50e6) / run.I_T == pytest.approx(1.3126, abs=1e-3)
    assert inverter.edge_current("ff", -40.0, 100e6) / run.I_T == pytest.approx(2 * 0.9 * 233.15 / 300.15)


def test_phase_interpolated_in_log_frequency():
    freqs = np.array([1e7, 1e8])
    h = np.array([cmath.exp(-1j * math.radians(1)), cmath.exp(-1j * math.radians(3))])
    # halfway in log frequency, sqrt(10) x 10 MHz: halfway in lag
    assert inverter.phase_at(freqs, h, math.sqrt(10) * 1e7) == pytest.approx(2.0)


def test_bias_instance_names_every_port_of_tune_bias(monkeypatch, tmp_path):
    # the bench instantiates tune_bias itself, so a port added to the cell must reach it here
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(key, str(tmp_path))
    cells = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "cells")
    ports = next(l.split()[2:] for l in open(os.path.join(cells, "tune_bias.spice")) if l.startswith(".subckt tune_bias"))
    deck = inverter.InverterBench().deck("t", 100e-6, [], "op")
    line = next(l for l in deck.splitlines() if l.endswith(" tune_bias"))
    assert len(line.split()) - 2 == len(ports)
