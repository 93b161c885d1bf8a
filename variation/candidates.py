# ==============================================================================
# candidates.py    Mismatch candidates, their sigmas and ngspice moves
# ==============================================================================

import math
import os
import re
import tomllib
from dataclasses import dataclass, field

import numpy as np

KIT_MODELS      = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
MOS_MISMATCH    = "sg13g2_moshv_mismatch.lib"
RES_MISMATCH    = "resistors_mod_mismatch.lib"
MAX_CANDIDATES  = 35
SCREENED_CELLS  = {"pga_ota": "xota", "pga_cmfb": "xcmfb", "pga_bias": "xbias"}
MOS_MODELS      = ("sg13_hv_nmos", "sg13_hv_pmos")
RES_MODEL       = "rppd"
DUT             = "xdut"


class CandidateError(Exception):
    pass


# ------------------------------------------------------------------------------
# SPICE netlist
# ------------------------------------------------------------------------------

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


def spice_number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise CandidateError(f"can't read '{text}' as a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict


class Cell(dict):
    """{instance: Instance} of one subckt, with its port nets."""

    def __init__(self, ports=()):
        super().__init__()
        self.ports = list(ports)


def read_subcircuits(paths):
    """Return {subckt: Cell} from SPICE files, names lowercased."""
    cells = {}
    for path in paths:
        try:
            with open(path) as handle:
                text = handle.read().lower()
        except OSError as error:
            raise CandidateError(f"{path}: can't read netlist ({error.strerror})")
        lines = []
        for raw in text.splitlines():
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())

        current = None
        for line in lines:
            tokens = line.replace("=", " = ").split()
            if tokens[0] == ".subckt":
                current = cells.setdefault(tokens[1], Cell(t for t in tokens[2:] if t != "="))
            elif tokens[0] == ".ends":
                current = None
            elif current is not None and tokens[0][0] in "xnrmcl":
                current[tokens[0]] = parse_instance(tokens)
    return cells


def parse_instance(tokens):
    if "=" in tokens:
        first = tokens.index("=") - 1
    else:
        first = len(tokens)
    words, rest = tokens[:first], tokens[first:]
    params = {}
    for k in range(0, len(rest) - 2, 3):
        if rest[k + 1] == "=":
            params[rest[k]] = rest[k + 2]
    return Instance(words[0], words[1:-1], words[-1], params)


def device_value(instance, key, default=None):
    if key not in instance.params:
        if default is None:
            raise CandidateError(f"{instance.name}: no {key}= in the netlist")
        return default
    return spice_number(instance.params[key])


def resolve(cells, top, path):
    """Follow a dotted instance path down from a subckt to its Instance."""
    cell = top
    parts = path.lower().split(".")
    for depth, part in enumerate(parts):
        if cell not in cells:
            raise CandidateError(f"subckt {cell} is not in the netlists")
        if part not in cells[cell]:
            raise CandidateError(f"{'.'.join(parts[:depth + 1])}: no instance {part} in {cell}")
        instance = cells[cell][part]
        cell = instance.model
    return instance


# ------------------------------------------------------------------------------
# Kit mismatch parameters
# ------------------------------------------------------------------------------

def kit_mismatch(models=KIT_MODELS):
    """Return {model: {'delvto': V um, 'factuo': um}} and the rppd sigma in um."""
    path = os.path.join(models, MOS_MISMATCH)
    try:
        text = open(path).read().lower()
    except OSError as error:
        raise CandidateError(f"{path}: can't read ({error.strerror})")
    mos = {}
    for model in MOS_MODELS:
        kit = model.replace("sg13_", "sg13g2_")
        mos[model] = {}
        for parameter in ("delvto", "factuo"):
            match = re.search(rf"\.param\s+{kit}_{parameter}_mm\s*=\s*(\S+)", text)
            if not match:
                raise CandidateError(f"{path}: no {kit}_{parameter}_mm")
            mos[model][parameter] = spice_number(match.group(1))

    path = os.path.join(models, RES_MISMATCH)
    try:
        text = open(path).read().lower()
    except OSError as error:
        raise CandidateError(f"{path}: can't read ({error.strerror})")
    block = re.search(r"\.subckt\s+rppd\b(.*?)\.ends", text, re.S)
    match = block and re.search(r"(?<![a-z_])smm_rsh\s*=\s*(\S+)", block.group(1))
    if not match:
        raise CandidateError(f"{path}: no smm_rsh in subckt rppd")
    rppd = spice_number(match.group(1)) / 100
    return mos, rppd


