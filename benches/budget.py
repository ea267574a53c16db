#!/usr/bin/env python3
import argparse
import ast
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"

# OPERATING POINT
VDD = 0.70
BIT_RATE = 25e9
CLOCK = BIT_RATE / 4
REFERENCE = 25e-6
TAIL_CODE = 25
DATA_ACTIVITY = 0.5            # PRBS: a bit differs from the one before with probability 0.5

# CAPACITANCE AT TYPICAL
# Gate charge of a switching 10+10 fin inverter (Miller charge included) and the diffusion charge
# of an off NMOS and PMOS drain, each over 0.7 V, from one ngspice run on the typical models.
GATE_FF = {"rvt": 0.054, "lvt": 0.058, "slvt": 0.062}
DIFFUSION_FF = 0.011

# A degenerated mirror output is corrected to first order with the reference's own transconductance,
# 112 uS for one LVT fin at 25 uA (typical, ngspice operating point).
REFERENCE_GM = 112e-6

PARAMS = {"cfactor": 1.0, "rfactor": 1.0, "wirescale": 1.0, "vdd": VDD}
SUPPLY = re.compile(r"0|vdd\w*|vss\w*")
MOS_MODEL = re.compile(r"(?i)^([np])mos_(rvt|lvt|slvt)$")


class NetlistError(ValueError):
    pass


# NETLIST

@dataclass
class Element:
    kind: str                  # mos, cap, res or inst
    name: str
    nodes: list
    model: str = ""
    params: dict = field(default_factory=dict)


@dataclass
class Subckt:
    name: str
    pins: list
    params: dict
    elements: list = field(default_factory=list)


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?i)(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[tgkmunpf])?(?![\w.])")


