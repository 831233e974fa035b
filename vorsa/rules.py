# ==============================================================================
# rules.py  Rule table loader
# ==============================================================================

import json
import math
import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


class RuleError(Exception):
    pass


SENSES = ("min", "max")
RELATIONS = ("same", "opposite")
EITHER = "both"
JUNCTIONS = ("n", "p")

# SG13G2 Process Specification, Sections 2.4 and 2.5: VGS = 3.3 V is rated only
# at these gate lengths, which the kit's DRC deck does not enforce.
RATED_GATE_LENGTH_UM = {"gate_length_nmos_um": 0.60, "gate_length_pmos_um": 0.50}


@dataclass
class Entry:
    name: str
    value: object
    reason: str
    refines: str = ""
    sense: str = ""


@dataclass
class Rules:
    path: Path
    kit: str
    values_path: Path
    grid: float
    kit_values: dict = field(default_factory=dict)
    template: dict = field(default_factory=dict)
    hardening: dict = field(default_factory=dict)
    policy: dict = field(default_factory=dict)
    node_pairs: dict = field(default_factory=dict)
    node_followers: dict = field(default_factory=dict)

    def __getitem__(self, name):
        for table in (self.template, self.hardening):
            if name in table:
                return table[name].value
        if name in self.kit_values:
            return self.kit_values[name]
        raise KeyError(f"{name} is neither a template, hardening nor listed kit rule of {self.path}")


def relations(mark):
    """Relations that a node pair mark allows: same, opposite, both, or a table of holding state = relation."""
    if isinstance(mark, dict):
        return tuple(relation for relation in RELATIONS if relation in mark.values())
    return RELATIONS if mark == EITHER else (mark,)


def relation_text(mark):
    found = relations(mark)
    return found[0] if len(found) == 1 else EITHER


def _mark(cell, pair):
    where = f"[node_pairs.{cell}]"
    mark = pair[2]
    if isinstance(mark, dict):
        if not mark:
            raise RuleError(f"{where} {pair[0]}, {pair[1]} is marked by a table of no holding state")
        wrong = [f"{state} = {value!r}" for state, value in mark.items() if value not in RELATIONS]
        if wrong:
            raise RuleError(f"{where} {pair[0]}, {pair[1]}: relation {', '.join(wrong)} is not same or opposite")
    elif mark not in RELATIONS + (EITHER,):
        raise RuleError(f"{where} relation {mark!r} is not same or opposite, {EITHER}, or a table of "
                        f"holding state = same or opposite")


def _expand(text):
    expanded = os.path.expandvars(text)
    if "$" in expanded:
        raise RuleError(f"unset variable in path {text!r}")
    return Path(expanded)


def _on_grid(value, grid):
    steps = value / grid
    return math.isclose(steps, round(steps), abs_tol=1e-6)


def _entry(section, name, body, need_number=True):
    where = f"[{section}.{name}]"
    if not isinstance(body, dict):
        raise RuleError(f"{where} is not a table")
    unknown = set(body) - {"value", "reason", "refines", "sense"}
    if unknown:
        raise RuleError(f"{where} has unknown keys {sorted(unknown)}")
    if "value" not in body:
        raise RuleError(f"{where} has no value")
    reason = body.get("reason", "")
    if not isinstance(reason, str) or not reason.strip():
        raise RuleError(f"{where} has no written reason")
    value = body["value"]
    if need_number and (isinstance(value, bool) or not isinstance(value, (int, float))):
        raise RuleError(f"{where} value {value!r} is not a number")
    refines, sense = body.get("refines", ""), body.get("sense", "")
    if not isinstance(refines, str) or not isinstance(sense, str):
        raise RuleError(f"{where} refines and sense must be strings")
    return Entry(name, value, reason, refines, sense)


def _against_kit(where, entry, deck, rules):
    """An entry that names a kit rule may only be tighter than it, in the rule's sense."""
    if not entry.refines:
        raise RuleError(f"{where} gives a sense but names no kit rule")
    if entry.refines not in deck:
        raise RuleError(f"{where} refines {entry.refines!r}, which the kit does not define")
    if entry.sense not in SENSES:
        raise RuleError(f"{where} sense {entry.sense!r} is not min or max")
    try:
        kit_value = float(deck[entry.refines])
    except (TypeError, ValueError):
        raise RuleError(f"kit rule {entry.refines} = {deck[entry.refines]!r} is not a number") from None
    if entry.sense == "min" and entry.value < kit_value:
        raise RuleError(f"{where} value {entry.value} is below the kit's minimum {entry.refines} = {kit_value}")
    if entry.sense == "max" and entry.value > kit_value:
        raise RuleError(f"{where} value {entry.value} is above the kit's maximum {entry.refines} = {kit_value}")
    rules.kit_values.setdefault(entry.refines, kit_value)