# ------------------------------------------------------------------------------
# Variables
# ------------------------------------------------------------------------------

@dataclass
class Move:
    """One device parameter: value = base + step * s, or base * (1 + step * s)."""
    device: str
    parameter: str
    step: float
    relative: bool


@dataclass(eq=False)
class Variable:
    name: str
    kind: str
    sigma: float
    moves: list = field(default_factory=list)
    searched: bool = True


def mos_area(instance):
    w = device_value(instance, "w")
    l = device_value(instance, "l")
    m = device_value(instance, "m", 1.0)
    return m * w * l * 1e12


def res_area(instance):
    return (device_value(instance, "w") * device_value(instance, "l")
            * (device_value(instance, "b", 0.0) + 1) * 1e12)


def mos_sigma(mos, model, parameter, devices):
    if parameter not in ("delvto", "factuo"):
        raise CandidateError(f"can't vary {parameter} of {model}")
    return mos[model][parameter] / math.sqrt(sum(mos_area(d) for d in devices))


def device_path(holder, device, model, parameter):
    if model == RES_MODEL:
        return f"@n.{DUT}.{holder}.{device.lower()}.nr1[l]"
    return f"@n.{DUT}.{holder}.{device.lower()}.n{model}[{parameter}]"


def side_model(name, devices):
    models = {instance.model for side in devices for instance in side}
    if len(models) != 1 or not models <= set(MOS_MODELS + (RES_MODEL,)):
        raise CandidateError(f"{name}: devices must share one of {MOS_MODELS + (RES_MODEL,)}, "
                             f"found {sorted(models)}")
    return models.pop()


def pair_variables(entry, cells, top, mos, rppd, layout=None):
    """Variables of a matched pair: its difference, its common part, or both (parts).

    A difference moves the sides by +sigma/2 and -sigma/2 of their difference,
    a common part moves both by the sigma of their mean, so the two together
    carry each side's own sigma.
    """
    name = entry.get("name", "?")
    cell = entry.get("cell")
    sides = [entry.get("a", []), entry.get("b", [])]
    if not cell or not sides[0] or not sides[1]:
        raise CandidateError(f"pair {name}: needs cell and the devices of sides a and b")
    holder = top_instance(cells, top, cell)

    devices = [[resolve(schematic_cells(cells, layout), cell, device) for device in side]
               for side in sides]
    model = side_model(f"pair {name}", devices)
    targets = [placed_devices(cells, layout, cell, side, f"pair {name}") for side in sides]
    vary = entry.get("vary", ["rsh"] if model == RES_MODEL else ["delvto", "factuo"])
    if model == RES_MODEL and vary != ["rsh"]:
        raise CandidateError(f"pair {name}: rppd pairs vary rsh only")
    parts = entry.get("parts", ["difference"])
    if not parts or set(parts) - {"difference", "common"}:
        raise CandidateError(f"pair {name}: parts must be difference, common or both")

    variables = []
    for parameter in vary:
        if model == RES_MODEL:
            side_sigma = [rppd / math.sqrt(sum(res_area(d) for d in side)) for side in devices]
        else:
            side_sigma = [mos_sigma(mos, model, parameter, side) for side in devices]

        # A difference and a common part carry each side's sigma only when the
        # sides are equal, because unequal sides make the two correlated
        if "common" in parts and not math.isclose(*side_sigma, rel_tol=0.01):
            raise CandidateError(f"pair {name}: sides of unequal area, sigma {side_sigma[0]:.4g} "
                                 f"against {side_sigma[1]:.4g}")
        relative = model == RES_MODEL
        key = "l" if relative else parameter

        if "difference" in parts:
            difference = Variable(f"{name}_{parameter}", parameter, math.hypot(*side_sigma))
            for sign, side in zip((0.5, -0.5), targets):
                for device in side:
                    difference.moves.append(Move(device_path(holder, device, model, key), key,
                                                 sign * difference.sigma, relative))
            variables.append(difference)

        if "common" in parts:
            common = Variable(f"{name}_{parameter}_common", parameter,
                              math.hypot(*side_sigma) / 2)
            for side in targets:
                for device in side:
                    common.moves.append(Move(device_path(holder, device, model, key), key,
                                             common.sigma, relative))
            variables.append(common)
    return variables


