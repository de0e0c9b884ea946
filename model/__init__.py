"""ebepll's loop model: the sampled charge-pump loop fed by block measurements (see model/loop.py)."""

from .loop import (LoopParams, LoopState, ModelError, Track, bandwidth_margin,
                   continuous_bandwidth_margin, open_loop, phase_error_track, sampled_open_loop,
                   settling_time, simulate)

__all__ = ["LoopParams", "LoopState", "ModelError", "Track", "bandwidth_margin",
           "continuous_bandwidth_margin", "open_loop", "phase_error_track", "sampled_open_loop",
           "settling_time", "simulate"]
