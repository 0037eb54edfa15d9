"""Measurements of the Orgion channel: raw files, held peaks, INL and ENC."""

from .raw import Plot, RawFileError, read_raw, write_raw
from .measure import (
    ELECTRONS_PER_FC,
    MeasurementError,
    edges,
    enc_electrons,
    event_heights,
    gain_line,
    inl_percent,
    onset,
    pulse_peak,
    settled_start,
    value_at,
    worst_deviation,
)

__all__ = [
    "ELECTRONS_PER_FC", "MeasurementError", "Plot", "RawFileError", "edges", "enc_electrons", "event_heights",
    "gain_line", "inl_percent", "onset", "pulse_peak", "read_raw", "settled_start", "value_at", "worst_deviation",
    "write_raw",
]