def single_variables(entry, cells, top, mos, rppd, layout=None):
    """Variables of one unpaired device, drawn as one or more instances."""
    name = entry.get("name", "?")
    cell = entry.get("cell")
    names = entry.get("devices", [])
    if not cell or not names:
        raise CandidateError(f"single {name}: needs cell and devices")
    holder = top_instance(cells, top, cell)
    devices = [resolve(schematic_cells(cells, layout), cell, device) for device in names]
    model = side_model(f"single {name}", [devices])
    targets = placed_devices(cells, layout, cell, names, f"single {name}")
    vary = entry.get("vary", ["rsh"] if model == RES_MODEL else ["delvto"])

    variables = []
    for parameter in vary:
        if model == RES_MODEL:
            if parameter != "rsh":
                raise CandidateError(f"single {name}: rppd varies rsh only")
            sigma = rppd / math.sqrt(sum(res_area(d) for d in devices))
            key, relative = "l", True
        else:
            sigma = mos_sigma(mos, model, parameter, devices)
            key, relative = parameter, False
        variable = Variable(f"{name}_{parameter}", parameter, sigma)
        for device in targets:
            variable.moves.append(Move(device_path(holder, device, model, key), key,
                                       sigma, relative))
        variables.append(variable)
    return variables


# ------------------------------------------------------------------------------
# Extracted cells
# ------------------------------------------------------------------------------

def schematic_cells(cells, layout):
    """Cells whose instance names and sizes give the sigmas: the schematic where drawn."""
    if not layout:
        return cells
    merged = dict(cells)
    merged.update({name: layout[name] for name in layout})
    return merged


def connection(instance):
    """What an extracted finger shares with its schematic device: model and nets."""
    if instance.model not in MOS_MODELS:
        return (instance.model, frozenset(instance.nodes[:2]))
    drain, gate, source, bulk = instance.nodes[:4]
    return (instance.model, gate, frozenset((drain, source)), bulk)


def outer_nets(cell, names, where):
    """The two nets by which a group of resistors meets the rest of its cell."""
    inside = {node for name in names for node in cell[name].nodes[:2]}
    outside = set(getattr(cell, "ports", []))
    for key, instance in cell.items():
        if key not in names:
            outside.update(instance.nodes)
    ends = sorted(inside & outside)
    if len(ends) != 2:
        raise CandidateError(f"{where}: resistors {', '.join(names)} meet their cell at "
                             f"{len(ends)} nets, not two")
    return ends


def device_size(instance):
    if instance.model == RES_MODEL:
        return res_area(instance)
    return mos_area(instance)


def placed_devices(cells, layout, cell, names, where):
    """Instance names to move in the simulated netlist of a cell.

    Where the cell is drawn, its extraction has other names and one instance a
    finger, so each schematic device is found by its model and nets, and a
    resistor by the units that lie between its two nets. Every
    schematic device on those nets must be listed here, and the fingers found
    must add up to the schematic's area, or the variable is unmapped.
    """
    if not layout or cell not in layout:
        return [name.lower() for name in names]
    schematic = layout[cell]
    if cell not in cells:
        raise CandidateError(f"{where}: subckt {cell} is not in the simulated netlists")
    extracted = cells[cell]

    listed = {name.lower() for name in names}
    keys = {connection(resolve(layout, cell, name)) for name in names}
    sharing = {key for key, instance in schematic.items() if connection(instance) in keys}
    if sharing - listed:
        raise CandidateError(f"{where}: {', '.join(sorted(sharing - listed))} share nets with "
                             f"{', '.join(sorted(listed))} and can't be told apart after extraction")
    fingers = []
    resistors = sorted(name for name in listed if schematic[name].model == RES_MODEL)
    if resistors:
        # Resistors may be drawn as units in series, whose inner nets extraction
        # renames, so the listed resistors are found between their outer nets
        ends = outer_nets(schematic, resistors, where)
        if sorted(units_between(schematic, ends, where)) != resistors:
            raise CandidateError(f"{where}: other resistors lie between {ends[0]} and {ends[1]} "
                                 f"and can't be told apart after extraction")
        try:
            fingers += units_between(extracted, ends, where)
        except CandidateError:
            pass
    for name in sorted(listed):
        device = schematic[name]
        if device.model != RES_MODEL:
            fingers += [key for key, instance in extracted.items()
                        if instance.model in MOS_MODELS and connection(instance) == connection(device)
                        and key not in fingers]
    if not fingers:
        raise CandidateError(f"{where}: no extracted device of {cell} on the nets of "
                             f"{', '.join(sorted(listed))}")
    drawn = sum(device_size(extracted[key]) for key in fingers)
    wanted = sum(device_size(schematic[key]) for key in listed)
    if not math.isclose(drawn, wanted, rel_tol=0.02):
        raise CandidateError(f"{where}: extracted devices of {', '.join(sorted(listed))} in {cell} "
                             f"add up to {drawn:.4g} um2, the schematic to {wanted:.4g} um2")
    return fingers


