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


class FactsError(Exception):
    pass


@dataclass(frozen=True)
class Holding:
    """A state in which the cell holds: entered by `entry`, held at `hold`."""
    name: str
    entry: dict
    hold: dict
    state: dict                       # state variable: stored value
    outputs: dict                     # output pin: value while held

    @property
    def output(self):
        if len(self.outputs) != 1:
            raise FactsError(f"holding state {self.name!r} has {len(self.outputs)} outputs, not one")
        return next(iter(self.outputs.values()))


@dataclass(frozen=True)
class StateVariable:
    """A stored bit: 1 while `set` holds, 0 while `clear` holds, kept otherwise."""
    name: str
    set: str
    clear: str


@dataclass(frozen=True)
class CellFacts:
    name: str
    folder: Path
    about: str
    pins: dict                        # pin: direction, in port order
    function: str = ""                # Liberty expression of a one-output gate
    storage: tuple = ()
    holding: tuple = ()
    kit_peer: str = ""                # the kit's cell of the same function
    states: tuple = ()                # StateVariable of a cell that stores
    output_functions: tuple = ()      # (output pin, expression of states and inputs)
    legal: str = ""                   # inputs that may be applied, as an expression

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
    def sequential(self):
        return bool(self.states)

    @property
    def state_names(self):
        return tuple(variable.name for variable in self.states)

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
        unknown = sorted(set(entry) - {"name", "entry", "hold", "state"})
        missing = sorted({"name", "entry", "hold", "state"} - set(entry))
        if unknown or missing:
            raise FactsError(f"{path}: {where} has unknown keys {unknown} or lacks {missing}")
        name = _text(path, f"name of {where}", entry["name"])

        # run folders and records are keyed by the name in lower case with underscores
        key = name.replace(" ", "_").lower()
        if key in keys:
            raise FactsError(f"{path}: holding state {name!r} repeats the name of another")
        keys.add(key)
        states.append(Holding(name, _levels(path, f"entry of {name!r}", entry["entry"]),
                              _levels(path, f"hold of {name!r}", entry["hold"]),
                              _levels(path, f"state of {name!r}", entry["state"]), {}))
    return tuple(states)


def _states(path, table):
    if not isinstance(table, dict) or not table:
        raise FactsError(f"{path}: state must be a table of state variables, each with set and clear")
    variables = []
    for name, entry in table.items():
        if not isinstance(entry, dict) or set(entry) != {"set", "clear"}:
            raise FactsError(f"{path}: state variable {name} needs exactly set and clear")
        variables.append(StateVariable(name, _text(path, f"set of {name}", entry["set"]),
                                       _text(path, f"clear of {name}", entry["clear"])))
    return tuple(variables)


def _output_functions(path, table):
    if not isinstance(table, dict) or not table:
        raise FactsError(f"{path}: outputs must be a table of output pin = expression")
    return tuple((pin, _text(path, f"output {pin}", text)) for pin, text in table.items())


def read(path):
    path = Path(path)
    name = path.stem
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise FactsError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise FactsError(f"{path}: {error}") from None

    known = {"about", "function", "storage", "pins", "holding", "kit_peer", "state", "outputs", "legal"}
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

    optional = {key: _text(path, key, data[key]) if key in data else "" for key in ("function", "kit_peer", "legal")}
    if ("state" in data) != ("outputs" in data):
        raise FactsError(f"{path}: a cell that stores needs both state and outputs")
    states = _states(path, data["state"]) if "state" in data else ()
    functions = _output_functions(path, data["outputs"]) if "outputs" in data else ()
    facts = CellFacts(name, path.parent, _text(path, "about", data["about"]), dict(pins), optional["function"],
                      tuple(storage), _holding(path, data.get("holding", [])), optional["kit_peer"],
                      states, functions, optional["legal"])
    check(facts)
    holding = tuple(Holding(state.name, state.entry, state.hold, state.state,
                            output_levels(facts, state.hold, state.state)) for state in facts.holding)
    return CellFacts(**{**facts.__dict__, "holding": holding})


