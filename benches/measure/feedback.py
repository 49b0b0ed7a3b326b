#!/usr/bin/env python3
"""R_f of pf_tia from the kit's resistor equations, with the tempco that ngspice drops."""

import ast
import math
import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TIA_NETLIST = ROOT / "cells" / "pf_tia.spice"
FEEDBACK_INSTANCES = ("xrf1", "xrf2")

# Switches of the sign-off header, not kit coefficients
DECK_PARAMETERS = {
    "mc_mm_switch": 0.0,
    "mc_pr_switch": 0.0,
    "corner_factor": 1.0,
    "process_mc_factor": 1.0,
    "mismatch_factor": 1.0,
}

# ngspice uses this TNOM for a model card that gives none
DEFAULT_TNOM_C = 27.0

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
            "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ModelError(ValueError):
    pass


def pdk_models():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "continuous"


# Reading SPICE statements

def statements(path):
    """Yield (line number, text) per statement, continuations joined."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error

    current = None
    for number, line in enumerate(lines, start=1):
        line = line.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if current is None:
                raise ModelError(f"{path}:{number}: continuation without a statement")
            current[1] += " " + stripped[1:]
            continue
        if current is not None:
            yield tuple(current)
        current = [number, stripped]
    if current is not None:
        yield tuple(current)


def split_statement(text, where):
    """Split into positional words and an ordered {name: expression} dict."""
    words, word, depth, quote = [], "", 0, None
    for character in text:
        if quote:
            word += character
            if character == quote:
                quote = None
        elif character in "'\"":
            quote = character
            word += character
        elif character in "{(":
            depth += 1
            word += character
        elif character in "})":
            depth -= 1
            if depth < 0:
                raise ModelError(f"{where}: unbalanced brackets")
            word += character
        elif character.isspace() and depth == 0:
            if word:
                words.append(word)
            word = ""
        else:
            word += character
    if depth or quote:
        raise ModelError(f"{where}: unbalanced brackets or quotes")
    if word:
        words.append(word)

    # Rejoin "name = value" pairs, then fold trailing words such as
    # "+ process_mc_factor*..." of the parameter files into the value
    joined = []
    index = 0
    while index < len(words):
        item = words[index]
        if index + 1 < len(words) and words[index + 1] == "=":
            item += "=" + (words[index + 2] if index + 2 < len(words) else "")
            index += 2
        elif index + 1 < len(words) and words[index + 1].startswith("=") and not item.endswith("="):
            item += words[index + 1]
            index += 1
        elif item.endswith("=") and index + 1 < len(words):
            item += words[index + 1]
            index += 1
        joined.append(item)
        index += 1

    positional, assignments, last = [], {}, None
    assignment = re.compile(r"^([A-Za-z_]\w*)=(?!=)(.*)$")
    for item in joined:
        match = assignment.match(item)
        if match:
            last = match.group(1).lower()
            if not match.group(2):
                raise ModelError(f"{where}: no value for {last}")
            assignments[last] = match.group(2)
        elif last is None:
            positional.append(item.lower())
        else:
            assignments[last] += " " + item
    return positional, assignments


# Expressions

TOKEN = re.compile(
    r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(?P<suffix>[A-Za-z]*)"
    r"|(?P<name>[A-Za-z_]\w*)|(?P<operator>\*\*|[-+*/^(),]))"
)


def to_python(expression, where):
    text = expression.replace("{", " ").replace("}", " ").replace("'", " ").replace('"', " ")
    parts, position = [], 0
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = TOKEN.match(text, position)
        if not match:
            raise ModelError(f"{where}: cannot read {expression!r}")
        position = match.end()
        if match.group("number"):
            value = float(match.group("number"))
            suffix = match.group("suffix").lower()
            if suffix:
                scale = SUFFIXES.get("meg" if suffix.startswith("meg") else "mil" if suffix == "mil" else suffix)
                if scale is None:
                    raise ModelError(f"{where}: bad number in {expression!r}")
                value *= scale
            parts.append(repr(value))
        elif match.group("name"):
            parts.append(match.group("name").lower())
        else:
            parts.append("**" if match.group("operator") == "^" else match.group("operator"))
    try:
        return ast.parse(" ".join(parts), mode="eval").body
    except SyntaxError as error:
        raise ModelError(f"{where}: cannot read {expression!r}") from error


FUNCTIONS = {
    "abs": abs,
    "sqrt": math.sqrt,
    "exp": math.exp,
    "log": math.log,
    "tanh": math.tanh,
    "min": min,
    "max": max,
    "floor": math.floor,
    # Nominal value, as every random term is multiplied by a zero switch too
    "agauss": lambda nominal, *rest: nominal,
    "gauss": lambda nominal, *rest: nominal,
}
OPERATORS = {
    ast.Add: lambda a, b: a + b,
    ast.Sub: lambda a, b: a - b,
    ast.Mult: lambda a, b: a * b,
    ast.Div: lambda a, b: a / b,
    ast.Pow: lambda a, b: a ** b,
}


class Scope:
    """Parameters with lazy evaluation, falling back to a parent scope."""

    def __init__(self, expressions, parent=None, name="global"):
        self.expressions = expressions
        self.parent = parent
        self.name = name
        self.values = {}
        self.pending = set()

    def __getitem__(self, name):
        if name in self.values:
            return self.values[name]
        if name not in self.expressions:
            if self.parent is None:
                raise ModelError(f"parameter {name} is not defined")
            return self.parent[name]
        if name in self.pending:
            raise ModelError(f"parameter {name} depends on itself")
        self.pending.add(name)
        try:
            self.values[name] = self.evaluate(self.expressions[name], f"{self.name}: {name}")
        finally:
            self.pending.discard(name)
        return self.values[name]

    def evaluate(self, expression, where):
        try:
            return float(self.walk(to_python(expression, where), where))
        except ModelError:
            raise
        except (ArithmeticError, ValueError, TypeError) as error:
            raise ModelError(f"{where}: {error} in {expression!r}") from error

    def walk(self, node, where):
        if isinstance(node, ast.Constant):
            return node.value
        if isinstance(node, ast.Name):
            return self[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = self.walk(node.operand, where)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](self.walk(node.left, where), self.walk(node.right, where))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name):
            # R_f is wanted at zero bias, so every node voltage is zero
            if node.func.id == "v":
                return 0.0
            if node.func.id in FUNCTIONS:
                return FUNCTIONS[node.func.id](*(self.walk(argument, where) for argument in node.args))
        raise ModelError(f"{where}: unsupported expression {ast.dump(node)}")


# Kit files

class Subcircuit:
    def __init__(self, name, ports, defaults, where):
        self.name = name
        self.ports = ports
        self.defaults = defaults
        self.where = where
        self.parameters = {}
        self.models = {}
        self.resistors = []


def read_models(path, parameters, models, subcircuits):
    subcircuit = None
    for number, text in statements(path):
        where = f"{Path(path).name}:{number}"
        positional, assignments = split_statement(text, where)
        if not positional:
            raise ModelError(f"{where}: statement without a keyword")
        keyword = positional[0]

        if keyword == ".subckt":
            if subcircuit is not None:
                raise ModelError(f"{where}: nested .subckt")
            if len(positional) < 3:
                raise ModelError(f"{where}: .subckt without ports")
            subcircuit = Subcircuit(positional[1], positional[2:], assignments, where)
            subcircuits[subcircuit.name] = subcircuit
        elif keyword == ".ends":
            if subcircuit is None:
                raise ModelError(f"{where}: .ends outside a subcircuit")
            subcircuit = None
        elif keyword == ".param":
            if len(positional) != 1 or not assignments:
                raise ModelError(f"{where}: cannot read .param")
            (subcircuit.parameters if subcircuit else parameters).update(assignments)
        elif keyword == ".model":
            if len(positional) != 3:
                raise ModelError(f"{where}: cannot read .model")
            (subcircuit.models if subcircuit else models)[positional[1]] = (positional[2], assignments, where)
        elif keyword in (".option", ".options"):
            continue
        elif keyword.startswith("."):
            raise ModelError(f"{where}: unexpected {keyword}")
        elif subcircuit is None:
            raise ModelError(f"{where}: element outside a subcircuit")
        elif keyword.startswith("r"):
            subcircuit.resistors.append((positional, assignments, where))
        elif not keyword.startswith("x"):
            raise ModelError(f"{where}: unexpected element {keyword}")
    if subcircuit is not None:
        raise ModelError(f"{path}: {subcircuit.name} has no .ends")


# ngspice makes the res_xhigh_po body a behavioural resistor and drops the
# tc1 and tc2 of its model card, so a simulation cannot give R_f over
# temperature. We evaluate the subcircuits and model cards here instead, both
# as the kit means them and as ngspice simulates them.
class Kit:
    """Resistor models of one fet and res corner of the continuous kit."""

    def __init__(self, directory, fet_corner, res_corner):
        directory = Path(directory)
        self.parameters = {}
        self.models = {}
        self.subcircuits = {}
        for name in (f"parameters_fet_{fet_corner}", f"parameters_res_{res_corner}",
                     "models_global", "models_resistors"):
            read_models(directory / f"{name}.spice", self.parameters, self.models, self.subcircuits)
        self.scope = Scope(self.parameters)
        self.scope.values.update(DECK_PARAMETERS)

    def resistance(self, device, width_um, length_um, temperature_c, as_simulated=False):
        """Terminal-to-terminal resistance in ohms at zero bias.

        With as_simulated, a resistor whose value reads a node voltage keeps
        no tc1 or tc2, as in ngspice.
        """
        if device not in self.subcircuits:
            raise ModelError(f"{device} is not in models_resistors.spice")
        subcircuit = self.subcircuits[device]
        expressions = dict(subcircuit.defaults)
        expressions.update(subcircuit.parameters)
        expressions.update(w=repr(width_um), l=repr(length_um))
        scope = Scope(expressions, self.scope, device)

        edges = []
        for positional, assignments, where in subcircuit.resistors:
            if len(positional) not in (3, 4):
                raise ModelError(f"{where}: cannot read resistor")
            value = self.element(positional, assignments, where, scope, subcircuit, temperature_c,
                                 as_simulated)
            edges.append((positional[1], positional[2], value))
        return series(edges, subcircuit.ports[0], subcircuit.ports[1], subcircuit.where)

    def element(self, positional, assignments, where, scope, subcircuit, temperature_c, as_simulated):
        unknown = set(assignments) - {"r", "w", "l"}
        if unknown:
            raise ModelError(f"{where}: unsupported resistor parameters {sorted(unknown)}")

        card = {}
        if len(positional) == 4:
            model = positional[3]
            found = subcircuit.models.get(model) or self.models.get(model)
            if found is None:
                raise ModelError(f"{where}: model {model} not found")
            kind, card, _ = found
            if kind != "r":
                raise ModelError(f"{where}: {model} is not a resistor model")
            unknown = set(card) - {"rsh", "tc1", "tc2", "tnom"}
            if unknown:
                raise ModelError(f"{where}: unsupported model parameters {sorted(unknown)}")

        if "r" in assignments:
            value = scope.evaluate(assignments["r"], where)
        elif "rsh" in card and {"w", "l"} <= set(assignments):
            value = (scope.evaluate(card["rsh"], where) * scope.evaluate(assignments["l"], where)
                     / scope.evaluate(assignments["w"], where))
        else:
            raise ModelError(f"{where}: resistor without r or rsh, w and l")
        if value <= 0:
            raise ModelError(f"{where}: resistance {value} is not positive")

        if as_simulated and "r" in assignments and behavioural(assignments["r"]):
            return value
        tc1 = scope.evaluate(card["tc1"], where) if "tc1" in card else 0.0
        tc2 = scope.evaluate(card["tc2"], where) if "tc2" in card else 0.0
        tnom = scope.evaluate(card["tnom"], where) if "tnom" in card else DEFAULT_TNOM_C
        delta = temperature_c - tnom
        return value * (1 + tc1 * delta + tc2 * delta * delta)


def behavioural(expression):
    return re.search(r"\bv\s*\(", expression, re.IGNORECASE) is not None


def series(edges, start, end, where):
    """Sum a chain of resistors from start to end, refusing anything else."""
    remaining = list(edges)
    node, total = start, 0.0
    while node != end:
        touching = [edge for edge in remaining if node in edge[:2]]
        if len(touching) != 1:
            raise ModelError(f"{where}: resistors do not form one chain at node {node}")
        first, second, value = touching[0]
        remaining.remove(touching[0])
        node = second if first == node else first
        total += value
    if remaining:
        raise ModelError(f"{where}: resistors left outside the chain")
    return total



# Geometry from the netlist

def feedback_parts(netlist=TIA_NETLIST):
    """(device, w, l) of XRF1 and XRF2 as drawn in pf_tia."""
    found = {}
    for number, text in statements(netlist):
        where = f"{Path(netlist).name}:{number}"
        positional, assignments = split_statement(text, where)
        if not positional or positional[0] not in FEEDBACK_INSTANCES:
            continue
        name = positional[0]
        if name in found:
            raise ModelError(f"{where}: {name} appears twice")
        if len(positional) != 5:
            raise ModelError(f"{where}: {name} is not a three-terminal kit resistor")
        extra = set(assignments) - {"w", "l"}
        if extra or not {"w", "l"} <= set(assignments):
            raise ModelError(f"{where}: {name} must give w and l alone, not {sorted(assignments)}")
        scope = Scope({})
        found[name] = (positional[4], scope.evaluate(assignments["w"], where),
                       scope.evaluate(assignments["l"], where))
    missing = [name for name in FEEDBACK_INSTANCES if name not in found]
    if missing:
        raise ModelError(f"{netlist}: no " + ", ".join(missing))
    return tuple(found[name] for name in FEEDBACK_INSTANCES)


# Corner of a sign-off run

CORNER_VARIABLES = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_RES")
RES_CORNERS = {"typ": "nom", "high": "high", "low": "low"}


def corner_from_environment(environment=None):
    environment = os.environ if environment is None else environment
    missing = [name for name in CORNER_VARIABLES if not environment.get(name, "").strip()]
    if missing:
        raise ModelError("the run gives no " + ", ".join(missing) + ", so R_f cannot be corrected")
    res = environment["SIGNOFF_RES"].strip().lower()
    if res not in RES_CORNERS:
        raise ModelError(f"SIGNOFF_RES is {res!r}, expected one of {', '.join(RES_CORNERS)}")
    try:
        temp = float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise ModelError(f"SIGNOFF_TEMP is {environment['SIGNOFF_TEMP']!r}, not a number") from None
    if not math.isfinite(temp):
        raise ModelError(f"SIGNOFF_TEMP is {environment['SIGNOFF_TEMP']!r}")
    return {
        "name": environment["SIGNOFF_CORNER"].strip(),
        "fet": environment["SIGNOFF_PROCESS"].strip().lower(),
        "res": RES_CORNERS[res],
        "temp": temp,
    }


# Lone copies in the deck's log

SIMULATED = ("rf_xhigh_sim_ohm", "rf_high_sim_ohm")
LOG_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


def read_log(path, names):
    """Last value printed under each name in an ngspice log, all positive."""
    try:
        text = Path(path).read_text(encoding="ascii", errors="replace")
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    pattern = re.compile(r"\s*(" + "|".join(map(re.escape, names)) + r")\s*=\s*(\S+)\s*")
    last = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        match = pattern.fullmatch(line)
        if match:
            last[match[1]] = (line_number, match[2])
    missing = [name for name in names if name not in last]
    if missing:
        raise ModelError(f"{path} prints no " + ", ".join(missing))

    values = {}
    for name in names:
        line_number, field = last[name]
        value = float(field) if LOG_NUMBER.fullmatch(field) else math.nan
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"{path} line {line_number}: {name} is {field}, not a positive number")
        values[name] = value
    return values


# Correction of the simulated R_f

# The lone copies must match the kit's equations for the netlist's geometry
# without the body tempco. A larger gap means that the deck's copies have a
# different geometry, or that ngspice now keeps the tempco, and the correction
# would then be wrong.
SIMULATION_TOLERANCE = 0.005


def true_feedback(simulated, corner, netlist=TIA_NETLIST, directory=None):
    """(true R_f, simulated R_f) in ohms from the lone copies' values."""
    parts = feedback_parts(netlist)
    if len(simulated) != len(parts):
        raise ModelError(f"{len(simulated)} simulated segments for {len(parts)} in the netlist")
    kit = Kit(directory or pdk_models(), corner["fet"], corner["res"])
    true = 0.0
    for (device, width, length), value, instance in zip(parts, simulated, FEEDBACK_INSTANCES):
        expected = kit.resistance(device, width, length, corner["temp"], as_simulated=True)
        if abs(value / expected - 1) > SIMULATION_TOLERANCE:
            raise ModelError(
                f"the lone copy of {instance} reads {value:.6g} ohm, the kit gives {expected:.6g} ohm "
                f"for {device} w={width:g} l={length:g} at {corner['temp']:g} C without its body tempco")
        true += value * kit.resistance(device, width, length, corner["temp"]) / expected
    return true, math.fsum(simulated)


def correction_from_run(log_path, environment=None, netlist=TIA_NETLIST):
    corner = corner_from_environment(environment)
    values = read_log(log_path, SIMULATED)
    return true_feedback([values[name] for name in SIMULATED], corner, netlist)
