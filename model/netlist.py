"""Newpeak netlists as data: subcircuits, their elements and parameters.

Reads the hand-written SPICE of netlist/*.spice: continuation lines ('+')
joined, comments ('*' lines, and what follows ' $' or ';' on a line)
dropped, .param lines and subcircuit parameters kept, and each element's
values worked out in the scope of its subcircuit's instance ({expressions}
of parameters, SPICE suffixes). The area, shaper gain and pole-zero scripts
read their devices through it, so that none of them holds a copy of a
netlist's value. Anything it cannot read raises NetlistError.
"""

import ast
import operator
import pathlib
import re


class NetlistError(RuntimeError):
    """A netlist that is missing, garbled or lacks what is asked of it."""


SUFFIXES = [("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3),
            ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)]
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$")

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg,
             ast.UAdd: operator.pos}


def number(text):
    """A SPICE number with its suffix (5p, 1.45, 2.5meg, 10k) as a float."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    value, suffix = float(match.group(1)), match.group(2)
    for name, scale in SUFFIXES:
        if suffix.startswith(name):
            return value * scale
    return value


def evaluate(text, scope):
    """A value: a number, a parameter's name, or {an expression} of parameters."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    elif text.startswith("'") and text.endswith("'"):
        text = text[1:-1]
    try:
        return number(text)
    except NetlistError:
        pass
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise NetlistError(f"unreadable value '{text}'") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in scope:
                raise NetlistError(f"no parameter {node.id} for '{text}'")
            return scope[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise NetlistError(f"unreadable value '{text}'")

    return walk(tree)


def assignments(words):
    """name=value words (a .param line's or an instance's) as a dict of raw strings."""
    pairs = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals or not name or not value or "=" in value:
            raise NetlistError(f"'{word}' is no name=value")
        pairs[name.lower()] = value
    return pairs


class Element:
    """One element line: name, nodes, model (subcircuit) and raw parameters."""

    def __init__(self, line):
        words = line.split()
        self.line = line
        self.name = words[0]
        self.kind = self.name[0].upper()
        plain = [word for word in words[1:] if "=" not in word]
        self.params = assignments(word for word in words[1:] if "=" in word)
        if self.kind == "X":
            if len(plain) < 2:
                raise NetlistError(f"'{line}': an instance needs nodes and a subcircuit")
            self.model = plain[-1].lower()
            self.nodes = plain[:-1]
            self.value = None
        elif self.kind in "RCL":
            if len(plain) < 3:
                raise NetlistError(f"'{line}': needs two nodes and a value")
            self.model = self.kind.lower()
            self.nodes = plain[:2]
            self.value = plain[2]
        else:
            self.model = ""
            self.nodes = plain
            self.value = None


class Subcircuit:
    def __init__(self, name, ports, defaults):
        self.name = name
        self.ports = ports
        self.defaults = defaults
        self.elements = []


class Netlist:
    """The subcircuits and .param lines of one or more netlist files."""

    def __init__(self, *paths):
        self.params = {}
        self.subckts = {}
        if not paths:
            raise NetlistError("no netlist given")
        for path in paths:
            self._read(pathlib.Path(path))

    def _read(self, path):
        try:
            text = path.read_text()
        except OSError as error:
            raise NetlistError(f"no netlist {path}: {error}") from None
        lines = []
        for raw in text.splitlines():
            line = re.split(r"\s\$|^\$|;", raw, maxsplit=1)[0].rstrip()
            if line.lstrip().startswith("*") or not line.strip():
                continue
            if line.startswith("+"):
                if not lines:
                    raise NetlistError(f"{path}: a continuation line with nothing to continue")
                lines[-1] += " " + line[1:]
            else:
                lines.append(line.strip())
        current = None
        for line in lines:
            line = re.sub(r"\s*=\s*", "=", line)
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None or len(words) < 2:
                    raise NetlistError(f"{path}: '{line}' opens a subcircuit inside another")
                ports = [word for word in words[2:] if "=" not in word]
                defaults = assignments(word for word in words[2:] if "=" in word)
                current = Subcircuit(words[1].lower(), ports, defaults)
                self.subckts[current.name] = current
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{path}: .ends with no subcircuit open")
                current = None
            elif keyword == ".param":
                target = current.defaults if current is not None else self.params
                target.update(assignments(words[1:]))
            elif keyword.startswith("."):
                continue
            elif current is not None:
                current.elements.append(Element(line))
        if current is not None:
            raise NetlistError(f"{path}: subcircuit {current.name} has no .ends")

    def subckt(self, name):
        try:
            return self.subckts[name.lower()]
        except KeyError:
            raise NetlistError(f"no subcircuit {name} in the netlist") from None

    def scope(self, subckt, overrides=None, outer=None):
        """Parameter values inside one instance of subckt: globals, its defaults, the instance's."""
        scope = {}
        for name, value in self.params.items():
            scope[name] = evaluate(value, scope)
        base = dict(outer or scope)
        for name, value in self.subckt(subckt).defaults.items():
            base[name] = evaluate(value, base)
        for name, value in (overrides or {}).items():
            base[name] = evaluate(value, outer or scope)
        return base

    def values(self, element, scope):
        """An element's parameters as floats, in its instance's scope."""
        return {name: evaluate(value, scope) for name, value in element.params.items()}

    def is_own(self, element):
        return element.kind == "X" and element.model in self.subckts


# ---- The kit's laws at its typical values ----
# From $PDK_ROOT/sky130A/libs.tech/combined/continuous: models_resistors.spice
# (res_high_po: rhead_ps 345.8312, rbody_dw -0.001 + 2 sw_polycd, leff l + 0.247,
# head width weff + 0.1558, tc1 0.514e-3 and tc2 0.122e-5 from tnom 30;
# res_xhigh_po: leff l - 0.0592, weff w - 0.056, rhead0 188.2 / (weff + 1.41),
# body tc1 -1.47e-3 - 5e-7 x sw_sky130_fd_pr__res_xhigh_po_rs, tc2 2.7e-6 from
# tnom 25; res_generic_nd: rndiff, rsh sw_rdn), parameters_res_nom.spice
# (sw_sky130_fd_pr__res_high_po_rs 325, sw_sky130_fd_pr__res_xhigh_po_rs 2000,
# sw_rdn 120, sw_poly_head_res 1), parameters_fet_tt.spice (sw_polycd 0) and
# parameters_cap_nom.spice (sw_cap_mim_ca 2e-15 F/um2, sw_cap_mim_dw 0.15 um).

HIGH_PO_SHEET = 325.0
HIGH_PO_HEAD_SHEET = 345.8312
XHIGH_PO_SHEET = 2000.0
ND_SHEET = 120.0
MIM_CA = 2e-15
MIM_DW = 0.15


def narrow(w):
    """The kit's current-crowding term for poly bodies under 0.69 um."""
    return 0.0672 * max(0.69 - w, 0.0)


def high_po_ohm(w, l):
    """res_high_po at its typical sheet: head plus body."""
    weff = w - 0.001 - narrow(w)
    return HIGH_PO_HEAD_SHEET / (weff + 0.1558) + HIGH_PO_SHEET * (l + 0.247) / weff


def xhigh_po_parts(w, l):
    """res_xhigh_po at its typical sheet: (both heads, body) in ohms."""
    weff = w - 0.056
    heads = 2 * 188.2 / (weff - narrow(w) + 1.41)
    return heads, XHIGH_PO_SHEET * (l - 0.0592) / (weff - narrow(w))


def xhigh_po_ohm(w, l):
    return sum(xhigh_po_parts(w, l))


def nd_ohm(w, l):
    return ND_SHEET * l / w


def mim_farad(w, l, m=1.0):
    return MIM_CA * (w + MIM_DW) * (l + MIM_DW) * m


def resistance(element, values):
    """Ohms of one kit resistor (its m in parallel), at the kit's typical values."""
    model = element.model
    try:
        w, l = values["w"], values["l"]
    except KeyError:
        raise NetlistError(f"{element.name}: a resistor needs w and l") from None
    if "res_xhigh_po" in model:
        ohm = xhigh_po_ohm(w, l)
    elif "res_high_po" in model:
        ohm = high_po_ohm(w, l)
    elif "res_generic_nd" in model:
        ohm = nd_ohm(w, l)
    else:
        raise NetlistError(f"{element.name}: no law for resistor {model}")
    return ohm / values.get("m", 1.0)


def capacitance(element, values):
    """Farads of one kit MIM capacitor with its m."""
    if "cap_mim_m3" not in element.model:
        raise NetlistError(f"{element.name}: no law for capacitor {element.model}")
    try:
        return mim_farad(values["w"], values["l"], values.get("m", 1.0))
    except KeyError:
        raise NetlistError(f"{element.name}: a MIM capacitor needs w and l") from None


def is_resistor(element):
    return element.kind == "X" and "__res_" in element.model


def is_mim(element):
    return element.kind == "X" and "__cap_mim" in element.model


def same(a, b):
    return a.upper() == b.upper()


def series_resistance(netlist, subckt, start, stop):
    """Ohms of the one resistor chain from node start to node stop inside subckt
    (resistor_chain), at the kit's typical values."""
    return sum(resistance(element, values)
               for element, values in resistor_chain(netlist, subckt, start, stop))


def resistor_chain(netlist, subckt, start, stop):
    """The one resistor chain from node start to node stop inside subckt, as
    (element, values) pairs in order.

    From start, each kit resistor is followed through nodes that join exactly
    two resistors (anything else there, such as a wire load, is ignored) until
    it reaches stop, a port, a branch or a dead end. Exactly one branch must
    reach stop, else NetlistError.
    """
    cell = netlist.subckt(subckt)
    scope = netlist.scope(subckt)
    resistors = [element for element in cell.elements if is_resistor(element)]

    def at(node):
        return [element for element in resistors
                if any(same(node, end) for end in element.nodes[:2])]

    def across(element, node):
        a, b = element.nodes[:2]
        return b if same(a, node) else a

    chains = []
    for first in at(start):
        chain, node = [first], across(first, start)
        while not same(node, stop):
            if any(same(node, port) for port in cell.ports) or same(node, start):
                break
            onward = [element for element in at(node) if element is not chain[-1]]
            if len(onward) != 1:
                break
            chain.append(onward[0])
            node = across(onward[0], node)
        if same(node, stop):
            chains.append(chain)
    if len(chains) != 1:
        raise NetlistError(f"{subckt}: {len(chains)} resistor chains from {start} to {stop}, "
                           "not one")
    return [(element, netlist.values(element, scope)) for element in chains[0]]


def capacitors_between(netlist, subckt, a, b):
    """Farads of the kit MIM capacitors from node a to node b inside subckt."""
    cell = netlist.subckt(subckt)
    scope = netlist.scope(subckt)
    found = [element for element in cell.elements if is_mim(element)
             and {node.upper() for node in element.nodes[:2]} == {a.upper(), b.upper()}]
    if not found:
        raise NetlistError(f"{subckt}: no MIM capacitor between {a} and {b}")
    return sum(capacitance(element, netlist.values(element, scope)) for element in found)


def mim_neighbours(netlist, subckt, node):
    """Nodes that a kit MIM capacitor joins to node, inside subckt."""
    cell = netlist.subckt(subckt)
    others = []
    for element in cell.elements:
        if is_mim(element):
            a, b = element.nodes[:2]
            if same(a, node):
                others.append(b)
            elif same(b, node):
                others.append(a)
    return others
