from .channel import (CLOCK_S, COMPRESSION_LEVELS_MV, DISCHARGE_CLOCKS, FOLLOW_NAMES, FULL_SCALE, LIFT_NAMES, OFFSET_LEVELS_V, RESPONSIVITY,
                      SHARE_DISTANCES_MV, SHARE_LEVELS_MV, ZERO_START, FigureError, Figures, channel_code, code, code_mv,
                      compression_pct, convert, held_mv, held_step_mv, move, offset_mv, read_values, share, step_codes)
from .noise import cds_rms, noise_record, noise_summary, ramp_pf, sampled_noise_uv
