"""Rule file loader."""

from __future__ import annotations

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from magtrack.layers import DRAWING

DEFAULT_PATH = Path(__file__).resolve().parent.parent / "rules" / "sky130.toml"

KINDS = ("width", "spacing", "enclosure", "extension", "cut_size", "area", "overlap")
SOURCES = ("magic", "klayout")
LAYERS = frozenset(DRAWING)
MIN_STEP_NM = 5  # relaxed is at least kit + 5 nm

KIT_KEYS = {"tech": str, "deck": str, "grid_nm": int}
KIT_REQUIRED = ("tech", "grid_nm")

TEMPLATE_KEYS = {
    "height_nm": int,
    "site": str,
    "site_width_nm": int,
    "rail_met1_width_nm": int,
    "rail_li1_width_nm": int,
    "pin_layer": str,
    "x_track_offset_nm": int,
    "x_track_pitch_nm": int,
    "y_track_offset_nm": int,
    "y_track_pitch_nm": int,
    "nwell_bottom_nm": int,
    "nwell_top_nm": int,
    "nwell_side_overhang_nm": int,
    "nsdm_top_nm": int,
    "psdm_bottom_nm": int,
    "implant_outer_nm": int,
    "hvtp_bottom_nm": int,
    "npc_bottom_nm": int,
    "npc_top_nm": int,
    "npc_enclosure_nm": int,
}

RULE_KEYS = {
    "id": str,
    "kind": str,
    "layers": list,
    "context": str,
    "kit": int,
    "relaxed": int,
    "magic": str,
    "deck": str,
    "source": str,
    "derived": str,
    "exact": bool,
}
RULE_REQUIRED = ("id", "kind", "layers", "context", "kit")

COMPOSITE = re.compile(r"\s[-+*]\s")


class RulesError(ValueError):
    """A rule file that cannot be used, or a query for a rule it does not hold."""


@dataclass(frozen=True)
class Template:
    """A row template; attributes are the TOML keys without the `_nm` suffix (nm, integers)."""

    name: str
    height: int
    site: str
    site_width: int
    rail_met1_width: int
    rail_li1_width: int
    pin_layer: str
    x_track_offset: int
    x_track_pitch: int
    y_track_offset: int
    y_track_pitch: int
    nwell_bottom: int
    nwell_top: int
    nwell_side_overhang: int
    nsdm_top: int
    psdm_bottom: int
    implant_outer: int
    hvtp_bottom: int
    npc_bottom: int
    npc_top: int
    npc_enclosure: int


@dataclass(frozen=True)
class Rule:
    """One design rule for one (id, context).

    `kit` is the kit's minimum, `relaxed` the project's yield value (None for an exact size:
    the kit allows one size only, and `Rules.relaxed` raises for it). `magic` is a substring of
    the tech file's message for source "magic"; `deck` a substring of the KLayout deck's message
    for source "klayout". `derived` is the composite expression Magic prints for the value.
    """

    id: str
    kind: str
    layers: tuple[str, ...]
    context: str
    kit: int
    relaxed: int | None
    source: str = "magic"
    magic: str | None = None
    deck: str | None = None
    derived: str | None = None
    exact: bool = False


def _type_ok(value, typ) -> bool:
    if typ is int:
        return isinstance(value, int) and not isinstance(value, bool)
    return isinstance(value, typ)


def _expand(path_text: str, what: str, source: Path) -> Path:
    expanded = os.path.expandvars(path_text)
    if "$" in expanded:
        raise RulesError(f"{source}: [kit] {what} {path_text!r}: environment variable not set")
    return Path(expanded)


