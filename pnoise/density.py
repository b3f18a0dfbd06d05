import fnmatch

import numpy as np

from .errors import PnoiseError
from .rawfile import read_single

REFERENCE = "Vpnref pnref 0 dc 0 ac 1"


def _noise_lines(output, frequencies, prefix):
    lines = []
    for index, frequency in enumerate(frequencies):
        lines += [f"noise v({output}) vpnref lin 1 {frequency:.6e} {frequency:.6e} 1",
                  f"write {prefix}_f{index}.raw"]
    return lines


def _read_noise(folder, prefix, frequencies):
    plots = []
    for index, frequency in enumerate(frequencies):
        plot = read_single(folder / f"{prefix}_f{index}.raw", "noise spectral density")
        if plot.length != 1 or abs(plot["frequency"][0] / frequency - 1) > 1e-6:
            raise PnoiseError(f"{folder}/{prefix}_f{index}.raw is not a noise point at {frequency} Hz")
        plots.append(plot)
    return plots


# DEVICES AT THE PHASES
def device_job(point, simulator, device, settled, frequencies):
    values = settled.sample_voltages
    parameters = " ".join(f"{key}={value}" for key, value in device.parameters.items())
    body = "\n".join([
        f"Xpndut pnd png pns pnb {device.model} {parameters}",
        "Vpnd pnsupply 0 dc 0",
        "Vpnsense pnsupply pnd dc 0",
        "Vpng png 0 dc 0",
        "Vpns pns 0 dc 0",
        "Vpnb pnb 0 dc 0",
        "Hpnout pnout 0 Vpnsense 1",
        REFERENCE,
    ])
    control = []
    for phase in range(point.phases):
        for terminal in ("d", "g", "s", "b"):
            node = device.terminals[terminal]
            level = 0.0 if node in ("0", "gnd") else float(values[node][phase])
            control.append(f"alter vpn{terminal} dc = {level:.9e}")
        control += _noise_lines("pnout", frequencies, f"p{phase:02d}")
    deck = simulator.deck(f"pnoise drain current noise of {device.name} alone", body,
                          "\n".join(control))
    raws = [f"p{phase:02d}_f{index}.raw" for phase in range(point.phases)
            for index in range(len(frequencies))]
    return (f"device_{device.name}", deck, raws)


def device_density(point, result, frequencies):
    """One-sided drain current noise in A^2/Hz, phases by frequencies."""
    density = np.empty((point.phases, len(frequencies)))
    for phase in range(point.phases):
        for index, plot in enumerate(_read_noise(result.folder, f"p{phase:02d}", frequencies)):
            density[phase, index] = plot["onoise_spectrum"][0] ** 2
    return density


# STATIONARY SOURCES AT THE OPERATING POINT
def stationary_job(point, simulator, fragment, sense, operating, frequencies):
    first, second = point.tank_nodes
    if sense == "diff":
        nodes = (first, second)
    else:
        nodes = (sense, "0")
    levels = [operating.get(node, 0.0) if node != "0" else 0.0 for node in nodes]
    if any(node != "0" and node not in operating for node in nodes):
        raise PnoiseError(f"sense node of '{sense}' has no operating-point value")
    # The short is held at the operating-point voltage, so it leaves the bias as it was
    # and carries the Norton current of every source into the sensed node. Its 1 mohm
    # keeps a loop of ideal inductors and the short from making the matrix singular.
    body = "\n".join([
        fragment,
        f"Vpnsense {nodes[0]} pnshort dc {levels[0] - levels[1]:.12e}",
        f"Rpnsense pnshort {nodes[1]} 1m",
        "Hpnout pnout 0 Vpnsense 1",
        REFERENCE,
    ])
    deck = simulator.deck(f"pnoise stationary sources into {sense}", body,
                          "\n".join(_noise_lines("pnout", frequencies, "n")))
    return (f"stationary_{sense}", deck, [f"n_f{index}.raw" for index in range(len(frequencies))])


def _device_totals(plot):
    names = [name[len("onoise_"):] for name in plot.vectors
             if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = set(names)
    for name in names:
        for other in names:
            if other != name and name.startswith(other + "_"):
                totals.discard(name)
                break
    return sorted(totals)


def _matches(device, pattern):
    path = device
    head, dot, rest = device.partition(".")
    if dot and len(head) == 1:
        path = rest
    return any(fnmatch.fnmatchcase(candidate, pattern) or
               fnmatch.fnmatchcase(candidate, pattern + ".*")
               for candidate in (path, device))


def stationary_density(group, result, frequencies):
    """Per source of the group, the sensed current noise in A^2/Hz at each frequency."""
    plots = _read_noise(result.folder, "n", frequencies)
    totals = _device_totals(plots[0])
    densities = {}
    claimed = {}
    for source, patterns in group.sources.items():
        members = [device for device in totals
                   if any(_matches(device, pattern) for pattern in patterns)]
        for pattern in patterns:
            if not any(_matches(device, pattern) for device in totals):
                raise PnoiseError(
                    f"source {source}: no noisy device matches '{pattern}' in {result.folder}; "
                    f"devices are {', '.join(totals)}")
        for device in members:
            if device in claimed:
                raise PnoiseError(f"device {device} is claimed by {claimed[device]} and {source}")
            claimed[device] = source
        densities[source] = np.array([
            sum(plot[f"onoise_{device}"][0] ** 2 for device in members) for plot in plots])
    return densities, totals


# MODULATING NODES
def modulation_job(point, simulator, fragment, modulation, frequencies):
    if len(modulation.nodes) == 2:
        first, second = modulation.nodes
        lines = [f"Epncm1 pncm pncmx {first} 0 0.5", f"Epncm2 pncmx 0 {second} 0 0.5"]
    else:
        lines = [f"Epncm1 pncm 0 {modulation.nodes[0]} 0 1"]
    body = "\n".join([fragment, *lines, REFERENCE])
    deck = simulator.deck(f"pnoise noise voltage at {modulation.name}", body,
                          "\n".join(_noise_lines("pncm", frequencies, "n")))
    return (f"fm_noise_{modulation.name}", deck,
            [f"n_f{index}.raw" for index in range(len(frequencies))])


def modulation_density(result, frequencies):
    plots = _read_noise(result.folder, "n", frequencies)
    return np.array([plot["onoise_spectrum"][0] ** 2 for plot in plots])


# NODE CAPACITANCE
def capacitance_job(simulator, fragment, node, frequency):
    body = "\n".join([fragment, f"Ipnac 0 {node} dc 0 ac 1"])
    control = f"ac lin 1 {frequency:.6e} {frequency:.6e}\nwrite ac.raw {node}"
    deck = simulator.deck(f"pnoise capacitance at {node}", body, control)
    return (f"capacitance_{node}", deck, ("ac.raw",))


def capacitance(result, node, frequency):
    plot = read_single(result.folder / "ac.raw", "ac")
    impedance = complex(plot[node][0])
    if impedance == 0:
        raise PnoiseError(f"node {node} is shorted at {frequency} Hz")
    value = (1 / impedance).imag / (2 * np.pi * frequency)
    if not value > 0:
        raise PnoiseError(f"node {node} is not capacitive at {frequency} Hz")
    return float(value)
