"""Feedback resistor R_f over the locked corners, from the kit's resistor models."""

import ast
import math
import os
import re
import shutil
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "photofront.limits.toml"

XHIGH = "sky130_fd_pr__res_xhigh_po"
HIGH = "sky130_fd_pr__res_high_po"
WIDTH_UM = 0.69
FEEDBACK = ((XHIGH, WIDTH_UM, 15.5), (HIGH, WIDTH_UM, 100.0))
MARGIN = 0.05
FILES = ("parameters_fet_tt", "parameters_res_nom", "models_global", "models_resistors")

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
# temperature. We evaluate the subcircuits and model cards here instead.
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

    def resistance(self, device, width_um, length_um, temperature_c):
        """Terminal-to-terminal resistance in ohms at zero bias."""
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
            value = self.element(positional, assignments, where, scope, subcircuit, temperature_c)
            edges.append((positional[1], positional[2], value))
        return series(edges, subcircuit.ports[0], subcircuit.ports[1], subcircuit.where)

    def element(self, positional, assignments, where, scope, subcircuit, temperature_c):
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

        tc1 = scope.evaluate(card["tc1"], where) if "tc1" in card else 0.0
        tc2 = scope.evaluate(card["tc2"], where) if "tc2" in card else 0.0
        tnom = scope.evaluate(card["tnom"], where) if "tnom" in card else DEFAULT_TNOM_C
        delta = temperature_c - tnom
        if value <= 0:
            raise ModelError(f"{where}: resistance {value} is not positive")
        return value * (1 + tc1 * delta + tc2 * delta * delta)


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


# Corners

def limits():
    try:
        return tomllib.loads(LIMITS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"cannot read {LIMITS}: {error}") from error


def locked_corners(table):
    corners = []
    for corner in table.get("corner", []):
        res = corner.get("res", "typical")
        if res not in ("typical", "high", "low"):
            raise ModelError(f"corner {corner['name']}: unknown res {res}")
        corners.append({
            "name": corner["name"],
            "fet": corner["process"],
            "res": "nom" if res == "typical" else res,
            "temp": float(corner["temp"]),
        })
    if [corner["name"] for corner in corners] != ["tt", "ss", "ff"]:
        raise ModelError(f"{LIMITS}: expected the corners tt, ss and ff")
    return corners


def crossings(corners):
    """ss and ff process and res corners, each at the other's temperature."""
    named = {corner["name"]: corner for corner in corners}
    hot, cold = named["ff"]["temp"], named["ss"]["temp"]
    return [
        dict(named["ss"], name=f"ss at {hot:g} C", temp=hot),
        dict(named["ff"], name=f"ff at {cold:g} C", temp=cold),
    ]


def band(table):
    rows = [spec for spec in table.get("spec", []) if spec.get("name") == "transimpedance"]
    if len(rows) != 1 or rows[0].get("unit") != "kOhm":
        raise ModelError(f"{LIMITS}: no transimpedance row in kOhm")
    low, high = 1e3 * rows[0]["min"], 1e3 * rows[0]["max"]
    return low * (1 + MARGIN), high * (1 - MARGIN)


def evaluate(parts, corner, directory=None):
    kit = Kit(directory or pdk_models(), corner["fet"], corner["res"])
    return [kit.resistance(device, width, length, corner["temp"]) for device, width, length in parts]


def report(title, parts, rows, window):
    low, high = window
    labels = " + ".join(f"{device.removeprefix('sky130_fd_pr__')} w={width:g} l={length:g}"
                        for device, width, length in parts)
    names = [device.removeprefix("sky130_fd_pr__res_") for device, _, _ in parts]
    lines = [f"{title}: {labels}",
             f"  band with margin {low / 1e3:.1f} to {high / 1e3:.1f} kOhm",
             f"  {'corner':<14} {'fet':<4} {'res':<5} {'temp C':>6} "
             + " ".join(f"{name + ' kOhm':>13}" for name in names)
             + f" {'R_f kOhm':>9}  {'band':<8} kind"]
    for corner, values, locked in rows:
        total = sum(values)
        state = "inside" if low <= total <= high else "outside"
        lines.append(f"  {corner['name']:<14} {corner['fet']:<4} {corner['res']:<5} {corner['temp']:6.0f} "
                     + " ".join(f"{value / 1e3:13.2f}" for value in values)
                     + f" {total / 1e3:9.2f}  {state:<8} {'locked' if locked else 'info'}")
    return "\n".join(lines)


