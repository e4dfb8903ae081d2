"""Double-sideband noise figure of the receiver, from .noise runs with the quad frozen.

A switching mixer passes white noise at its frozen gain, but a signal in each
sideband at 2/pi of it. With the signal in both sidebands, as a direct-conversion
receiver sees it, the mixer and baseband noise referred to the Gm input is
therefore pi^2/8 times its frozen input noise. Each stage's noise is referred to
the antenna pin through the gain ahead of it, which is Friis's formula.
"""

import math

from karif.errors import MeasurementError

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SWITCHING_FACTOR = math.pi**2 / 8


def source_density(front_gain, source_ohms=50.0):
    """Noise of the source resistor at 290 K at the Gm input, in V^2/Hz."""
    return 4 * BOLTZMANN * REFERENCE_KELVIN * source_ohms * front_gain**2


def frozen_input_density(states):
    """Mean over the LO states of the frozen output noise referred to the Gm input, in V^2/Hz.

    states: (output density in V^2/Hz, |V(baseband) / V(Gm input)|) for each state.
    """
    if not states:
        raise MeasurementError("no frozen LO state given")
    referred = []
    for density, gain in states:
        if not density >= 0:
            raise MeasurementError(f"frozen output density is {density}")
        if not gain > 0:
            raise MeasurementError(f"frozen gain is {gain}")
        referred.append(density / gain**2)
    return sum(referred) / len(referred)


def noise_factor(front_density, front_gain, mixer_density, source_ohms=50.0):
    """Noise factor of the whole receiver.

    front_density: V^2/Hz at the Gm input at RF from every device up to it, the
    source resistor excluded (a noiseless resistor in the bench).
    front_gain: |V(Gm input) / V(source EMF)| at RF.
    mixer_density: frozen noise of the mixer and baseband referred to the Gm input,
    V^2/Hz, from frozen_input_density.
    """
    for name, value in (("front_density", front_density), ("mixer_density", mixer_density)):
        if not value >= 0:
            raise MeasurementError(f"{name} is {value}")
    for name, value in (("front_gain", front_gain), ("source_ohms", source_ohms)):
        if not value > 0:
            raise MeasurementError(f"{name} is {value}")
    return 1 + (front_density + SWITCHING_FACTOR * mixer_density) / source_density(front_gain, source_ohms)


def noise_figure_db(*args, **kwargs):
    return 10 * math.log10(noise_factor(*args, **kwargs))


def device_densities(lines, block):
    """Output noise density, in V/rtHz, of each device under block, from ngspice's 'print all' of a noise run.

    A noise run with a summary point writes, for every device, its total as
    onoise_<kind>.<path>.<model> and then one more line for each mechanism,
    whose name extends the total's. So the shortest name under a device's path
    is its total. block is an instance path such as xdut.xswitch.
    """
    totals = {}
    for number, line in enumerate(lines, start=1):
        if not line.startswith("onoise_") or " = " not in line:
            continue
        name, _, value = line.rpartition(" = ")
        path = name.partition(".")[2]
        if not path.startswith(block + "."):
            continue
        device = ".".join(path.split(".")[: block.count(".") + 2])
        try:
            density = float(value)
        except ValueError:
            raise MeasurementError(f"line {number}: not a number in {line.strip()!r}") from None
        if device not in totals or len(name) < len(totals[device][0]):
            totals[device] = (name, density)
    if not totals:
        raise MeasurementError(f"no noise contribution under {block}")
    return {device: density for device, (_, density) in totals.items()}


def share(densities, front_gain, source_ohms=50.0):
    """Part of the noise factor that the given output densities (V/rtHz at the Gm input) add."""
    return sum(density**2 for density in densities.values()) / source_density(front_gain, source_ohms)
