# ------------------------------------------------------------------------------
# __init__.py  Measurement and trim package of apatite-monitor
# ------------------------------------------------------------------------------

class MeasurementError(ValueError):
    pass


from apatite.measure import (fit_line, mean_over_periods, offset_uv,
                             reading_error_pct, ripple_pp, stage_offsets, worst)
from apatite.trim import (TrimRangeError, TrimResult, choose_code,
                          code_of_gain, gain_of_code, trim_search)
from apatite.waves import read_wrdata

__all__ = [
    "MeasurementError", "TrimRangeError", "TrimResult",
    "read_wrdata",
    "mean_over_periods", "ripple_pp", "offset_uv", "stage_offsets", "fit_line",
    "reading_error_pct", "worst",
    "gain_of_code", "code_of_gain", "choose_code", "trim_search",
]
