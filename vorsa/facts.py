# ==============================================================================
# facts.py  Cell folders and their facts files
# ==============================================================================

import importlib.util
import itertools
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "cells"

DIRECTIONS = ("input", "output", "power", "ground")
SUPPLIES = {"power": "VDD", "ground": "VSS"}
CDL_DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "power": "INOUT", "ground": "INOUT"}
C_ELEMENT = re.compile(r"^C\((\w+), (\w+)\)$")


class FactsError(Exception):
    pass


@dataclass(frozen=True)
class Holding:
    """A state in which the cell holds: entered by `entry`, held at `hold`."""
    name: str
    entry: dict
    hold: dict
    output: int


@dataclass(frozen=True)
class CellFacts:
    name: str
    folder: Path
    about: str
    pins: dict                        # pin: direction, in port order
    function: str = ""                # Liberty expression, or C(A, B) for a C-element
    clear: str = ""                   # pin that forces the output to 0 while low
    storage: tuple = ()
    holding: tuple = ()
    kit_peer: str = ""              # the kit's cell of the same function

    @property
    def inputs(self):
        return tuple(pin for pin, kind in self.pins.items() if kind == "input")

    @property
    def outputs(self):
        return tuple(pin for pin, kind in self.pins.items() if kind == "output")

    @property
    def output(self):
        return self.outputs[0] if self.outputs else ""

    @property
    def c_element(self):
        match = C_ELEMENT.match(self.function)
        return match.groups() if match else None

    @property
    def script(self):
        return self.folder / f"{self.name}.py"

    @property
    def cdl(self):
        return self.folder / f"{self.name}.cdl"


# ------------------------------------------------------------------------------
# Boolean functions
# ------------------------------------------------------------------------------

TOKENS = re.compile(r"\s*(?:([A-Za-z_]\w*)|([!&|()]))")


def evaluate(expression, levels):
    """Value (0 or 1) of a Liberty expression in !, &, | and parentheses."""
    tokens, position = [], 0
    text = expression.strip()
    while position < len(text):
        match = TOKENS.match(text, position)
        if not match or match.end() == position:
            raise FactsError(f"function {expression!r}: cannot read {text[position:]!r}")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()

    def term(i):
        if i >= len(tokens):
            raise FactsError(f"function {expression!r} ends early")
        token = tokens[i]
        if token == "!":
            value, i = term(i + 1)
            return 1 - value, i
        if token == "(":
            value, i = either(i + 1)
            if i >= len(tokens) or tokens[i] != ")":
                raise FactsError(f"function {expression!r}: unbalanced parentheses")
            return value, i + 1
        if token in "&|)":
            raise FactsError(f"function {expression!r}: {token!r} out of place")
        if token not in levels:
            raise FactsError(f"function {expression!r}: {token} is not an input")
        return int(levels[token]), i + 1

    def both(i):
        value, i = term(i)
        while i < len(tokens) and tokens[i] == "&":
            right, i = term(i + 1)
            value &= right
        return value, i

    def either(i):
        value, i = both(i)
        while i < len(tokens) and tokens[i] == "|":
            right, i = both(i + 1)
            value |= right
        return value, i

    value, end = either(0)
    if end != len(tokens):
        raise FactsError(f"function {expression!r}: {tokens[end]!r} out of place")
    return value


def vectors(pins):
    """Every input vector in counting order, the first pin most significant."""
    return [dict(zip(pins, values)) for values in itertools.product((0, 1), repeat=len(pins))]


# ------------------------------------------------------------------------------
# Loading
# ------------------------------------------------------------------------------

def _text(path, key, value):
    if not isinstance(value, str) or not value.strip():
        raise FactsError(f"{path}: {key} must be a non-empty string")
    return value.strip()


def _levels(path, where, table):
    if not isinstance(table, dict) or any(value not in (0, 1) or isinstance(value, bool) for value in table.values()):
        raise FactsError(f"{path}: {where} must give each pin 0 or 1")
    return dict(table)


def _holding(path, entries):
    if not isinstance(entries, list):
        raise FactsError(f"{path}: holding must be a list of tables")
    states, keys = [], set()
    for n, entry in enumerate(entries, 1):
        where = f"holding state {n}"
        if not isinstance(entry, dict):
            raise FactsError(f"{path}: {where} is not a table")
        unknown = sorted(set(entry) - {"name", "entry", "hold", "output"})
        missing = sorted({"name", "entry", "hold", "output"} - set(entry))
        if unknown or missing:
            raise FactsError(f"{path}: {where} has unknown keys {unknown} or lacks {missing}")
        name = _text(path, f"name of {where}", entry["name"])

        # run folders and records are keyed by the name in lower case with underscores
        key = name.replace(" ", "_").lower()
        if key in keys:
            raise FactsError(f"{path}: holding state {name!r} repeats the name of another")
        keys.add(key)
        if entry["output"] not in (0, 1) or isinstance(entry["output"], bool):
            raise FactsError(f"{path}: output of holding state {name!r} must be 0 or 1")
        states.append(Holding(name, _levels(path, f"entry of {name!r}", entry["entry"]),
                              _levels(path, f"hold of {name!r}", entry["hold"]), entry["output"]))
    return tuple(states)


