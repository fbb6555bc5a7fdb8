"""Latch devices of a detector stage found by connectivity, their mismatch, and the onset and trip of regeneration."""

import dataclasses
import math

from .bench import SetupError, _netlist_cards
from .measure import MeasureError, _finite, _waveform, falling_edges

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"

# role: model, gate and the two channel nodes, in the stage's own names
ROLES = {
    "sense": (NFET, "g", ("a", "vss")),
    "keeper": (PFET, "vbp", ("a", "vdd")),
    "clamp": (PFET, "pdi", ("a", "vss")),
    "inverter_n": (NFET, "a", ("b", "vss")),
    "inverter_p": (PFET, "a", ("b", "vdd")),
    "feedback": (NFET, "b", ("a", "vss")),
}
# the stage's inner nodes; every other node a latch device touches is a line of the core
INNER = ("a", "b", "g")
# the devices that set the clamp level and the onset of regeneration
MISMATCH_ROLES = ("inverter_n", "inverter_p", "feedback", "clamp")

# Threshold mismatch of the kit (sw_mm_vth0_*, V um). The kit multiplies the nfet's draw by its
# geometric factor on delvto, which is about 4 for a 0.42 x 0.15 um device, and adds the pfet's as it is.
MISMATCH = {NFET: 3.356e-3, PFET: 5.856e-3}


@dataclasses.dataclass(frozen=True)
class Finger:
    """One device line: its ngspice instance, model, terminals in the stage's names and size in um."""

    instance: str
    model: str
    drain: str
    gate: str
    source: str
    w: float
    l: float
    mult: float = 1.0
    copies: float = 1.0

    def parameter(self, name):
        return f"@{self.instance}[{name}]"


@dataclasses.dataclass
class Stage:
    number: int
    nodes: dict
    devices: dict


def _size(card, key, default=None):
    for word in card:
        name, _, value = word.partition("=")
        if name == key and value:
            try:
                number = float(value)
            except ValueError:
                raise SetupError(f"{key}={value} on '{' '.join(card[:6])}' is not a number") from None
            if not math.isfinite(number) or number <= 0:
                raise SetupError(f"{key}={value} on '{' '.join(card[:6])}' is not a positive size")
            return number
    if default is None:
        raise SetupError(f"'{' '.join(card[:6])}' gives no {key}")
    return default


def _subcircuits(text):
    subcircuits, body = {}, None
    for card in _netlist_cards(text):
        if card[0] == ".subckt" and len(card) > 1:
            body = subcircuits.setdefault(card[1], [])
        elif card[0] == ".ends":
            body = None
        elif body is not None:
            body.append(card)
    return subcircuits


def stage_devices(text, stage, prefix="xdut"):
    """The latch devices of one stage of sentad_core instantiated as prefix, in the schematic or the flat extracted view.

    Returns the stage's inner nodes as ngspice names them and, for each role, the fingers that make the
    device. Every role must be found.
    """
    subcircuits = _subcircuits(text)
    core = subcircuits.get("sentad_core")
    if core is None:
        raise SetupError("the netlist holds no sentad_core")
    name = f"xs{stage}"
    instance = next((card for card in core if card[0] == name), None)
    stage_cells = [word for word in (instance or []) if "=" not in word][-1:]
    hierarchical = bool(stage_cells) and stage_cells[0] in subcircuits
    flat = any(word.startswith(f"{name}_") for card in core for word in card[1:5])
    if hierarchical == flat:
        found = "both an instance and flat nodes" if flat else "neither an instance nor flat nodes"
        raise SetupError(f"sentad_core has {found} of stage {stage}")

    if hierarchical:
        cards, inner, instances = subcircuits[stage_cells[0]], f"{prefix}.{name}.", f"m.{prefix}.{name}."
    else:
        cards, inner, instances = core, f"{prefix}.{name}_", f"m.{prefix}."
    nodes = {node: inner + node for node in INNER}

    def local(node):
        return node[len(name) + 1:] if not hierarchical and node.startswith(f"{name}_") else node

    devices = {role: [] for role in ROLES}
    for card in cards:
        if len(card) < 6 or card[5] not in MISMATCH or card[0][0] != "x":
            continue
        drain, gate, source = (local(node) for node in card[1:4])
        for role, (model, role_gate, channel) in ROLES.items():
            if card[5] == model and gate == role_gate and sorted((drain, source)) == sorted(channel):
                devices[role].append(Finger(f"{instances}{card[0]}.m{model}", model, drain, gate, source, _size(card, "w"),
                                            _size(card, "l"), _size(card, "mult", 1.0), _size(card, "m", 1.0)))
    missing = [role for role, fingers in devices.items() if not fingers]
    if missing:
        described = ", ".join(f"{role} ({ROLES[role][0]} with gate {ROLES[role][1]} between "
                              f"{' and '.join(ROLES[role][2])})" for role in missing)
        raise SetupError(f"stage {stage} has no {described}")
    return Stage(stage, nodes, {role: tuple(fingers) for role, fingers in devices.items()})


# currents

def device_current(waves):
    """A device's current at every time point, summed over one drain-current ([id]) waveform a finger.

    ngspice gives a BSIM4 finger's [id] as its channel current in the direction in which it flows,
    whichever terminal the netlist names the drain, and Magic names them either way, so the
    direction through a latch device follows from its role alone.
    """
    if not waves:
        raise MeasureError("a device with no fingers has no current")
    if len({len(wave) for wave in waves}) != 1 or not waves[0]:
        raise MeasureError("the fingers' current waveforms are empty or differ in length")
    return [sum(_finite(value, "a finger's drain current") for value in point) for point in zip(*waves)]


