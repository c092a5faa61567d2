"""Shared builders for synthetic bench waveforms."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


def edge_wave(t, rises, falls, low=0.0, high=1.8, ramp=40e-12):
    """Piecewise-linear square wave that crosses mid-level exactly at the given times."""
    edges = sorted([(time, high) for time in rises] + [(time, low) for time in falls])
    level = low if edges[0][1] == high else high
    knot_times = []
    knot_values = []
    for time, target in edges:
        knot_times += [time - ramp / 2, time + ramp / 2]
        knot_values += [level, target]
        level = target
    assert all(a[1] != b[1] for a, b in zip(edges, edges[1:])), "edges do not alternate"
    assert np.all(np.diff(knot_times) > 0), "edges overlap"
    return np.interp(t, knot_times, knot_values)


def write_wrdata(path, columns):
    """columns maps vector names (as ngspice prints them) to arrays, time first."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, fmt="%.10e", header=" ".join(names), comments="")


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"
