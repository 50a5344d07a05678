"""Input-referred noise estimate of the channel from kT/C and .noise."""

import math

BOLTZMANN = 1.380649e-23


class NoiseError(ValueError):
    """The estimate lacks an input or has a meaningless one."""


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise NoiseError(f"{name} must be a positive number, got {value!r}")


def sampler_variance(kelvin, master, slave):
    """Held-domain variance of sampling on CM, resetting CS and sharing through MT."""
    for name, value in (("temperature", kelvin), ("master", master), ("slave", slave)):
        _positive(name, value)
    energy = BOLTZMANN * kelvin
    ratio = master / (master + slave)
    sampled = ratio ** 2 * energy / master
    reset = (1 - ratio) ** 2 * energy / slave
    shared = energy * master / (slave * (master + slave))
    return sampled + reset + shared, ratio


def dac_variance(kelvin, capacitor):
    """Held-domain variance of the serial DAC after many shares: kT/C."""
    _positive("temperature", kelvin)
    _positive("capacitor", capacitor)
    return BOLTZMANN * kelvin / capacitor


def input_noise(kelvin, master, slave, capacitor, buffer_rms):
    """Input-referred rms noise (V) and its parts, from held-domain sources.

    buffer_rms is the followers' and comparator's noise from .noise, already
    referred to the held domain.
    """
    _positive("buffer noise", buffer_rms)
    sampler, ratio = sampler_variance(kelvin, master, slave)
    dac = dac_variance(kelvin, capacitor)
    parts = {
        "sampler": math.sqrt(sampler) / ratio,
        "dac": math.sqrt(dac) / ratio,
        "buffers": buffer_rms / ratio,
    }
    return math.sqrt(sum(value ** 2 for value in parts.values())), parts
