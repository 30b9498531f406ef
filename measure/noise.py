"""Noise estimate: sampled kT/C of the switched branches plus the held-clock .noise of the transistors.

ngspice has no periodic noise analysis, so the figure is an estimate. Each
switched capacitor leaves kT/C on its plates twice a cycle; per cycle that is a
charge variance of 2 kT C on each side, white over the Nyquist band. K4's charge
enters the first integrator's equation and K5's the second's, so each is shaped
by its own sampled transfer function to the output. The transistor noise is the
mean of the two held-clock .noise runs, added in power.
"""

import math
import os

import numpy as np

from measure import common

BOLTZMANN = 1.380649e-23
BAND_HZ = (3e6, 5e6)
FCLK_HZ = 32e6


def ktc_noise_vrms(c_i1, c_i2, c_4, c_5, k_6, temperature_c, band=BAND_HZ, clock=FCLK_HZ):
    """Differential output noise (V rms) in the band from the kT/C of K4 and K5."""
    if min(c_i1, c_i2, c_4, c_5) <= 0:
        raise common.MeasureError("capacitances must be positive")
    kt = BOLTZMANN * (temperature_c + 273.15)
    k4, k5 = c_4 / c_i1, c_5 / c_i2
    frequency = np.linspace(band[0], band[1], 4001)
    z = np.exp(2j * np.pi * frequency / clock)
    denominator = (z - 1) ** 2 + k4 * k5 * z + k5 * k_6 * (z - 1)
    from_k4 = -k5 * z / denominator
    from_k5 = z * (z - 1) / denominator
    # two sides, 2 kT C each per cycle, referred to the integrators' outputs
    variance_4 = 4 * kt * c_4 / c_i1 ** 2
    variance_5 = 4 * kt * c_5 / c_i2 ** 2
    density = (2 / clock) * (variance_4 * abs(from_k4) ** 2 + variance_5 * abs(from_k5) ** 2)
    return math.sqrt(np.trapezoid(density, frequency))


def run():
    from sizing import caps

    folder = common.run_dir()
    values = common.read_params(os.path.join(folder, "noise.txt"))
    transistors = [common.need(values, f"vn_ota_phase{phase}") for phase in (1, 2)]
    try:
        branch = caps.read_swcap()
    except (OSError, ValueError) as error:
        raise common.MeasureError(str(error)) from None
    if "SIGNOFF_TEMP" not in os.environ:
        raise common.MeasureError("SIGNOFF_TEMP is not set, so the kT/C noise has no temperature")
    temperature = float(os.environ["SIGNOFF_TEMP"])
    ktc = ktc_noise_vrms(branch["ci1"] * 1e-15, branch["ci2"] * 1e-15, branch["c4"] * 1e-15,
                         branch["c5"] * 1e-15, branch["c6"] / branch["ci1"], temperature)
    held = math.sqrt(0.5 * (transistors[0] ** 2 + transistors[1] ** 2))
    print("noise figures are an estimate from .noise with the clock held, and the sampled kT/C is computed from the capacitor network")
    common.report({"vn_ktc_uvrms": 1e6 * ktc, "vn_ota_uvrms": 1e6 * held,
                   "vn_uvrms": 1e6 * math.sqrt(ktc ** 2 + held ** 2)})


if __name__ == "__main__":
    common.main(run)
