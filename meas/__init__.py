"""Phase, magnitude, THD and settling of sampled current waveforms."""

from .signals import (
    MeasurementError,
    Tone,
    fit_tone,
    gain_db,
    phase_deg,
    read_figures,
    read_table,
    settle_time,
    thd_db,
    worst,
    wrap_deg,
)

__all__ = [
    "MeasurementError",
    "Tone",
    "fit_tone",
    "gain_db",
    "phase_deg",
    "read_figures",
    "read_table",
    "settle_time",
    "thd_db",
    "worst",
    "wrap_deg",
]
