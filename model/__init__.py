from .channel import (CLOCK_S, FOLLOW_DISTANCES_MV, FOLLOW_LEVELS_MV, FOLLOW_NAMES, FULL_SCALE, RESPONSIVITY, ZERO_START,
                      FigureError, Figures, channel_code, code, convert, follow_share, held_mv, held_step_mv,
                      read_values, step_codes)
from .noise import cds_rms, noise_record, noise_summary, ramp_pf, sampled_noise_uv
