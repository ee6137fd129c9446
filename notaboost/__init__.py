from notaboost.measure import (
    MeasureError,
    average_current,
    decay_time_constant,
    edges,
    loop_gain_tian,
    phase_margin,
    sample_at,
    settling_error_pct,
    settling_time,
    snr_db,
    thd_dbc,
    transfer_gain,
    worst,
)
from notaboost.wrdata import read_wrdata

__all__ = [
    "MeasureError",
    "average_current",
    "decay_time_constant",
    "edges",
    "loop_gain_tian",
    "phase_margin",
    "read_wrdata",
    "sample_at",
    "settling_error_pct",
    "settling_time",
    "snr_db",
    "thd_dbc",
    "transfer_gain",
    "worst",
]
