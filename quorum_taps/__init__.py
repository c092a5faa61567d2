"""Waveform reading and measurements for the quorum-taps benches."""

from .waveform import WaveformError, crossings, high_intervals, read_wrdata
from .measure import (
    CellDelays,
    MeasurementError,
    SpacingError,
    band_reach,
    cell_delays,
    delay_gain,
    gain_ratio,
    lock_point,
    phase_errors,
    phase_spacing_error,
    power,
    static_error,
    time_average,
)

__all__ = [
    "CellDelays",
    "MeasurementError",
    "SpacingError",
    "WaveformError",
    "band_reach",
    "cell_delays",
    "crossings",
    "delay_gain",
    "gain_ratio",
    "high_intervals",
    "lock_point",
    "phase_errors",
    "phase_spacing_error",
    "power",
    "read_wrdata",
    "static_error",
    "time_average",
]
