"""ebepll measurements: ngspice waveforms in, the figures the benches print out.

Modules: waveform (wrdata reader, track checks), clock (crossings, frequency, duty cycle, phase
offsets, frequency error), power (average supply power), compare (model against transistors),
steps (charge on a step, a charge pulse's centroid, a chain's edge delay),
tuning (local Kvco, control voltage for a frequency), chain (each feedback period in tank periods:
the divider chain's count). Every failure raises MeasureError, a
ValueError; no function returns 0, NaN or a default for a figure it cannot decide.
"""

from .waveform import MeasureError, read_wrdata  # noqa: F401
from . import clock, compare, power, steps, tuning, waveform  # noqa: F401

__all__ = ["MeasureError", "read_wrdata", "clock", "compare", "power", "steps", "tuning", "waveform"]