def check(facts):
    where = facts.name
    inputs, outputs = facts.inputs, facts.outputs
    if facts.function and facts.states:
        raise FactsError(f"{where}: give a function for a gate, or state and outputs for a cell that stores, not both")
    if facts.function and len(outputs) != 1:
        raise FactsError(f"{where}: a function needs exactly one output, not {len(outputs)}")
    if not facts.function and not facts.states and (outputs or inputs):
        raise FactsError(f"{where}: signal pins but no function")
    if facts.legal:
        if not any(is_legal(facts, levels) for levels in vectors(inputs)):
            raise FactsError(f"{where}: legal = {facts.legal!r} allows no input vector")

    if facts.function:
        for levels in vectors(inputs):
            evaluate(facts.function, levels)
    if facts.states:
        _check_states(facts)

    # each holding state enters by a vector that sets the state and holds it at a vector that does not
    for state in facts.holding:
        for table in (state.entry, state.hold):
            if set(table) != set(inputs):
                raise FactsError(f"{where}: holding state {state.name!r} must give every input: {', '.join(inputs)}")
            if not is_legal(facts, table):
                raise FactsError(f"{where}: holding state {state.name!r} applies an illegal vector {table}")
        if not facts.states:
            raise FactsError(f"{where}: holding states are for cells that store")
        if set(state.state) != set(facts.state_names):
            raise FactsError(f"{where}: holding state {state.name!r} must give every state variable: "
                             f"{', '.join(facts.state_names)}")
        if step(facts, state.entry, None) != state.state:
            raise FactsError(f"{where}: holding state {state.name!r}: entry does not set {state.state}")
        if step(facts, state.hold, state.state) != state.state or None not in step(facts, state.hold, None).values():
            raise FactsError(f"{where}: holding state {state.name!r}: the hold vector sets the state "
                             f"instead of holding it")


def _check_states(facts):
    where = facts.name
    if len(set(facts.state_names)) != len(facts.states):
        raise FactsError(f"{where}: a state variable is named twice")
    clash = sorted(set(facts.state_names) & set(facts.pins))
    if clash:
        raise FactsError(f"{where}: state variables {', '.join(clash)} are also pins")
    names = [pin for pin, _ in facts.output_functions]
    if sorted(names) != sorted(facts.outputs):
        raise FactsError(f"{where}: outputs must give every output pin once: {', '.join(facts.outputs)}")
    for levels in vectors(facts.inputs):
        if not is_legal(facts, levels):
            continue
        for variable in facts.states:
            if evaluate(variable.set, levels) and evaluate(variable.clear, levels):
                raise FactsError(f"{where}: {variable.name} is both set and cleared at {levels}")
        for stored in vectors(facts.state_names):
            for pin, text in facts.output_functions:
                evaluate(text, {**levels, **stored})
    if not facts.storage:
        raise FactsError(f"{where}: a cell that stores needs its storage nodes")


# ------------------------------------------------------------------------------
# Behaviour
# ------------------------------------------------------------------------------

def is_legal(facts, levels):
    return not facts.legal or bool(evaluate(facts.legal, levels))


def step(facts, levels, state):
    """State after the inputs settle at levels; a variable that holds from an unknown state is None."""
    result = {}
    for variable in facts.states:
        if evaluate(variable.set, levels):
            result[variable.name] = 1
        elif evaluate(variable.clear, levels):
            result[variable.name] = 0
        else:
            result[variable.name] = None if state is None else state[variable.name]
    return result


def output_levels(facts, levels, state):
    """Every output at these inputs; None where it follows a state that is not known."""
    if facts.function:
        return {facts.output: evaluate(facts.function, levels)}
    known = {name: value for name, value in (state or {}).items() if value is not None}
    unknown = [name for name in facts.state_names if name not in known]
    result = {}
    for pin, text in facts.output_functions:
        values = {evaluate(text, {**levels, **known, **dict(zip(unknown, guess))})
                  for guess in itertools.product((0, 1), repeat=len(unknown))}
        result[pin] = values.pop() if len(values) == 1 else None
    return result


def next_state(facts, levels, state):
    """Output of a one-output cell after its inputs settle at levels, from a stored output value.

    For a cell that stores, the output must be its one state variable, which state gives.
    """
    if facts.function:
        return evaluate(facts.function, levels)
    if len(facts.states) != 1 or len(facts.outputs) != 1 or facts.output_functions[0][1] != facts.states[0].name:
        raise FactsError(f"{facts.name}: the output is not one stored bit; use step and output_levels")
    name = facts.states[0].name
    return step(facts, levels, None if state is None else {name: state})[name]


def reachable(facts):
    """Every state that legal input vectors reach from a state they force, in a fixed order."""
    legal = [levels for levels in vectors(facts.inputs) if is_legal(facts, levels)]
    found = []
    for levels in legal:
        forced = step(facts, levels, None)
        if None not in forced.values() and forced not in found:
            found.append(forced)
    index = 0
    while index < len(found):
        for levels in legal:
            after = step(facts, levels, found[index])
            if after not in found:
                found.append(after)
        index += 1
    return found


def folders(root=None):
    """Every cell folder, that is every folder of cells/ with a facts file of its own name."""
    return sorted(path.name for path in Path(root or FOLDER).iterdir() if (path / f"{path.name}.toml").is_file())


def drawn(root=None):
    """The cell folders that hold a layout script; the others are schematics that wait for a layout."""
    base = Path(root or FOLDER)
    return [name for name in folders(root) if (base / name / f"{name}.py").is_file()]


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
