"""Sampled thermal noise and the size of the sampling capacitor.

sampled_noise_power is the one kT/C formula of the project: sizing calls it here and the loop model calls it
for the noise it injects, so a wrong formula shows up in both.
"""

from dataclasses import dataclass

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


class SizingError(ValueError):
    pass


def sampled_noise_power(capacitance, temp_c):
    """Mean square noise voltage left on a capacitor after sampling, V^2."""
    if capacitance <= 0:
        raise SizingError(f"capacitance must be positive, got {capacitance!r}")
    return BOLTZMANN * (temp_c + ZERO_CELSIUS) / capacitance


def inband_noise(capacitance, temp_c, osr, noise_excess):
    """In-band noise of a differential SC input sampling in two phases, referred to the input, V^2."""
    return 4 * sampled_noise_power(capacitance, temp_c) * (1 + noise_excess) / osr


@dataclass(frozen=True)
class SamplingCapacitor:
    units: int
    unit_f: float
    temp_c: float
    noise_power: float
    budget: float

    @property
    def farads(self):
        return self.units * self.unit_f


def array_units_needed(units, integrator_gain):
    """MiM units of Cs and Ci on both sides for a Cs of this many units."""
    return 2 * (units + round(units / integrator_gain))


def size_sampling_capacitor(system):
    """Smallest whole number of unit capacitors, from the array's minimum up, that meets the noise budget."""
    unit = system.unit_ff * 1e-15
    temp = system.temp_max_c
    budget = system.noise_power
    units = system.min_units
    while array_units_needed(units, system.integrator_gain) <= system.array_units:
        noise = inband_noise(units * unit, temp, system.osr, system.noise_excess)
        if noise <= budget:
            return SamplingCapacitor(units, unit, temp, noise, budget)
        units += 1
    raise SizingError(
        f"{system.path}: the noise budget of {budget:.3g} V^2 needs more than "
        f"{units - 1} units of {system.unit_ff:g} fF for Cs, and the array holds "
        f"{system.array_units} units for Cs and Ci of both sides")
