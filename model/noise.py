import math

import numpy as np

from .channel import (CLOCK_S, DISCHARGE_CLOCKS, RESPONSIVITY, code_mv, convert, held_mv, held_step_mv, share,
                      step_codes)

BOLTZMANN = 1.380649e-23
CDS_CLOCKS = 293        # clamp opening at 621 to hold opening at 289 of the next period
SIDES = 2


def cds_rms(frequency, density, delay_s):
    """rms of x(t) - x(t - delay) for a one-sided noise density (units/rtHz) on a rising frequency grid.

    The density squared is taken linear between grid points and the weight 2(1 - cos(2 pi f delay))
    is integrated exactly over each interval, so a coarse logarithmic grid is safe beyond 1/delay.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.ndim != 1 or frequency.shape != power.shape or len(frequency) < 2:
        raise ValueError("noise spectrum needs matching frequency and density columns of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(power))):
        raise ValueError("noise spectrum holds a value that is not a number")
    if np.any(np.diff(frequency) <= 0) or frequency[0] < 0:
        raise ValueError("noise spectrum frequencies must rise from zero or above")

    omega = 2 * math.pi * delay_s
    low, high = frequency[:-1], frequency[1:]
    weight = 2 * ((high - low) - (np.sin(omega * high) - np.sin(omega * low)) / omega)
    return math.sqrt(float(np.sum((power[:-1] + power[1:]) / 2 * weight)))


def ramp_pf(figures):
    return figures.ramp_na * 1e-9 * CLOCK_S / (figures.lsb_mv * 1e-3) * 1e12


def sampled_noise_uv(figures, code):
    """rms noise of the held difference HP - HN for a conversion ending at code, each source in uV."""
    kt = BOLTZMANN * (figures.temp_c + 273.15)
    cxh = figures.cxh_pf * 1e-12
    ch = figures.ch_pf * 1e-12
    cr = ramp_pf(figures) * 1e-12
    current = figures.ramp_noise_pa * 1e-12
    lift = float(share(figures.lift, 0.0, 0.0))

    # Each side's clamp and hold leave their own kT/C. The ramp and its twin keep their reset gates'
    # kT/C, and the ramp integrates white current noise from the start of the discharge to the
    # decision; both reach the hold nodes through Ch. The sink's noise over the discharge is taken
    # equal to the source's, since .noise cannot see the sink while it switches.
    integrating_s = (DISCHARGE_CLOCKS + code + 1) * CLOCK_S
    ramp = lift * math.sqrt(SIDES * kt / cr + current**2 * integrating_s / 2 / cr**2)

    return {
        "preamp": figures.ratio * figures.preamp_cds_uv,
        "clamp": 1e6 * math.sqrt(SIDES * kt / cxh),
        "hold": 1e6 * math.sqrt(SIDES * kt * (cxh - ch) / (ch * cxh)),
        "ramp": 1e6 * ramp,
    }


def noise_summary(figures, detector_mv):
    """Sampled noise of the channel for one step, referred to the detector, and the NEP."""
    zero, step, codes = step_codes(figures, detector_mv)
    sources = sampled_noise_uv(figures, step)
    held_uv = math.sqrt(sum(value**2 for value in sources.values()))
    total_uv = math.sqrt(held_uv**2 + figures.sense_uv**2)
    path_gain = held_step_mv(figures, detector_mv) / detector_mv
    input_uv = total_uv / path_gain
    return {
        "sources_uv": sources,
        "sense_uv": figures.sense_uv,
        "held_uv": held_uv,
        "total_uv": total_uv,
        "input_uv": input_uv,
        "codes_rms_estimate": total_uv / (1e3 * code_mv(figures)),
        "nep_pw": figures.input_nv * 1e-9 / RESPONSIVITY * 1e12,
        "sampled_nep_nw": input_uv * 1e-6 / RESPONSIVITY * 1e9,
        "zero_code": zero,
        "step_code": step,
        "codes": codes,
    }


def noise_record(figures, detector_mv, periods, seed):
    """Codes of periods conversions of one step with the sampled noise drawn afresh each period.

    The preamplifier, switch and ramp noise move the held difference once a conversion. The sense
    amplifier's noise is drawn again at every decision.
    """
    if periods < 1:
        raise ValueError("the record needs one period or more")
    generator = np.random.default_rng(seed)
    held = held_mv(figures, detector_mv)
    nominal = convert(figures, held)
    sources = sampled_noise_uv(figures, nominal)
    held_sigma_mv = math.sqrt(sum(value**2 for value in sources.values())) * 1e-3
    samples = held + held_sigma_mv * generator.standard_normal(periods)
    sense_mv = figures.sense_uv * 1e-3
    return convert(figures, samples, lambda shape: sense_mv * generator.standard_normal(shape))
