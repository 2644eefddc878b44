"""Element values from SPICE files"""

import ast
import operator
import re

from lovage import MeasureError

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


def number(text):
    """A SPICE number such as 3.3p, 6n or 1.2meg."""
    match = NUMBER.match(text.strip())
    if not match:
        raise MeasureError(f"'{text}' is not a SPICE number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def expression(text, params):
    """Value of a braced expression of numbers, parameters and + - * /."""
    def evaluate(node):
        if isinstance(node, ast.Expression):
            return evaluate(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in params:
                raise MeasureError(f"parameter '{node.id}' in '{text}' is not defined")
            return params[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.left), evaluate(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.operand))
        raise MeasureError(f"'{text}' is not an expression of numbers and parameters")

    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise MeasureError(f"'{text}' is not an expression") from None
    return evaluate(tree)


def value(text, params):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        return expression(text[1:-1], params)
    return number(text)


def lines(path):
    """Logical lines with comments and continuations resolved."""
    result = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.lstrip().startswith("+") and result:
                result[-1] += " " + line.lstrip()[1:]
            else:
                result.append(line.strip())
    return result


def params(path):
    """Every .param of a file, in order, as floats."""
    found = {}
    for line in lines(path):
        if line.lower().startswith(".param"):
            for name, text in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
                found[name.lower()] = value(text, found)
    return found


def elements(path, names):
    """Values of two-terminal elements (R, C, L) by instance name, with the file's own parameters."""
    known = params(path)
    wanted = {name.lower(): name for name in names}
    found = {}
    for line in lines(path):
        fields = line.split(None, 3)
        if len(fields) == 4 and fields[0].lower() in wanted:
            name = wanted[fields[0].lower()]
            if name in found:
                raise MeasureError(f"{path}: {name} is defined twice")
            found[name] = value(fields[3].split()[0] if not fields[3].startswith("{") else fields[3], known)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no element {', '.join(missing)}")
    return found


def instance(path, name):
    """Nodes, model and w/l-style parameters of one subcircuit instance line."""
    for line in lines(path):
        fields = line.split()
        if fields[0].lower() == name.lower():
            nodes = [field for field in fields[1:] if "=" not in field]
            settings = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            return nodes[:-1], nodes[-1], {key.lower(): number(text) for key, text in settings.items()}
    raise MeasureError(f"{path}: no instance {name}")