def power_shares(units, ends):
    """Share of a segment's resistance change from each unit, by nodal analysis."""
    resistance = np.array([device_value(u, "l") * (device_value(u, "b", 0.0) + 1)
                           / device_value(u, "w") for u in units])
    if not ends:
        return resistance / resistance.sum()
    nodes = sorted({node for unit in units for node in unit.nodes[:2]})
    ends = [end.lower() for end in ends]
    for end in ends:
        if end not in nodes:
            raise CandidateError(f"segment end {end} is on none of its units")
    index = {node: k for k, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for unit, r in zip(units, resistance):
        a, b = index[unit.nodes[0]], index[unit.nodes[1]]
        for i, j, value in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            laplacian[i, j] += value / r
    ground = index[ends[1]]
    keep = [k for k in range(len(nodes)) if k != ground]
    current = np.zeros(len(nodes))
    current[index[ends[0]]] = 1.0
    voltage = np.zeros(len(nodes))
    try:
        voltage[keep] = np.linalg.solve(laplacian[np.ix_(keep, keep)], current[keep])
    except np.linalg.LinAlgError:
        raise CandidateError(f"segment between {ends} is not connected")
    power = np.array([(voltage[index[u.nodes[0]]] - voltage[index[u.nodes[1]]]) ** 2 / r
                      for u, r in zip(units, resistance)])
    return power / power.sum()


def units_between(instances, ends, name):
    """rppd units of a cell that lie between two nets, not passing either.

    The resistor graph is cut at both ends. A piece belongs to the segment when
    its units reach both ends, so the neighbouring segments are left out.
    """
    ends = [end.lower() for end in ends]
    if len(ends) != 2:
        raise CandidateError(f"segment {name}: ends must name two nets")
    units = {key: unit for key, unit in instances.items() if unit.model == RES_MODEL}
    by_node = {}
    for key, unit in units.items():
        for node in unit.nodes[:2]:
            by_node.setdefault(node, []).append(key)

    found, seen = [], set()
    for start in units:
        if start in seen:
            continue
        piece, touched, queue = [], set(), [start]
        seen.add(start)
        while queue:
            key = queue.pop()
            piece.append(key)
            for node in units[key].nodes[:2]:
                if node in ends:
                    touched.add(node)
                    continue
                for other in by_node[node]:
                    if other not in seen:
                        seen.add(other)
                        queue.append(other)
        if touched == set(ends):
            found += piece
    if not found:
        raise CandidateError(f"segment {name}: no rppd units between {ends[0]} and {ends[1]}")
    return sorted(found, key=lambda key: list(instances).index(key))


def segment_variable(entry, cells, top, rppd, layout=None):
    name = entry.get("name", "?")
    cell = entry.get("cell")
    names = entry.get("units", [])
    if cell and not names and entry.get("ends"):
        names = units_between(cells.get(cell, {}), entry["ends"], name)
    if not cell or not names:
        raise CandidateError(f"segment {name}: needs cell and its units or ends")
    if layout and cell in layout:
        raise CandidateError(f"segment {name}: {cell} is drawn, and segments are schematic only")
    holder = top_instance(cells, top, cell)
    units = [resolve(cells, cell, unit) for unit in names]
    wrong = [u.name for u in units if u.model != RES_MODEL]
    if wrong:
        raise CandidateError(f"segment {name}: {', '.join(wrong)} are not {RES_MODEL}")

    shares = power_shares(units, entry.get("ends"))
    unit_sigma = np.array([rppd / math.sqrt(res_area(u)) for u in units])
    sigma = float(np.sqrt(np.sum((shares * unit_sigma) ** 2)))

    # Every unit moves by the same fraction, so the segment moves by it too
    variable = Variable(f"{name}_rsh", "rsh", sigma)
    for unit in names:
        path = f"@n.{DUT}.{holder}.{unit.lower()}.nr1[l]"
        variable.moves.append(Move(path, "l", sigma, True))
    return variable


def drawn_cells(cells, schematics):
    """{cell: schematic instances} of the cells simulated from their layout."""
    drawn = {}
    for cell, instances in schematics.items():
        if cell in cells and set(instances) - set(cells[cell]):
            drawn[cell] = instances
    return drawn


def top_instance(cells, top, cell):
    holders = [name for name, instance in cells.get(top, {}).items() if instance.model == cell]
    if len(holders) != 1:
        raise CandidateError(f"{top} holds {len(holders)} instances of {cell}, expected one")
    return holders[0]


def load(path, netlists, top="pga_top", models=KIT_MODELS, schematics=(), everything=False,
         limit=MAX_CANDIDATES):
    """Return (variables, excluded) from a candidates file and the netlists.

    schematics are the schematic netlists of cells that the simulated netlists
    hold as extracted layouts. A cell counts as drawn where its simulated
    subckt lacks instances that its schematic has. Entries with search = false
    are left out unless everything is asked for, as the screen record does.
    """
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise CandidateError(f"{path}: can't read ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        raise CandidateError(f"{path}: {error}")

    cells = read_subcircuits(netlists)
    if top not in cells:
        raise CandidateError(f"subckt {top} is not in the netlists")
    mos, rppd = kit_mismatch(models)
    layout = drawn_cells(cells, read_subcircuits(schematics) if schematics else {})

    def chosen(kind):
        entries = []
        for entry in table.get(kind, []):
            if entry.get("search", True) is False and not entry.get("reason"):
                raise CandidateError(f"{kind} {entry.get('name', '?')}: left out of the search "
                                     f"with no reason")
            if everything or entry.get("search", True):
                entries.append(entry)
        return entries

    variables = []
    for entry in chosen("pair"):
        made = pair_variables(entry, cells, top, mos, rppd, layout)
        for variable in made:
            variable.searched = entry.get("search", True)
        variables += made
    for entry in chosen("single"):
        made = single_variables(entry, cells, top, mos, rppd, layout)
        for variable in made:
            variable.searched = entry.get("search", True)
        variables += made
    for entry in chosen("segment"):
        variables.append(segment_variable(entry, cells, top, rppd, layout))
    excluded = table.get("excluded", [])
    for entry in excluded:
        if not entry.get("reason"):
            raise CandidateError(f"excluded {entry.get('devices')}: no reason given")

    if not variables:
        raise CandidateError(f"{path}: no candidates")
    if len(variables) > limit:
        raise CandidateError(f"{len(variables)} candidates, at most {limit}")
    names = [v.name for v in variables]
    if len(set(names)) != len(names):
        raise CandidateError("candidate names repeat")
    moves = [tuple((m.device, m.step) for m in v.moves) for v in variables]
    if len(set(moves)) != len(moves):
        raise CandidateError("two candidates make the same moves")
    return variables, excluded


def uncovered(path, schematics, cells=SCREENED_CELLS):
    """Devices of the screened cells' schematics that no entry and no exclusion names."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    named = set()
    for kind in ("pair", "single"):
        for entry in table.get(kind, []):
            holder = cells.get(entry.get("cell"))
            for device in entry.get("a", []) + entry.get("b", []) + entry.get("devices", []):
                named.add(f"{holder}.{device.lower()}")
    for entry in table.get("excluded", []):
        named.update(device.lower() for device in entry.get("devices", []))

    missing = []
    schematic = read_subcircuits(schematics)
    for cell, holder in cells.items():
        if cell not in schematic:
            raise CandidateError(f"subckt {cell} is not in the schematics")
        if holder in named:
            continue
        for key, instance in schematic[cell].items():
            if instance.model in MOS_MODELS + (RES_MODEL, "cap_cmim") and f"{holder}.{key}" not in named:
                missing.append(f"{holder}.{key}")
    return missing
