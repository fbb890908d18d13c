"""Block fits for the real-number model"""

from lowrail.fit.deck import TAP_CAPACITORS, FitError, Runner, includes, vco_body, write_kit_cells
from lowrail.fit.detector import OFFSET_ICP, OFFSET_VCTRL, balance_error, reset_delay
from lowrail.fit.file import (ICP_CODES, NAMES, PUMP_VOLTS, RING_FREQUENCY, VREG_POINTS, checked, range_of, read_fit,
                              scaled_fit, window_fit, write_fit)
from lowrail.fit.loop_filter import filter_fit
from lowrail.fit.measures import edge_delays, exponential_tau, printed_values
from lowrail.fit.pump import TRIM_CODES, pump_figures, pump_tag
from lowrail.fit.regulator import SHORT_HOLDS, STATIC_HOLDS, step_bandwidth
from lowrail.fit.ring import RING_STEP, local_tuning
from lowrail.fit.run import FITS, fit_cells, run_fit, run_fits
from lowrail.fit.shared import CACHE, cached_fit, fit_key
from lowrail.fit.start import running_start, sustained_vreg, swing_edges