class Rules:
    """The loaded rule file. Query with kit(), relaxed(), rule(), template()."""

    def __init__(self, path: Path, grid: int, kit_table: dict, templates: dict, rules: list[Rule]):
        self.path = path
        self.grid = grid
        self._kit_table = kit_table
        self._templates = templates
        self.rules: tuple[Rule, ...] = tuple(rules)
        self._by_id: dict[str, list[Rule]] = {}
        for r in rules:
            self._by_id.setdefault(r.id, []).append(r)

    def __iter__(self):
        return iter(self.rules)

    def __len__(self) -> int:
        return len(self.rules)

    @property
    def tech_text(self) -> str:
        """The [kit] tech entry as written (with $PDK_ROOT)."""
        return self._kit_table["tech"]

    @property
    def tech_path(self) -> Path:
        """The Magic tech file, $PDK_ROOT expanded; an unset variable raises RulesError."""
        return _expand(self._kit_table["tech"], "tech", self.path)

    @property
    def deck_path(self) -> Path:
        """The KLayout deck, $PDK_ROOT expanded; a missing entry raises RulesError."""
        if "deck" not in self._kit_table:
            raise RulesError(f"{self.path}: [kit] has no deck entry")
        return _expand(self._kit_table["deck"], "deck", self.path)

    def ids(self) -> list[str]:
        """Rule IDs in file order, each once."""
        return list(self._by_id)

    def contexts(self, rule_id: str) -> list[str]:
        """Contexts of one ID; an unknown ID raises RulesError."""
        return [r.context for r in self._rules_of(rule_id)]

    def _rules_of(self, rule_id: str) -> list[Rule]:
        found = self._by_id.get(rule_id)
        if not found:
            raise RulesError(f"{self.path}: unknown rule ID {rule_id!r}")
        return found

    def rule(self, rule_id: str, context: str | None = None) -> Rule:
        """The Rule for an ID and context; without a context the ID must have exactly one."""
        found = self._rules_of(rule_id)
        if context is None:
            if len(found) > 1:
                names = ", ".join(repr(r.context) for r in found)
                raise RulesError(
                    f"{self.path}: rule {rule_id!r} has {len(found)} contexts ({names}); name one"
                )
            return found[0]
        for r in found:
            if r.context == context:
                return r
        names = ", ".join(repr(r.context) for r in found)
        raise RulesError(f"{self.path}: rule {rule_id!r} has no context {context!r}; it has {names}")

    def kit(self, rule_id: str, context: str | None = None) -> int:
        """The kit's minimum in nm (nm^2 for areas)."""
        return self.rule(rule_id, context).kit

    def relaxed(self, rule_id: str, context: str | None = None) -> int:
        """The project's yield value in nm (nm^2 for areas); an exact size raises RulesError."""
        r = self.rule(rule_id, context)
        if r.relaxed is None:
            raise RulesError(
                f"{self.path}: rule {rule_id!r} ({r.context}) is an exact size of {r.kit} nm; "
                "it has no relaxed value"
            )
        return r.relaxed

    def template(self, name: str) -> Template:
        """A row template by name ('dense', '12t')."""
        if name not in self._templates:
            raise RulesError(f"{self.path}: unknown template {name!r}; known: {sorted(self._templates)}")
        return self._templates[name]

    def template_names(self) -> list[str]:
        return list(self._templates)


def _check_keys(table: dict, allowed: dict, required, where: str) -> None:
    for key in table:
        if key not in allowed:
            raise RulesError(f"{where}: unknown key {key!r}")
    for key in required:
        if key not in table:
            raise RulesError(f"{where}: missing key {key!r}")
    for key, value in table.items():
        if not _type_ok(value, allowed[key]):
            raise RulesError(f"{where}: key {key!r} must be {allowed[key].__name__}, got {value!r}")


def _load_template(name: str, table: dict, grid: int, where: str) -> Template:
    _check_keys(table, TEMPLATE_KEYS, tuple(TEMPLATE_KEYS), where)
    values = {}
    for key, value in table.items():
        if key.endswith("_nm"):
            if value % grid:
                raise RulesError(f"{where}: {key} = {value} is off the {grid} nm grid")
            if value < 0:
                raise RulesError(f"{where}: {key} = {value} is negative")
            values[key[: -len("_nm")]] = value
        else:
            values[key] = value
    t = Template(name=name, **values)
    if t.pin_layer not in LAYERS:
        raise RulesError(f"{where}: pin_layer {t.pin_layer!r} is not a kit layer")
    order = [
        ("nsdm_top", t.nsdm_top, "psdm_bottom", t.psdm_bottom),
        ("npc_bottom", t.npc_bottom, "npc_top", t.npc_top),
        ("nwell_bottom", t.nwell_bottom, "height", t.height),
        ("height", t.height, "nwell_top", t.nwell_top),
        ("hvtp_bottom", t.hvtp_bottom, "height", t.height),
        ("psdm_bottom", t.psdm_bottom, "height", t.height),
    ]
    for a_name, a, b_name, b in order:
        if not 0 < a < b:
            raise RulesError(f"{where}: needs 0 < {a_name} ({a}) < {b_name} ({b})")
    for pitch in ("x_track_pitch", "y_track_pitch", "site_width", "height"):
        if getattr(t, pitch) <= 0:
            raise RulesError(f"{where}: {pitch} must be positive")
    if t.height % t.y_track_pitch:
        raise RulesError(f"{where}: height {t.height} is not a whole number of y tracks ({t.y_track_pitch})")
    return t


