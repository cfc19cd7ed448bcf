# ------------------------------------------------------------------------------
# trim/__init__.py  production offset-trim procedure
# ------------------------------------------------------------------------------

from trim.measure import MeasureError, held_offset_mv, waveform_offset_mv
from trim.procedure import TrimError, TrimResult, code_bits, pick_code, span_mv, worst_mv
