"""Writes the coefficients of the testbench's class-D loop as a SystemVerilog include for the model."""

import argparse
import ast
import math
import operator
import re
import sys
from pathlib import Path

DECK = Path("benches/classd_loop.spice")

# the model's equations of the loop; a deck whose sources differ from these needs the model changed too
EQUATIONS = {
    "bsecond": "I={v(closed)*polarity*a2*v(vint_p,vint_n)}",
    "bresonator": "V={v(closed)*(polarity*a1*v(vint_p,vint_n)+v(second)+a0*v(direct))}",
    "bdirect_slope": "I={w_direct*(255/128*v(dac)-v(direct)-v(direct_slope)/q_direct)}",
    "bdirect": "I={w_direct*v(direct_slope)}",
    "berror": "V={v(resonator)-b0*v(outp,outn)-v(lowpass)}",
    "bintegral": "I={v(closed)*k_integral*v(error)}",
    "bmodulation": "V={v(closed)*(k_proportional*v(error)+v(integral))}",
}

# values the model takes, with the element that sets each where it is not a parameter
WANTED = ("supply", "inductance", "capacitance", "f_pwm", "triangle_peak", "b0", "a0", "a1", "a2", "w_direct",
          "q_direct", "k_integral", "k_proportional")
ELEMENTS = {"rlowpass": "lowpass_resistance", "clowpass": "lowpass_capacitance", "rswitch_p": "switch_resistance",
            "rspeaker": "load"}

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class LoopDeckError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise LoopDeckError(f"unreadable value {text!r}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def evaluate(expression, values):
    expression = expression.strip()
    if expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]
    expression = re.sub(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[tgkmunpf])(?![\w(])",
                        lambda match: repr(number(match[0])), expression.lower())
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        return number(expression)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in values:
                raise LoopDeckError(f"{node.id} is used before it is set")
            return values[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id == "sqrt" and len(node.args) == 1:
            return math.sqrt(walk(node.args[0]))
        raise LoopDeckError(f"unsupported expression {expression!r}")

    try:
        return walk(tree)
    except LoopDeckError:
        if re.fullmatch(r"[-+.\deE]+[a-zA-Z]*", expression):
            return number(expression)
        raise


def assignments(text):
    """name=value pairs of a .param or .subckt line, with braces kept whole."""
    return re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", text)


def read_deck(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)

    values = {}
    elements = {}
    equations = {}
    inside = False
    for line in lines:
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt" and fields[1].lower() == "classd_loop":
            inside = True
            for name, value in assignments(line):
                values[name.lower()] = evaluate(value, values)
        elif head == ".ends":
            inside = False
        elif inside and head == ".param":
            for name, value in assignments(line[len(".param"):]):
                values[name.lower()] = evaluate(value, values)
        elif inside and head in ELEMENTS:
            elements[ELEMENTS[head]] = evaluate(fields[3], values)
        elif inside and head in EQUATIONS:
            equations[head] = "".join(fields[3:]).replace(" ", "")
    if not values:
        raise LoopDeckError("no subcircuit classd_loop in the deck")

    for name, wanted in EQUATIONS.items():
        if name not in equations:
            raise LoopDeckError(f"the deck has no source {name}")
        if equations[name].lower() != wanted.lower():
            raise LoopDeckError(f"{name} reads {equations[name]}, which the model does not implement")
    missing = [name for name in WANTED if name not in values] + [name for name in ELEMENTS.values() if name not in elements]
    if missing:
        raise LoopDeckError(f"the deck sets no {', '.join(missing)}")
    return {name: values[name] for name in WANTED} | elements


def include(values, source):
    lines = [f"// written by inucap/model_loop.py from {source}"]
    lines += [f"localparam real LOOP_{name.upper()} = {value!r};" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default=str(DECK))
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        values = read_deck(Path(args.deck).read_text())
    except (OSError, LoopDeckError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(include(values, args.deck))
    return 0


if __name__ == "__main__":
    sys.exit(main())