def read(path):
    path = Path(path)
    name = path.stem
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise FactsError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise FactsError(f"{path}: {error}") from None

    known = {"about", "function", "clear", "storage", "pins", "holding", "kit_peer"}
    unknown = sorted(set(data) - known)
    if unknown:
        raise FactsError(f"{path}: unknown keys {', '.join(unknown)}")
    if "about" not in data or "pins" not in data:
        raise FactsError(f"{path}: needs about and pins")
    pins = data["pins"]
    if not isinstance(pins, dict):
        raise FactsError(f"{path}: pins must be a table of pin = direction")
    wrong = [f"{pin} = {kind}" for pin, kind in pins.items() if kind not in DIRECTIONS]
    if wrong:
        raise FactsError(f"{path}: pin directions must be {', '.join(DIRECTIONS)}, not {', '.join(wrong)}")
    for kind, pin in SUPPLIES.items():
        if pins.get(pin) != kind:
            raise FactsError(f"{path}: {pin} must be a pin of direction {kind}")

    storage = data.get("storage", [])
    if not isinstance(storage, list) or not all(isinstance(node, str) and node for node in storage):
        raise FactsError(f"{path}: storage must be a list of net names")
    if len(set(storage)) != len(storage):
        raise FactsError(f"{path}: storage names a net twice")
    taken = [node for node in storage if node in pins]
    if taken:
        raise FactsError(f"{path}: storage nodes {', '.join(taken)} are ports, not inner nets")

    optional = {key: _text(path, key, data[key]) if key in data else "" for key in ("function", "clear", "kit_peer")}
    facts = CellFacts(name, path.parent, _text(path, "about", data["about"]), dict(pins), optional["function"],
                      optional["clear"], tuple(storage), _holding(path, data.get("holding", [])),
                      optional["kit_peer"])
    check(facts)
    return facts


def check(facts):
    where = facts.name
    inputs, outputs = facts.inputs, facts.outputs
    if facts.function and len(outputs) != 1:
        raise FactsError(f"{where}: a function needs exactly one output, not {len(outputs)}")
    if not facts.function and (outputs or inputs):
        raise FactsError(f"{where}: signal pins but no function")

    if facts.function.startswith(("C(", "c(")) or facts.c_element:
        # the state table, cases and arcs of characterisation and the C-element bench name these pins
        if facts.function != "C(A, B)" or facts.clear != "RN" or inputs != ("A", "B", "RN") or outputs != ("Y",):
            raise FactsError(f'{where}: a C-element is written function = "C(A, B)" with clear = "RN", '
                             f'inputs A, B, RN in that order and output Y')
        if not facts.holding or not facts.storage:
            raise FactsError(f"{where}: a C-element needs its storage nodes and holding states")
    elif facts.function:
        if facts.clear:
            raise FactsError(f"{where}: clear is for C-elements; a gate's function already says what each input does")
        for levels in vectors(inputs):
            evaluate(facts.function, levels)

    # each holding state enters by a vector that sets the output and holds it at a vector that does not
    for state in facts.holding:
        for table in (state.entry, state.hold):
            if set(table) != set(inputs):
                raise FactsError(f"{where}: holding state {state.name!r} must give every input: {', '.join(inputs)}")
        if next_state(facts, state.entry, 1 - state.output) != state.output:
            raise FactsError(f"{where}: holding state {state.name!r}: entry does not set {facts.output} = {state.output}")
        if next_state(facts, state.hold, 0) == next_state(facts, state.hold, 1):
            raise FactsError(f"{where}: holding state {state.name!r}: the hold vector sets {facts.output} "
                             f"instead of holding it")


def next_state(facts, levels, state):
    """Output of a cell after its inputs settle at levels, from a stored output state."""
    if facts.clear and not levels[facts.clear]:
        return 0
    pair = facts.c_element
    if pair:
        first, second = (levels[pin] for pin in pair)
        return first if first == second else state
    return evaluate(facts.function, levels)


def folders(root=None):
    """Every cell folder, that is every folder of cells/ with a facts file of its own name."""
    return sorted(path.name for path in Path(root or FOLDER).iterdir() if (path / f"{path.name}.toml").is_file())


def load(name, root=None):
    path = Path(root or FOLDER) / name / f"{name}.toml"
    if not path.is_file():
        if path.parent.is_dir():
            raise FactsError(f"cell folder {path.parent} has no facts file {path.name}")
        raise FactsError(f"no cell {name}: {path} does not exist")
    return read(path)


def every(root=None):
    return {name: load(name, root) for name in folders(root)}


def draw(name, template, root=None):
    """Run the layout script of a cell folder."""
    script = Path(root or FOLDER) / name / f"{name}.py"
    if not script.is_file():
        raise FactsError(f"no layout script for cell {name}: {script}")
    spec = importlib.util.spec_from_file_location(f"vorsa_cell_{name}", script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not callable(getattr(module, "draw", None)):
        raise FactsError(f"{script} has no function draw(template)")
    return module.draw(template)