def current_ratio(numerators, denominators):
    """One current over another at every time point; the second must stay positive."""
    if len(numerators) != len(denominators):
        raise MeasureError(f"{len(numerators)} currents against {len(denominators)}")
    ratios = []
    for numerator, denominator in zip(numerators, denominators):
        if not _finite(denominator, "a keeper current") > 0:
            raise MeasureError(f"a keeper current of {denominator:g} A leaves no ratio")
        ratios.append(_finite(numerator, "a device current") / denominator)
    return ratios


# mismatch

def geometric_factor(model, w, l):
    """What the kit multiplies a device's threshold draw by before it reaches delvto."""
    if model == NFET:
        return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    if model == PFET:
        return 1.0
    raise SetupError(f"no threshold mismatch is known for {model}")


def threshold_sigma(fingers):
    """Sigma of the threshold of a device made of fingers with their own draws, each weighted by its W/L."""
    if not fingers:
        raise SetupError("a device with no fingers has no mismatch")
    weights, spread = 0.0, 0.0
    for finger in fingers:
        if finger.model not in MISMATCH:
            raise SetupError(f"no threshold mismatch is known for {finger.model}")
        area = finger.w * finger.l * finger.mult
        sigma = MISMATCH[finger.model] * geometric_factor(finger.model, finger.w, finger.l) / math.sqrt(area)
        weight = finger.copies * finger.w / finger.l
        weights += weight
        spread += (weight * sigma) ** 2
    return math.sqrt(spread) / weights


def sigma_point(nominal, raised, sigmas):
    """Threshold shifts of the devices at `sigmas` sigma of mismatch in the direction that lowers a figure fastest.

    raised maps each device to the figure with that device alone shifted by +`sigmas` sigma. The
    figure is taken as linear in each shift, so its own sigma is the root sum of squares of the
    single changes, and the point where the figure lies `sigmas` of its own sigma below the nominal
    sits at a share of `sigmas` sigma on each device in proportion to that device's change. Returns
    each device's shift in units of its own sigma, with sign.
    """
    nominal = _finite(nominal, "the nominal figure")
    if not raised:
        raise MeasureError("no device was shifted")
    changes = {device: _finite(value, f"the figure with {device} shifted") - nominal for device, value in raised.items()}
    size = math.sqrt(sum(change ** 2 for change in changes.values()))
    if size == 0:
        return {device: 0.0 for device in changes}
    return {device: -sigmas * change / size for device, change in changes.items()}


# onset and trip

def onset_level(levels, shares, share):
    """Level of node A where the feedback device's share of the keeper current first rises through share, interpolated."""
    if not levels or len(levels) != len(shares):
        raise MeasureError(f"the onset sweep has {len(shares)} shares for {len(levels)} levels")
    share = _finite(share, "the onset share")
    values = [(_finite(level, "a level of node A"), _finite(value, "a feedback share")) for level, value in zip(levels, shares)]
    if values[0][1] >= share:
        raise MeasureError(f"the feedback device already carries {100 * values[0][1]:.3g}% of the keeper current where the sweep starts")
    for (level, value), (next_level, next_value) in zip(values, values[1:]):
        if next_value >= share:
            return level + (share - value) / (next_value - value) * (next_level - level)
    raise MeasureError(f"the feedback device never carries {100 * share:g}% of the keeper current in the sweep")


def trip_ratio(times, sense, keeper, output, level, start):
    """Peak of sense over keeper current from start until the latch output first rises through level.

    On a slow ramp the ratio climbs with the gate until the latch folds over, and falls once node A
    runs away, so its peak is the ratio at which the latch trips. Returns the ratio and the time of
    the output's rise.
    """
    _waveform(times, sense, "the sense current")
    _waveform(times, keeper, "the keeper current")
    _waveform(times, output, "the latch output")
    start = _finite(start, "the ramp start")
    rises = [time for time in falling_edges(times, [-value for value in output], -_finite(level, "the output level")) if time > start]
    if not rises:
        raise MeasureError(f"the latch output never rises through {level:g} V after {start:.4g} s")
    window = [index for index, time in enumerate(times) if start <= time <= rises[0]]
    if len(window) < 3:
        raise MeasureError("the latch tripped within two time points of the ramp's start")
    ratios = current_ratio([sense[index] for index in window], [keeper[index] for index in window])
    peak = max(range(len(ratios)), key=ratios.__getitem__)
    if peak == 0:
        raise MeasureError("the current ratio is largest where the ramp starts, so the ramp started above the trip")
    return ratios[peak], rises[0]


def levels_at(levels, ratios, targets):
    """Levels of a swept source at which a rising current ratio first reaches each target, interpolated."""
    if not levels or len(levels) != len(ratios):
        raise MeasureError(f"the sweep has {len(ratios)} ratios for {len(levels)} levels")
    values = [(_finite(level, "a sweep level"), _finite(ratio, "a current ratio")) for level, ratio in zip(levels, ratios)]
    found = []
    for target in targets:
        target = _finite(target, "a target ratio")
        if values[0][1] >= target:
            raise MeasureError(f"the ratio is {values[0][1]:.4g} where the sweep starts, not below {target:g}")
        for (level, ratio), (next_level, next_ratio) in zip(values, values[1:]):
            if next_ratio >= target:
                found.append(level + (target - ratio) / (next_ratio - ratio) * (next_level - level))
                break
        else:
            raise MeasureError(f"the ratio never reaches {target:g} in the sweep, only {max(ratio for _, ratio in values):.4g}")
    return found