def _load_rule(index: int, table: dict, grid: int, source_path: Path) -> Rule:
    label = f"{table.get('id', '?')!r}" + (f" ({table['context']})" if "context" in table else "")
    where = f"{source_path}: rule #{index + 1} {label}"
    _check_keys(table, RULE_KEYS, RULE_REQUIRED, where)
    source = table.get("source", "magic")
    if source not in SOURCES:
        raise RulesError(f"{where}: source {source!r} is not one of {SOURCES}")
    if source == "magic":
        if "magic" not in table:
            raise RulesError(f"{where}: missing key 'magic' (the tech file's message substring)")
        if "deck" in table:
            raise RulesError(f"{where}: key 'deck' is for source = \"klayout\" rules")
    else:
        if "deck" not in table:
            raise RulesError(f"{where}: missing key 'deck' (the KLayout deck's message substring)")
        if "magic" in table:
            raise RulesError(f"{where}: key 'magic' is for Magic rules, not source = \"klayout\"")
    if table["kind"] not in KINDS:
        raise RulesError(f"{where}: kind {table['kind']!r} is not one of {KINDS}")
    layers = table["layers"]
    if not layers:
        raise RulesError(f"{where}: layers is empty")
    for layer in layers:
        if not isinstance(layer, str) or layer not in LAYERS:
            raise RulesError(f"{where}: unknown layer name {layer!r}; known: {sorted(LAYERS)}")
    rule_id = table["id"]
    if not rule_id.strip() or not table["context"].strip():
        raise RulesError(f"{where}: id and context must not be empty")
    is_composite = bool(COMPOSITE.search(rule_id))
    if is_composite and table.get("derived") != rule_id:
        raise RulesError(f"{where}: a composite ID needs derived = {rule_id!r}")
    if "derived" in table and table["derived"] != rule_id:
        raise RulesError(f"{where}: derived {table['derived']!r} differs from the composite ID")
    kit = table["kit"]
    area_grid = grid * grid if table["kind"] == "area" else grid
    unit = "nm^2" if table["kind"] == "area" else "nm"
    if kit <= 0:
        raise RulesError(f"{where}: kit {kit} {unit} must be positive")
    if kit % area_grid:
        raise RulesError(f"{where}: kit {kit} {unit} is off the {grid} nm grid")
    exact = table.get("exact", False)
    relaxed = table.get("relaxed")
    if exact:
        if relaxed is not None:
            raise RulesError(f"{where}: an exact size carries no relaxed value")
    else:
        if relaxed is None:
            raise RulesError(f"{where}: missing key 'relaxed'")
        if relaxed % area_grid:
            raise RulesError(f"{where}: relaxed {relaxed} {unit} is off the {grid} nm grid")
        if relaxed < kit + MIN_STEP_NM:
            raise RulesError(
                f"{where}: relaxed {relaxed} {unit} is under kit {kit} + {MIN_STEP_NM}"
            )
    return Rule(
        id=rule_id,
        kind=table["kind"],
        layers=tuple(layers),
        context=table["context"],
        kit=kit,
        relaxed=relaxed,
        source=source,
        magic=table.get("magic"),
        deck=table.get("deck"),
        derived=table.get("derived"),
        exact=exact,
    )


def load_rules(path: str | os.PathLike | None = None) -> Rules:
    """Load and validate a rule file (default: rules/sky130.toml at the repository root)."""
    p = Path(path) if path is not None else DEFAULT_PATH
    try:
        with open(p, "rb") as f:
            data = tomllib.load(f)
    except FileNotFoundError:
        raise RulesError(f"{p}: rule file not found") from None
    except tomllib.TOMLDecodeError as exc:
        raise RulesError(f"{p}: not valid TOML: {exc}") from None
    for key in data:
        if key not in ("kit", "template", "rule"):
            raise RulesError(f"{p}: unknown key {key!r} at top level")
    for key in ("kit", "template", "rule"):
        if key not in data:
            raise RulesError(f"{p}: missing [{key}]" if key != "rule" else f"{p}: no [[rule]] entries")
    kit_table = data["kit"]
    if not isinstance(kit_table, dict):
        raise RulesError(f"{p}: [kit] must be a table")
    _check_keys(kit_table, KIT_KEYS, KIT_REQUIRED, f"{p}: [kit]")
    grid = kit_table["grid_nm"]
    if grid <= 0:
        raise RulesError(f"{p}: [kit] grid_nm must be positive, got {grid}")
    templates_table = data["template"]
    if not isinstance(templates_table, dict) or not templates_table:
        raise RulesError(f"{p}: [template.NAME] tables missing")
    templates = {}
    for name, table in templates_table.items():
        if not isinstance(table, dict):
            raise RulesError(f"{p}: [template.{name}] must be a table")
        templates[name] = _load_template(name, table, grid, f"{p}: [template.{name}]")
    rule_tables = data["rule"]
    if not isinstance(rule_tables, list) or not rule_tables:
        raise RulesError(f"{p}: no [[rule]] entries")
    rules: list[Rule] = []
    seen: set[tuple[str, str]] = set()
    for i, table in enumerate(rule_tables):
        r = _load_rule(i, table, grid, p)
        key = (r.id, r.context)
        if key in seen:
            raise RulesError(f"{p}: rule #{i + 1}: duplicate (id, context) {key!r}")
        seen.add(key)
        rules.append(r)
    return Rules(p, grid, dict(kit_table), templates, rules)