def evaluate(text, params):
    """Value of a SPICE number or {expression} over the given parameters."""
    expr = str(text).strip()
    if expr.startswith("{") and expr.endswith("}"):
        expr = expr[1:-1]
    if not expr:
        raise NetlistError("empty value")
    expr = NUMBER.sub(lambda m: repr(float(m.group(1) + (m.group(2) or ""))
                                     * SUFFIX.get((m.group(3) or "").lower(), 1.0)), expr)
    try:
        tree = ast.parse(expr, mode="eval")
    except SyntaxError:
        raise NetlistError(f"cannot read the value {text!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in params:
                raise NetlistError(f"unknown parameter {node.id!r} in {text!r}")
            return float(params[node.id.lower()])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            value = walk(node.operand)
            return value if isinstance(node.op, ast.UAdd) else -value
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = walk(node.left), walk(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            if right == 0:
                raise NetlistError(f"division by zero in {text!r}")
            return left / right
        raise NetlistError(f"cannot read the value {text!r}")

    return walk(tree)


def split_params(tokens, where):
    plain, params = [], {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise NetlistError(f"{where}: broken parameter {token!r}")
            params[key.lower()] = value
        elif params:
            raise NetlistError(f"{where}: {token!r} follows the parameters")
        else:
            plain.append(token)
    return plain, params


def logical_lines(text, source):
    """Statements with continuations joined and comments removed, with their line numbers."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse(text, source="netlist"):
    """Subcircuits of a cell file, keyed by lower-case name. Anything unknown raises."""
    library = {}
    current = None
    for number, line in logical_lines(text, source):
        where = f"{source}:{number}"
        tokens = line.lower().split()
        head = tokens[0]
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current.name}")
            plain, params = split_params(tokens[1:], where)
            if not plain:
                raise NetlistError(f"{where}: .subckt without a name")
            current = Subckt(plain[0], plain[1:], params)
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            if current.name in library:
                raise NetlistError(f"{where}: {current.name} is defined twice")
            library[current.name] = current
            current = None
        elif head.startswith("."):
            raise NetlistError(f"{where}: {head} has no place in a cell file")
        elif current is None:
            raise NetlistError(f"{where}: element outside a subckt")
        else:
            current.elements.append(element(tokens, where))
    if current is not None:
        raise NetlistError(f"{source}: {current.name} has no .ends")
    return library


def element(tokens, where):
    name = tokens[0]
    plain, params = split_params(tokens[1:], where)
    kind = name[0]
    if kind == "n":
        if len(plain) != 5 or not MOS_MODEL.match(plain[4]):
            raise NetlistError(f"{where}: {name} needs d g s b and a known FinFET model")
        if "nfin" not in params:
            raise NetlistError(f"{where}: {name} has no nfin")
        return Element("mos", name, plain[:4], plain[4], params)
    if kind in "cr":
        if len(plain) != 3:
            raise NetlistError(f"{where}: {name} needs two nodes and a value")
        return Element("cap" if kind == "c" else "res", name, plain[:2], "", {"value": plain[2]})
    if kind == "x":
        if len(plain) < 2:
            raise NetlistError(f"{where}: {name} needs nodes and a subckt")
        return Element("inst", name, plain[:-1], plain[-1], params)
    raise NetlistError(f"{where}: element {name} is not a FinFET, R, C or subckt instance")


def load_library(folder=CIRCUITS):
    library = {}
    paths = sorted(Path(folder).glob("*.sp"))
    if not paths:
        raise NetlistError(f"no cell files in {folder}")
    for path in paths:
        for name, cell in parse(path.read_text(), path.name).items():
            if name in library:
                raise NetlistError(f"{path.name}: {name} is defined twice")
            library[name] = cell
    return library


# FLATTENING

@dataclass
class Flat:
    kind: str
    path: str                  # instance path, top-level instance first
    nodes: list
    model: str
    value: float               # fins (nfin times m), farads or ohms
    top_cell: str              # subckt of the top-level instance that holds it


def flatten(library, top, extra=(), params=None):
    """Every device below top, with flat node names (path.node) and fins or values."""
    if top not in library:
        raise NetlistError(f"no subckt {top}")
    flat = []

    def descend(cell, mapping, path, params, top_cell, depth):
        if depth > 20:
            raise NetlistError(f"{cell.name}: hierarchy too deep")
        for item in cell.elements:
            nodes = [mapping.get(n) or (n if n == "0" else f"{path}.{n}" if path else n) for n in item.nodes]
            inner = f"{path}.{item.name}" if path else item.name
            if item.kind == "inst":
                child = library.get(item.model)
                if child is None:
                    raise NetlistError(f"{inner}: no subckt {item.model}")
                if len(nodes) != len(child.pins):
                    raise NetlistError(f"{inner}: {len(nodes)} nodes for the {len(child.pins)} pins of {child.name}")
                local = dict(params)
                local.update({k: evaluate(v, params) for k, v in child.params.items()})
                local.update({k: evaluate(v, params) for k, v in item.params.items()})
                descend(child, dict(zip(child.pins, nodes)), inner, local, top_cell or child.name, depth + 1)
            elif item.kind == "mos":
                fins = evaluate(item.params["nfin"], params) * evaluate(item.params.get("m", "1"), params)
                if fins <= 0 or fins != int(fins):
                    raise NetlistError(f"{inner}: {fins} fins")
                flat.append(Flat("mos", inner, nodes, item.model, fins, top_cell))
            else:
                value = evaluate(item.params["value"], params)
                if value <= 0:
                    raise NetlistError(f"{inner}: value {value}")
                flat.append(Flat(item.kind, inner, nodes, "", value, top_cell))

    cell = library[top]
    root = Subckt("top", [], {}, list(cell.elements) + list(extra))
    descend(root, {p: p for p in cell.pins}, "", dict(params or PARAMS), "", 0)
    return flat


# NET LOADS

def supply(node):
    """Supply and ground nets of the slice. Only top-level names count, since supplies are pins."""
    return "." not in node and SUPPLY.fullmatch(node) is not None


def net_loads(flat):
    """Capacitance of every signal net in farads: gate and diffusion fins and explicit capacitors.

    A capacitor between two signal nets is counted on both, which errs high."""
    loads = {}
    for item in flat:
        if item.kind == "mos":
            drain, gate, source, _ = item.nodes
            flavour = MOS_MODEL.match(item.model).group(2)
            if not supply(gate):
                loads[gate] = loads.get(gate, 0.0) + item.value * GATE_FF[flavour] * 1e-15
            for node in {drain, source} - {gate}:
                if not supply(node):
                    loads[node] = loads.get(node, 0.0) + item.value * DIFFUSION_FF * 1e-15
        elif item.kind == "cap":
            for node in set(item.nodes):
                if not supply(node):
                    loads[node] = loads.get(node, 0.0) + item.value
    return loads


# SWITCHING NETS
# Toggles a second on each net. A clock makes two toggles a cycle, a PRBS stream toggles on
# DATA_ACTIVITY of its bits, and every toggle costs C*VDD^2/2 from the supply.
def clock(frequency):
    return 2 * frequency


def data(bit_rate):
    return DATA_ACTIVITY * bit_rate


# The logic gives a detector one clk_ser cycle to decide and reads it two cycles later, so a
# comparator decides at most once in three cycles of ckdiv4. It runs at that rate while the
# loops calibrate.
DECISION = CLOCK / 4 / 3
SA_NETS = [(r"xsa\.(tail|x[pn]|d[np]|sd[np])", clock(DECISION)),
           (r"xsa\.sr_[pn]|outb", data(DECISION))]


# Slice nets, by the block whose devices drive them. None marks a net that the slice does not
# switch: bench clocks and logic outputs driven from outside, static codes, enables and
# references, and CML nets, whose charge is already in their tail current.
STATIC = 0.0
TOP_NETS = [
    (r"ck(0|90|180|270)|d\d+|rstn", None, STATIC),
    (r"dcc[iq]\d|qtq\d|tc\d|e[cpl]b?\d+|iref_\w+|(dd[iq]|qd)_(clk|swap)", None, STATIC),
    (r"p[cp]n?|tx[pn]", None, STATIC),
    (r"c[iq]\d+", "dcc", clock(CLOCK)),
    (r"t[iq]\d+", "qtrim", clock(CLOCK)),
    (r"p(0|90|180|270)", "phdrv", clock(CLOCK)),
    (r"ckdiv2", "div", clock(CLOCK / 2)),
    (r"ckdiv4", "div", clock(CLOCK / 4)),
    (r"q[cp]n?\d", "ser16to4", data(CLOCK)),
    (r"m[cp]n?", "mux4", data(BIT_RATE)),
    (r"dd[iq]_out|qd_out", "dutydet", data(DECISION)),
    (r"mon_(swap|thr\d|ph\d)", None, STATIC),
    (r"mon\d", "monitor", data(CLOCK / 4)),
]

# Nets inside one block instance, by the subckt of that instance. Static nets are listed too,
# so a net that matches no rule raises. The starved-leg source nodes of dcc and qtrim move by
# far less than the supply, and the detectors' RC nodes hold their average.
DUTYDET_NETS = SA_NETS + [(r"[abs][pn]|swapb", STATIC)]
INTERNAL_NETS = {
    "dcc": [(r"x[123][pn]", clock(CLOCK)),
            (r"vbp|c[bt]\d|s[np][123][pn]|t[np][123][pn]\d|d[np][123][pn]", STATIC)],
    "qtrim": [(r"x[pn]", clock(CLOCK)),
              (r"vbp|lnb\d|lp\d|s[np][pn]", STATIC)],
    "phdrv": [(r"mid", clock(CLOCK))],
    "ckdummy": [],
    "div": [(r"ck[bl]", clock(CLOCK)),
            (r"xdiv2\..*|c2b", clock(CLOCK / 2)),
            (r"xdiv4\..*|c4b", clock(CLOCK / 4)),
            (r"sync\d|xsync\d\..*", STATIC)],
    "ser16to4": [(r"c4[bp]", clock(CLOCK / 4)),
                 (r"c2[bp]", clock(CLOCK / 2)),
                 (r"k\d+[bp]", clock(CLOCK)),
                 (r"x[cp]\d+\..*|[cp]\d+", data(CLOCK / 4)),
                 (r"x[efg]\d+\..*|[efg]\d+", data(CLOCK / 2)),
                 (r"x[srt]\d+\..*|xh3\..*|xq[cp]\d+\..*|[srt]\d+|h3", data(CLOCK)),
                 (r"d[np]\d+[bp]", STATIC)],
    "mux4": [(r"m[pn]\d", data(CLOCK))],
    "predrv": [(r"tail|src", STATIC)],
    "driver": [(r"bias|xdac\..*|xseg\d+\..*", STATIC)],
    "pad": [],
    "dutydet": DUTYDET_NETS,
    # The monitor decides once a period. The pad-side and sa-input nets are small-signal copies of
    # the pads, the DAC and the selects are static, and every other net of the clock selector and
    # the deserialiser is booked at its clock or decision rate, an upper bound.
    "monitor": [(r"clk|xclk\.(?!s\d|sb\d|xdec).*", clock(CLOCK)),
                (r"[sa][pn]|xswap\..*|xdac\..*|xclk\.(s\d|sb\d|xdec\..*)", STATIC),
                (r"xdes\.(ph\db|q\d|q\db|chg\d)", STATIC),
                (r"xdes\.(ck[pb]|.*\.m|.*\.x)", clock(CLOCK)),
                (r"dec|decb|xdes\..*", data(CLOCK))]
               + [(rf"xsa\.(?:{pattern})", rate) for pattern, rate in
                  [(r"tail|x[pn]|d[np]|sd[np]", clock(CLOCK)), (r"sr_[pn]", data(CLOCK))]],
    "quaddet": [(r"x(w02|w13|dummy\d)\.(ab|bb|m1|m2|k)", clock(CLOCK)),
                (r"x(w02|w13|dummy\d)\.yb|w02|w13|y1|y2", clock(2 * CLOCK))]
               + [(rf"xavg\.(?:{pattern})", rate) for pattern, rate in DUTYDET_NETS],
}

BLOCK_OF = {"dcc": "dcc", "qtrim": "qtrim", "phdrv": "phdrv", "ckdummy": "phdrv", "div": "div",
            "ser16to4": "ser16to4", "mux4": "mux4", "predrv": "predrv", "driver": "driver",
            "pad": "driver", "dutydet": "detectors", "quaddet": "detectors", "sa": "detectors",
            "monitor": "monitor"}
BLOCKS = ["dcc", "qtrim", "phdrv", "div", "ser16to4", "mux4", "predrv", "driver", "detectors", "monitor"]

# Blocks behind each of the slice's supply pins (vdd_ck, vdd_ser, ...), for the lane's probes.
SUPPLY_GROUPS = {"ck": ["dcc", "qtrim", "phdrv"], "ser": ["div", "ser16to4"], "mux": ["mux4"],
                 "pd": ["predrv"], "drv": ["driver"], "det": ["detectors"], "mon": ["monitor"]}


def switching(net, top_cells, top_nets=TOP_NETS, internal=INTERNAL_NETS):
    """(block, toggles a second) of a net, or None when the slice does not switch it.

    A net that no rule names raises, so a new net cannot drop out of the budget unseen."""
    if "." not in net:
        for pattern, cell, rate in top_nets:
            if re.fullmatch(pattern, net):
                return (BLOCK_OF[cell], rate) if cell and rate else None
        raise NetlistError(f"slice net {net} has no switching rule")
    instance, local = net.split(".", 1)
    cell = top_cells.get(instance)
    if cell not in internal:
        raise NetlistError(f"no switching rules for {cell} ({instance})")
    for pattern, rate in internal[cell]:
        if re.fullmatch(pattern, local):
            return (BLOCK_OF[cell], rate) if rate else None
    raise NetlistError(f"net {local} of {cell} ({instance}) has no switching rule")


def dynamic_power(loads, top_cells, vdd=VDD, **rules):
    """Switching power and capacitance of each block, from the nets that it drives."""
    power, capacitance = {}, {}
    for net, farads in loads.items():
        found = switching(net, top_cells, **rules)
        if found is None:
            continue
        block, toggles = found
        power[block] = power.get(block, 0.0) + toggles * farads * vdd ** 2 / 2
        capacitance[block] = capacitance.get(block, 0.0) + farads
    return power, capacitance


def clock_resistor_power(flat, top_cells, vdd=VDD):
    """Power of resistors from a full-swing clock into an averaging node, VDD^2/(4R) each.

    It is booked to the block that drives the clock, whose supply delivers it."""
    power = {}
    for item in flat:
        if item.kind != "res":
            continue
        ends = [None if supply(n) else switching(n, top_cells) for n in item.nodes]
        clocked = [e for e in ends if e and e[1] >= clock(CLOCK / 4)]
        if len(clocked) == 1:
            block = clocked[0][0]
            power[block] = power.get(block, 0.0) + vdd ** 2 / (4 * item.value)
    return power


# BIAS CURRENTS

def device(library, cell, name):
    if cell not in library:
        raise NetlistError(f"no subckt {cell}")
    for item in library[cell].elements:
        if item.name == name.lower():
            return item
    raise NetlistError(f"{cell} has no {name}")


def fins(library, cell, name):
    item = device(library, cell, name)
    if item.kind != "mos":
        raise NetlistError(f"{cell}.{name} is not a transistor")
    cell_params = {k: evaluate(v, PARAMS) for k, v in library[cell].params.items()}
    params = dict(PARAMS, **cell_params)
    return evaluate(item.params["nfin"], params) * evaluate(item.params.get("m", "1"), params)


def resistance(library, cell, name):
    item = device(library, cell, name)
    if item.kind != "res":
        raise NetlistError(f"{cell}.{name} is not a resistor")
    return evaluate(item.params["value"], PARAMS)


def degenerated(ratio, reference, ohms, gm=REFERENCE_GM):
    """Mirror output current with a source resistor, to first order in the reference gm."""
    if ratio <= 0 or reference <= 0 or ohms < 0:
        raise NetlistError("a mirror needs a positive ratio and reference")
    return ratio * reference / (1 + ratio * gm * ohms)


def code_bits(code, width):
    if not 0 <= code < 2 ** width:
        raise NetlistError(f"code {code} outside {width} bits")
    return [bit for bit in range(width) if (code >> bit) & 1]


def bias_currents(library, counts, code=TAIL_CODE):
    """Static supply current of each block, references included, in amperes."""
    current = {}
    for cell in ("dcc", "qtrim"):
        if counts.get(cell):
            each = REFERENCE * (1 + fins(library, cell, "Nmirror") / fins(library, cell, "Nref"))
            current[cell] = counts[cell] * each
    if counts.get("predrv"):
        tail = degenerated(fins(library, "predrv", "Ntail") / fins(library, "predrv", "Nbias"),
                           REFERENCE, resistance(library, "predrv", "Rsrc"))
        current["predrv"] = counts["predrv"] * (REFERENCE + tail)
    if counts.get("driver"):
        mirror = REFERENCE * fins(library, "taildac", "NNmir") / fins(library, "taildac", "NNref")
        unit = mirror / fins(library, "taildac", "NPdio")
        dac = unit * sum(fins(library, "taildac", f"NPs{bit}") for bit in code_bits(code, 5))
        segment = dac * fins(library, "drvseg", "NNtc") / fins(library, "taildac", "NNrt")
        current["driver"] = counts["driver"] * (REFERENCE + mirror + dac) + counts["drvseg"] * segment
        current["tail"] = counts["drvseg"] * segment
    if counts.get("monitor"):
        sources = sum(fins(library, "mondac", item.name) for item in library["mondac"].elements
                      if item.kind == "mos" and item.name.startswith("nsrc"))
        # The DAC's reference is 0.37 vdd over Rx, held by a pair whose tail is the 25 uA pin.
        top, bottom = resistance(library, "mondac", "Rdt"), resistance(library, "mondac", "Rdb")
        loop = VDD * top / (top + bottom) / resistance(library, "mondac", "Rx")
        divider = VDD / (top + bottom)
        current["monitor"] = counts["monitor"] * (REFERENCE + divider + loop * (1 + sources / fins(library, "mondac", "Nref")))
    return current


# BUDGET

def detector_hookup(library, top):
    """Detector instances to add when the cells exist but the slice top does not place them yet."""
    placed = {item.model for item in library[top].elements if item.kind == "inst"}
    extra = []
    if "dutydet" in library and "dutydet" not in placed:
        extra += [Element("inst", "xddi", ["p0", "p180", "vss", "vss", "ddi_out", "vdd", "vss"], "dutydet"),
                  Element("inst", "xddq", ["p90", "p270", "vss", "vss", "ddq_out", "vdd", "vss"], "dutydet")]
    if "quaddet" in library and "quaddet" not in placed:
        extra.append(Element("inst", "xqd", ["p0", "p90", "p180", "p270", "vss", "vss", "qd_out", "vdd", "vss"],
                             "quaddet"))
    return extra


def budget(library, top="txslice", vdd=VDD, code=TAIL_CODE, wirescale=1.0):
    extra = detector_hookup(library, top)
    flat = flatten(library, top, extra, dict(PARAMS, wirescale=wirescale))
    top_cells = {item.name: item.model for item in list(library[top].elements) + extra if item.kind == "inst"}
    unknown = sorted({c for c in top_cells.values() if c not in BLOCK_OF})
    if unknown:
        raise NetlistError(f"{top} places cells with no budget block: {', '.join(unknown)}")

    loads = net_loads(flat)
    dynamic, capacitance = dynamic_power(loads, top_cells, vdd)
    for block, watts in clock_resistor_power(flat, top_cells, vdd).items():
        dynamic[block] = dynamic.get(block, 0.0) + watts

    counts = {}
    for cell in top_cells.values():
        counts[cell] = counts.get(cell, 0) + 1
    counts["drvseg"] = sum(1 for item in flat if item.kind == "mos" and item.path.endswith(".nntc"))
    static = bias_currents(library, counts, code)

    rows = {}
    for block in BLOCKS:
        cells = [c for c, b in BLOCK_OF.items() if b == block]
        instances = sum(counts.get(c, 0) for c in cells if c not in ("ckdummy", "pad", "sa"))
        if not instances:
            rows[block] = None
            continue
        amperes = static.get(block, 0.0)
        rows[block] = {"instances": instances, "switched_ff": capacitance.get(block, 0.0) * 1e15,
                       "bias_ma": amperes * 1e3, "dynamic_mw": dynamic.get(block, 0.0) * 1e3,
                       "static_mw": amperes * vdd * 1e3}
        rows[block]["total_mw"] = rows[block]["dynamic_mw"] + rows[block]["static_mw"]
    total = sum(row["total_mw"] for row in rows.values() if row)
    return rows, total, static.get("tail", 0.0)


# REPORT

NAMES = {"dcc": "dcc (I and Q)", "qtrim": "qtrim (I and Q)", "phdrv": "phase drivers and clock loads",
         "div": "dividers", "ser16to4": "16:4 serialiser", "mux4": "4:1 muxes", "predrv": "pre-drivers",
         "driver": "driver, loads and tail DAC", "detectors": "detectors", "monitor": "pad monitor"}


def report(rows, total, tail):
    lines = ["| Block | Instances | Switched C (fF) | Bias (mA) | Dynamic (mW) | Static (mW) | Total (mW) | pJ/bit |",
             "|---|---|---|---|---|---|---|---|"]
    for block in BLOCKS:
        row = rows.get(block)
        if row is None:
            lines.append(f"| {NAMES[block]} | not built | | | | | | |")
            continue
        lines.append(f"| {NAMES[block]} | {row['instances']} | {row['switched_ff']:.1f} | {row['bias_ma']:.3f} | "
                     f"{row['dynamic_mw']:.3f} | {row['static_mw']:.3f} | {row['total_mw']:.3f} | "
                     f"{row['total_mw'] * 1e-3 / BIT_RATE * 1e12:.4f} |")
    lines.append(f"| whole slice | | | | | | {total:.3f} | {total * 1e-3 / BIT_RATE * 1e12:.4f} |")
    lines.append("")
    for block in BLOCKS:
        if rows.get(block) is not None:
            lines.append(f"budget_{block}_mw = {rows[block]['total_mw']:.4f}")
    for group, blocks in SUPPLY_GROUPS.items():
        if all(rows.get(block) is not None for block in blocks):
            lines.append(f"budget_vdd_{group}_mw = {sum(rows[block]['total_mw'] for block in blocks):.4f}")
    lines += [f"budget_tail_ma = {tail * 1e3:.4f}",
              f"budget_total_mw = {total:.4f}",
              f"budget_pj_per_bit = {total * 1e-3 / BIT_RATE * 1e12:.4f}"]
    return "\n".join(lines)


def net_listing(library, top="txslice"):
    """Every switching net with its block, capacitance and toggle rate, for checking the rules."""
    extra = detector_hookup(library, top)
    flat = flatten(library, top, extra)
    top_cells = {item.name: item.model for item in list(library[top].elements) + extra if item.kind == "inst"}
    lines = []
    for net, farads in sorted(net_loads(flat).items()):
        found = switching(net, top_cells)
        if found and found[1]:
            lines.append(f"{found[0]:10s} {net:28s} {farads * 1e15:7.3f} fF {found[1] / 1e9:7.3f} G toggles/s")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--nets", action="store_true", help="list every switching net instead")
    parser.add_argument("--wirescale", type=float, default=1.0, help="scale on every 0.15 fF wire load")
    args = parser.parse_args()
    library = load_library()
    if args.nets:
        print(net_listing(library))
        return 0
    rows, total, tail = budget(library, wirescale=args.wirescale)
    print(report(rows, total, tail))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NetlistError, OSError) as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)
