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
def device_line(device):
    """The device alone, as the netlist gives it: its model and every instance parameter."""
    if device.model is None:
        raise PnoiseError(f"device {device.name} has not been read from the netlist")
    parameters = " ".join(f"{key}={value}" for key, value in device.parameters.items())
    return f"Xpndut pnd png pns pnb {device.model} {parameters}".rstrip()


def device_job(point, simulator, device, settled, frequencies):
    values = settled.sample_voltages
    body = "\n".join([
        device_line(device),
        "Vpnd pnsupply 0 dc 0",
        "Vpnsense pnsupply pnd dc 0",
        "Vpng png 0 dc 0",
        "Vpns pns 0 dc 0",
        "Vpnb pnb 0 dc 0",
        "Hpnout pnout 0 Vpnsense 1",
        REFERENCE,
    ])
    control = []
    for phase in range(point.noise_phases):
        for terminal in ("d", "g", "s", "b"):
            node = device.terminals[terminal]
            level = 0.0 if node in ("0", "gnd") else float(values[node][phase])
            control.append(f"alter vpn{terminal} dc = {level:.9e}")
        control += _noise_lines("pnout", frequencies, f"p{phase:02d}")
    deck = simulator.deck(f"pnoise drain current noise of {device.name} alone", body,
                          "\n".join(control))
    raws = [f"p{phase:02d}_f{index}.raw" for phase in range(point.noise_phases)
            for index in range(len(frequencies))]
    return (f"device_{device.name}", deck, raws)


def device_density(point, result, frequencies):
    """One-sided drain current noise in A^2/Hz, phases by frequencies."""
    density = np.empty((point.noise_phases, len(frequencies)))
    for phase in range(point.noise_phases):
        for index, plot in enumerate(_read_noise(result.folder, f"p{phase:02d}", frequencies)):
            density[phase, index] = plot["onoise_spectrum"][0] ** 2
    return density


# HOLD AT THE SETTLED MEAN
# The centre tap sits lower while the core oscillates. A noiseless DC current into it puts
# it at its settled mean in the small-signal runs. That current starves the pair, which is
# counted from its own runs, while every other source sees the settled bias.
HOLD_PROBE_A = -1e-3
HOLD_TOLERANCE_V = 1e-3


def hold_line(point, current):
    return f"Ipnhold 0 {point.centre_tap} dc {current:.9e}"


def hold_current(point, simulator, fragment, target):
    """DC current that puts the centre tap at `target`, bracketed and then found by regula falsi.

    The pair's current falls exponentially with the centre tap, so plain secant steps overshoot.
    """
    steps = iter(range(40))

    def level(current):
        step = next(steps)
        deck = simulator.deck(f"pnoise centre-tap hold, step {step}",
                              "\n".join([fragment, hold_line(point, current)]),
                              "op\nwrite op.raw all")
        result = simulator.run(f"hold_{step}", deck, ("op.raw",))
        return float(read_single(result.folder / "op.raw", "operating point")[point.centre_tap][0])

    # BRACKET
    near, near_level = 0.0, level(0.0)
    if abs(near_level - target) <= HOLD_TOLERANCE_V / 4:
        return near
    far = HOLD_PROBE_A if target < near_level else -HOLD_PROBE_A
    far_level = level(far)
    for _ in range(6):
        if (far_level - target) * (near_level - target) <= 0:
            break
        near, near_level = far, far_level
        far *= 2
        far_level = level(far)
    else:
        raise PnoiseError(f"no DC current within {abs(far) * 1e3:.0f} mA holds the centre tap "
                          f"at its settled mean {target:.4f} V")

    # REGULA FALSI
    side = 0
    for _ in range(20):
        current = far - (far_level - target) * (far - near) / (far_level - near_level)
        value = level(current)
        if abs(value - target) <= HOLD_TOLERANCE_V / 4:
            return current
        if (value - target) * (far_level - target) > 0:
            far, far_level = current, value
            if side == -1:
                near_level = target + (near_level - target) / 2
            side = -1
        else:
            near, near_level = current, value
            if side == 1:
                far_level = target + (far_level - target) / 2
            side = 1
    raise PnoiseError(f"the centre tap can't be held at its settled mean {target:.4f} V")


def check_hold(point, result, target):
    level = float(read_single(result.folder / "op.raw", "operating point")[point.centre_tap][0])
    if abs(level - target) > HOLD_TOLERANCE_V:
        raise PnoiseError(f"run {result.name} holds the centre tap at {level:.4f} V, not at its "
                          f"settled mean {target:.4f} V")


