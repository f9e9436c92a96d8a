"""RF measurements for the spurcal benches."""

from .checks import MeasError
from .compression import p1db
from .efficiency import dbm, dc_power, pae_pct, sine_power, watts
from .gain import available_power, transducer_gain_db
from .iq import iq_error_pct, worst_iq_error
from .ngspice import parse_log_values, read_log_values, read_wrdata
from .stability import differential_to_single, rollett, stability_figures
from .tone import tone_phasor, tone_phasors
from .waveform import crossing, logic_code, window_mean
