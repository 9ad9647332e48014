"""Rigtap's ideal transfer function and the pins' integer-to-bit decoding.

Both are written once, as .param and .func lines of bench/transfer.spice, which every
whole-circuit deck includes; this module reads that file and evaluates the same expressions,
so that the posts judge a level by the lines that the decks drive the pins with.
"""

import math
import re
from pathlib import Path

DEFINITIONS = Path(__file__).resolve().parent.parent / "bench" / "transfer.spice"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
NAME = re.compile(r"[A-Za-z_]\w*")
LITERAL = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(?![\w.])")
PARAM = re.compile(r"^\.param\s+(.*)$", re.IGNORECASE)
FUNC = re.compile(r"^\.func\s+(\w+)\s*\(([^)]*)\)\s*=\s*\{(.*)\}\s*$", re.IGNORECASE)


class DefinitionError(ValueError):
    """bench/transfer.spice holds a line that this reader does not take."""


def spice_number(text):
    """A SPICE number with an optional scale suffix: 0.9, 1k, 200p."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise DefinitionError(f"{text!r} is not a number")
    return float(match[1]) * (SUFFIX[match[2].lower()] if match[2] else 1)


def read_definitions(path=DEFINITIONS):
    """({param: value}, {func: (arguments, expression)}) of a definitions file. An expression
    may use + - * / ( ), numbers, its arguments, the params, floor() and the other functions."""
    params, funcs = {}, {}
    for number, line in enumerate(Path(path).read_text().split("\n"), start=1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if (match := PARAM.match(line)):
            for item in match[1].split():
                name, _, value = item.partition("=")
                params[name] = spice_number(value)
        elif (match := FUNC.match(line)):
            arguments = [word.strip() for word in match[2].split(",")]
            funcs[match[1]] = (arguments, match[3])
        else:
            raise DefinitionError(f"{path}:{number}: neither .param nor .func: {line}")
    return params, funcs


def compile_functions(params, funcs):
    """Python functions for the .func lines, evaluated as ngspice evaluates them."""
    space = {"floor": math.floor, "__builtins__": {}}
    space.update(params)
    compiled = {}
    for name, (arguments, expression) in funcs.items():
        known = set(arguments) | set(params) | set(funcs) | {"floor"}
        unknown = [word for word in NAME.findall(LITERAL.sub("0", expression)) if word not in known]
        if unknown or "**" in expression or re.search(r"[^\w\s.+\-*/(),]", expression):
            raise DefinitionError(f".func {name}: {expression!r} holds {unknown or 'an operator'} this reader does not take")
        compiled[name] = eval(f"lambda {', '.join(arguments)}: {expression}", space)
        space[name] = compiled[name]
    return compiled


PARAMS, FUNCS = read_definitions()
_compiled = compile_functions(PARAMS, FUNCS)
VREF = PARAMS["vref_v"]
CODES = int(PARAMS["codes"])
TRIMS = int(PARAMS["trims"])
EDGE = PARAMS["edge"]


def bit(n, weight):
    """Bit of weight 1, 2, 4, ... of the integer n: 0 or 1, as the decks' B-sources decode it."""
    return int(_compiled["bit"](n, weight))


def span(trim):
    """Nominal span S = V(31) - V(0) in volts for a trim code."""
    if not 0 <= trim < TRIMS:
        raise ValueError(f"trim {trim} out of range")
    return _compiled["span"](trim)


def level(code, trim, vref=VREF):
    """Ideal output level for a code at a trim code."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} out of range")
    return compile_functions({**PARAMS, "vref_v": vref}, FUNCS)["level"](code, trim) if vref != VREF \
        else _compiled["level"](code, trim)


def worst_error_lsb(levels, trim, vref=VREF):
    """Largest |level - ideal| over all codes, in the ideal LSB, and the code where it is."""
    if len(levels) != CODES:
        raise ValueError(f"expected {CODES} levels, got {len(levels)}")
    lsb = span(trim) / (CODES - 1)
    errors = [abs(v - level(code, trim, vref)) / lsb for code, v in enumerate(levels)]
    worst = max(range(CODES), key=lambda code: errors[code])
    return errors[worst], worst