# STATIONARY SOURCES AT THE SETTLED MEAN BIAS
def stationary_job(point, simulator, fragment, sense, means, hold, frequencies):
    first, second = point.tank_nodes
    if sense == "diff":
        nodes = (first, second)
        extra = [hold_line(point, hold)]
    else:
        nodes = (sense, "0")
        extra = [] if sense == point.centre_tap else [hold_line(point, hold)]
    levels = []
    for node in nodes:
        if node != "0" and node not in means:
            raise PnoiseError(f"sense node of '{sense}' has no settled mean")
        levels.append(0.0 if node == "0" else means[node])
    # The short is held at the settled mean, so it leaves the bias as it runs and carries
    # the Norton current of every source into the sensed node. Its 1 mohm keeps a loop of
    # ideal inductors and the short from making the matrix singular.
    body = "\n".join([
        fragment,
        *extra,
        f"Vpnsense {nodes[0]} pnshort dc {levels[0] - levels[1]:.12e}",
        f"Rpnsense pnshort {nodes[1]} 1m",
        "Hpnout pnout 0 Vpnsense 1",
        REFERENCE,
    ])
    control = ["op", "write op.raw all", *_noise_lines("pnout", frequencies, "n")]
    deck = simulator.deck(f"pnoise stationary sources into {sense}", body, "\n".join(control))
    return (f"stationary_{sense}", deck,
            ["op.raw"] + [f"n_f{index}.raw" for index in range(len(frequencies))])


OWN_DEVICES = ("rpnsense",)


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


def _members(totals, patterns, owner, folder):
    for pattern in patterns:
        if not any(_matches(device, pattern) for device in totals):
            raise PnoiseError(
                f"{owner}: no noisy device matches '{pattern}' in {folder}; "
                f"devices are {', '.join(totals)}")
    return [device for device in totals if any(_matches(device, pattern) for pattern in patterns)]


def noise_plots(result, frequencies):
    return _read_noise(result.folder, "n", frequencies)


def account(point, plots_by_sense):
    """Every noisy device of the stationary runs is claimed exactly once, or the run fails.

    A device is claimed by a source of a stationary group, by the instance of a device
    counted at the phases, or by an ignore entry with its reason.
    """
    owners = [(f"source {name}", patterns) for group in point.stationary
              for name, patterns in group.sources.items()]
    owners += [(f"device {device.name}", [device.instance]) for device in point.devices]
    owners += [(f"ignored {item.name}", item.patterns) for item in point.ignored]
    seen = set()
    for sense, plots in plots_by_sense.items():
        totals = [device for device in _device_totals(plots[0]) if device not in OWN_DEVICES]
        noisy = [device for device in totals
                 if any(plot[f"onoise_{device}"][0] > 0 for plot in plots)]
        unclaimed = []
        for device in noisy:
            claims = [owner for owner, patterns in owners
                      if any(_matches(device, pattern) for pattern in patterns)]
            if len(claims) > 1:
                raise PnoiseError(f"device {device} is claimed by {' and '.join(claims)}")
            if not claims:
                unclaimed.append(device)
            seen.update((owner, pattern) for owner, patterns in owners for pattern in patterns
                        if _matches(device, pattern))
        if unclaimed:
            raise PnoiseError(
                f"noisy devices that no source, device or ignore entry claims in the run into "
                f"{sense}: {', '.join(unclaimed)}")
    for owner, patterns in owners:
        for pattern in patterns:
            if (owner, pattern) not in seen:
                raise PnoiseError(f"{owner}: '{pattern}' matches no noisy device in the "
                                  "stationary runs")


def group_density(patterns, owner, plots, folder):
    totals = [device for device in _device_totals(plots[0]) if device not in OWN_DEVICES]
    members = _members(totals, patterns, owner, folder)
    return np.array([sum(plot[f"onoise_{device}"][0] ** 2 for device in members)
                     for plot in plots])


def stationary_density(group, result, frequencies):
    """Per source of the group, the sensed current noise in A^2/Hz at each frequency."""
    plots = noise_plots(result, frequencies)
    return {source: group_density(patterns, f"source {source}", plots, result.folder)
            for source, patterns in group.sources.items()}


# MODULATING NODES
def modulation_job(point, simulator, fragment, modulation, hold, frequencies):
    if len(modulation.nodes) == 2:
        first, second = modulation.nodes
        lines = [f"Epncm1 pncm pncmx {first} 0 0.5", f"Epncm2 pncmx 0 {second} 0 0.5"]
    else:
        lines = [f"Epncm1 pncm 0 {modulation.nodes[0]} 0 1"]
    body = "\n".join([fragment, hold_line(point, hold), *lines, REFERENCE])
    control = ["op", "write op.raw all", *_noise_lines("pncm", frequencies, "n")]
    deck = simulator.deck(f"pnoise noise voltage at {modulation.name}", body, "\n".join(control))
    return (f"fm_noise_{modulation.name}", deck,
            ["op.raw"] + [f"n_f{index}.raw" for index in range(len(frequencies))])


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
