import re

import numpy as np
import pytest

from cessa import circuit, conditions, harvest_bench
from cessa.waves import WaveError, Waves


def test_first_load_takes_the_harvested_current():
    load = circuit.first_load(3.3, 0.68)
    assert 2e6 < load < 20e6
    assert circuit.first_load(3.3, 0.60) > load
    assert circuit.first_load(5.0, 0.68) > load


def test_clock_edges_are_20_ns():
    width = 2.2 / conditions.EDGE_SHARPNESS / (2 * np.pi / conditions.CLOCK_PERIOD)
    assert width == pytest.approx(20e-9, rel=1e-6)


def deck(monkeypatch, **options):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    return circuit.deck("run", 3.3, [2.8, 1.9, 0.9], 4e6, 12e-3, **options)


def initial(text, node):
    return float(re.search(rf"v\({re.escape(node)}\)=(\S+)", text)[1])


def test_no_boost_gate_is_preset(monkeypatch):
    assert ".xsw.g" not in deck(monkeypatch)


def test_reverse_run_starts_with_vn_high(monkeypatch):
    plain = deck(monkeypatch)
    reverse = deck(monkeypatch, reverse=True, phase=harvest_bench.MEASURED_PHASE)
    assert initial(plain, "vp") == initial(reverse, "vn") == 3.35
    assert initial(plain, "vn") == initial(reverse, "vp") == -0.3
    assert f"sin(0 2.075e-06 22.0 0 0 {circuit.START_PHASE + 180})" in reverse
    assert initial(reverse, "cf1t") - initial(reverse, "cf1b") == 2.8