def load(path, pdk_root=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"rule table {path} does not exist")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"rule table {path} is not valid TOML: {error}") from error

    # kit and its rule values
    kit = table.get("kit")
    if not isinstance(kit, str) or not kit:
        raise RuleError(f"{path} names no kit")
    if not (pdk_root or os.environ.get("PDK_ROOT")):
        raise RuleError("PDK_ROOT is not set; it must name the folder that holds the kit")
    root = Path(pdk_root or os.environ["PDK_ROOT"])
    if not (root / kit).is_dir():
        raise RuleError(f"kit {kit!r} is not installed under PDK_ROOT ({root})")
    if "values" not in table:
        raise RuleError(f"{path} names no kit rule values file")
    values_path = _expand(str(table["values"]).replace("$PDK_ROOT", str(root)))
    if f"/{kit}/" not in str(values_path):
        raise RuleError(f"rule values {values_path} do not belong to kit {kit!r}")
    if not values_path.is_file():
        raise RuleError(f"kit rule values {values_path} do not exist")
    try:
        deck = json.loads(values_path.read_text())["drc_rules"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RuleError(f"kit rule values {values_path} are unreadable: {error}") from error

    rules = Rules(path, kit, values_path, grid=0.0)
    if "grid" not in deck:
        raise RuleError(f"kit rule values {values_path} give no grid")
    rules.grid = float(deck["grid"])

    # kit rules in use
    used = table.get("kit_rules", {}).get("use")
    if not isinstance(used, list) or not used:
        raise RuleError(f"{path} lists no kit rules under [kit_rules] use")
    for key in used:
        if key not in deck:
            raise RuleError(f"kit rule {key!r} is not defined by {values_path.name}")
        rules.kit_values[key] = float(deck[key])

    # template, with a kit rule where an entry names one
    for name, body in table.get("template", {}).items():
        entry = _entry("template", name, body)
        where = f"[template.{name}]"
        if not _on_grid(entry.value, rules.grid):
            raise RuleError(f"{where} value {entry.value} is off the {rules.grid} um grid")
        if entry.refines or entry.sense:
            _against_kit(where, entry, deck, rules)
        rules.template[name] = entry

    # hardening
    for name, body in table.get("hardening", {}).items():
        entry = _entry("hardening", name, body)
        where = f"[hardening.{name}]"
        if not entry.refines:
            raise RuleError(f"{where} names no kit rule that it refines")
        if not _on_grid(entry.value, rules.grid):
            raise RuleError(f"{where} value {entry.value} is off the {rules.grid} um grid")
        _against_kit(where, entry, deck, rules)
        rated = RATED_GATE_LENGTH_UM.get(name)
        if rated is not None and entry.value < rated:
            raise RuleError(f"{where} value {entry.value} is below the {rated} um rated for 3.3 V")
        rules.hardening[name] = entry

    # policies
    for name, body in table.get("policy", {}).items():
        rules.policy[name] = _entry("policy", name, body, need_number=False)

    # redundant node pairs by cell
    for cell, body in table.get("node_pairs", {}).items():
        entry = _entry("node_pairs", cell, body, need_number=False)
        pairs = entry.value
        if not isinstance(pairs, list) or not pairs:
            raise RuleError(f"[node_pairs.{cell}] value is not a list of pairs")
        for pair in pairs:
            if (not isinstance(pair, list) or len(pair) != 3 or len(set(pair[:2])) != 2
                    or not all(isinstance(net, str) and net for net in pair[:2])):
                raise RuleError(f"[node_pairs.{cell}] {pair!r} is not two net names and a relation")
            _mark(cell, pair)
        rules.node_pairs[cell] = entry

    # nets that follow a storage node, each with the junction kind through which it collects for it
    for cell, body in table.get("node_followers", {}).items():
        entry = _entry("node_followers", cell, body, need_number=False)
        where = f"[node_followers.{cell}]"
        if not isinstance(entry.value, list) or not entry.value:
            raise RuleError(f"{where} value is not a list of [storage node, n or p, net]")
        for item in entry.value:
            if (not isinstance(item, list) or len(item) != 3 or not all(isinstance(net, str) and net for net in item)
                    or item[1] not in JUNCTIONS or item[0] == item[2]):
                raise RuleError(f"{where} {item!r} is not a storage node, n or p, and another net")
        if len({tuple(item) for item in entry.value}) != len(entry.value):
            raise RuleError(f"{where} lists a follower twice")
        rules.node_followers[cell] = entry

    unknown = set(table) - {"kit", "values", "kit_rules", "template", "hardening", "policy", "node_pairs",
                            "node_followers"}
    if unknown:
        raise RuleError(f"{path} has unknown sections {sorted(unknown)}")
    return rules