def xhigh_alone(tt_corner, target):
    """Length of a single res_xhigh_po of the same width with R_f's tt value."""
    kit = Kit(pdk_models(), tt_corner["fet"], tt_corner["res"])
    short, long = 10.0, 50.0
    at_short = kit.resistance(XHIGH, WIDTH_UM, short, tt_corner["temp"])
    at_long = kit.resistance(XHIGH, WIDTH_UM, long, tt_corner["temp"])
    length = short + (target - at_short) * (long - short) / (at_long - at_short)
    check = kit.resistance(XHIGH, WIDTH_UM, length, tt_corner["temp"])
    assert check == pytest.approx(target, rel=1e-9), "resistance is not linear in length"
    return length


# Tests

def test_feedback_resistor_within_band(capsys):
    table = limits()
    corners = locked_corners(table)
    window = band(table)
    rows = [(corner, evaluate(FEEDBACK, corner), True) for corner in corners]
    rows += [(corner, evaluate(FEEDBACK, corner), False) for corner in crossings(corners)]
    with capsys.disabled():
        print("\n" + report("R_f", FEEDBACK, rows, window))

    low, high = window
    for corner, values, locked in rows:
        if locked:
            assert low <= sum(values) <= high, f"R_f = {sum(values) / 1e3:.2f} kOhm at {corner['name']}"


def test_xhigh_alone_leaves_band(capsys):
    table = limits()
    corners = locked_corners(table)
    window = band(table)
    tt_corner = corners[0]
    target = sum(evaluate(FEEDBACK, tt_corner))
    alone = ((XHIGH, WIDTH_UM, round(xhigh_alone(tt_corner, target), 3)),)
    rows = [(corner, evaluate(alone, corner), True) for corner in corners]
    with capsys.disabled():
        print("\n" + report("res_xhigh_po alone", alone, rows, window))

    low, high = window
    outside = [corner["name"] for corner, values, _ in rows if not low <= sum(values) <= high]
    assert outside, "res_xhigh_po alone stays inside the band at every locked corner"


def damage_missing(directory):
    (directory / "models_resistors.spice").unlink()


def damage_truncated(directory):
    path = directory / "models_resistors.spice"
    text = path.read_text()
    path.write_text(text[: text.index("rbody t1 t2 resbody")])


def damage_number(directory):
    path = directory / "models_resistors.spice"
    path.write_text(path.read_text().replace("tc2 = 2.7e-6", "tc2 = 2.7e-6.1", 1))


def damage_brace(directory):
    path = directory / "models_resistors.spice"
    path.write_text(path.read_text().replace("leff = {l-0.0592}", "leff = {l-0.0592", 1))


def damage_sheet_resistance(directory):
    path = directory / "parameters_res_nom.spice"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if "res_xhigh_po_rs" not in line))


def damage_model_card(directory):
    path = directory / "models_resistors.spice"
    path.write_text(path.read_text().replace(".model resbody r", "* .model resbody r", 1))


def copy_kit(directory):
    for name in FILES:
        shutil.copy(pdk_models() / f"{name}.spice", directory / f"{name}.spice")


@pytest.mark.parametrize("damage, message", [
    (damage_missing, "cannot read .*models_resistors"),
    (damage_truncated, "has no .ends"),
    (damage_number, "cannot read '2.7e-6.1'"),
    (damage_brace, "unbalanced"),
    (damage_sheet_resistance, "res_xhigh_po_rs is not defined"),
    (damage_model_card, "model resbody not found"),
])
def test_damaged_kit_raises(tmp_path, damage, message):
    copy_kit(tmp_path)
    damage(tmp_path)
    corner = {"name": "tt", "fet": "tt", "res": "nom", "temp": 27.0}
    with pytest.raises(ModelError, match=message):
        evaluate(FEEDBACK, corner, tmp_path)


def test_copied_kit_evaluates(tmp_path):
    copy_kit(tmp_path)
    corner = {"name": "tt", "fet": "tt", "res": "nom", "temp": 27.0}
    assert evaluate(FEEDBACK, corner, tmp_path) == evaluate(FEEDBACK, corner)
