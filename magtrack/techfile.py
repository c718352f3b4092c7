"""Kit rule deck parsers."""

from __future__ import annotations

import re
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

# Magic drc keyword -> (index of the value among its arguments or None, least and most argument count).
# Arguments before the message: width types dist; spacing t1 t2 dist adj [types]; surround t1 t2 dist how;
# overhang t1 t2 dist; extend t1 t2 dist [exact_width]; area types area horizon;
# edge4way t1 t2 dist ok corner cdist [plane]; widespacing t1 wwidth t2 dist adj [types];
# cifwidth layer dist; cifspacing l1 l2 dist adj; cifmaxwidth layer dist [bend]; maxwidth types dist [bend];
# cifarea layer area horizon; angles types degrees; off_grid types pitch; rect_only types.
RULE_SYNTAX = {
    "width": (1, 2, 2),
    "spacing": (2, 4, 5),
    "surround": (2, 4, 4),
    "overhang": (2, 3, 3),
    "extend": (2, 3, 4),
    "area": (1, 3, 3),
    "edge4way": (2, 6, 7),
    "widespacing": (3, 5, 6),
    "cifwidth": (1, 2, 2),
    "cifspacing": (2, 4, 4),
    "cifmaxwidth": (1, 2, 3),
    "maxwidth": (1, 2, 3),
    "cifarea": (1, 3, 3),
    "angles": (1, 2, 2),
    "off_grid": (1, 2, 2),
    "rect_only": (None, 1, 1),
}
# Keywords with no message: they print no rule ID.
SILENT_KEYWORDS = {"exact_overlap": 1, "no_overlap": 2}  # keyword -> argument count
DIRECTIVES = {"style", "scalefactor", "scalegrid", "cifstyle", "variants", "stepsize"}

RULE_ID = re.compile(r"\(([^()]*)\)\s*$")


class TechFileError(ValueError):
    """A tech file or deck that is missing, empty, truncated or cannot be parsed."""


@dataclass(frozen=True)
class TechRule:
    """One rule statement of the Magic drc section."""

    keyword: str
    value: int | None
    message: str
    rule_id: str | None  # the text in the message's last parentheses, as Magic prints it
    line: int
    variants: str


@dataclass(frozen=True)
class DeckRule:
    """One .output() check of the KLayout deck; value in nm (nm^2 for areas) from its message."""

    rule_id: str
    message: str
    value: int | None
    code: str  # the statements from the previous .output() up to this one
    line: int


def _statements(lines: list[str], first: int):
    """Join backslash continuations; yield (line number, text) for each statement."""
    buf: list[str] = []
    start = None
    for offset, raw in enumerate(lines):
        number = first + offset
        text = raw.rstrip("\r\n")
        if start is None:
            start = number
        stripped = text.rstrip()
        if stripped.endswith("\\"):
            buf.append(stripped[:-1])
            continue
        buf.append(text)
        yield start, " ".join(buf)
        buf = []
        start = None
    if buf:
        raise TechFileError(f"line {start}: continuation runs past the end of the drc section")


def _tokens(statement: str) -> tuple[list[str], str | None]:
    """Split a statement into arguments and its quoted message (None if there is none).

    An unclosed quote runs to the end of the statement, as Magic reads it
    (the kit has two such messages: capm.7 and cap2m.7).
    """
    quote = statement.find('"')
    if quote < 0:
        return statement.split(), None
    head = statement[:quote]
    rest = statement[quote + 1 :]
    close = rest.find('"')
    if close < 0:
        message = rest.strip()
        tail = ""
    else:
        message = rest[:close]
        tail = rest[close + 1 :]
    if tail.strip():
        raise TechFileError(f"text after the message: {tail.strip()!r}")
    return head.split(), message


def _read_text(path: Path, what: str) -> str:
    p = Path(path)
    if not p.exists():
        raise TechFileError(f"{what} {p} does not exist")
    if not p.is_file():
        raise TechFileError(f"{what} {p} is not a file")
    try:
        text = p.read_text(encoding="utf-8")
    except UnicodeDecodeError as exc:
        raise TechFileError(f"{what} {p} is not UTF-8 text: {exc}") from None
    if not text.strip():
        raise TechFileError(f"{what} {p} is empty")
    return text


def parse_drc(path: str | Path) -> list[TechRule]:
    """Every rule of the tech file's drc section, in file order, across all variants blocks.

    A missing or empty file, a missing or unclosed drc section, an unknown keyword, a value that
    is not an integer or a section with no rules raises TechFileError naming the file and line.
    """
    path = Path(path)
    lines = _read_text(path, "tech file").splitlines()
    start = None
    for i, line in enumerate(lines):
        if line.strip() == "drc":
            if start is not None:
                raise TechFileError(f"{path}:{i + 1}: a second drc section")
            start = i
    if start is None:
        raise TechFileError(f"{path}: no drc section")
    end = None
    for j in range(start + 1, len(lines)):
        if lines[j].strip() == "end":
            end = j
            break
    if end is None:
        raise TechFileError(f"{path}:{start + 1}: drc section has no closing 'end' (file truncated?)")
    rules: list[TechRule] = []
    variants = "*"
    for number, statement in _statements(lines[start + 1 : end], start + 2):
        text = statement.strip()
        if not text or text.startswith("#"):
            continue
        where = f"{path}:{number}"
        try:
            args, message = _tokens(text)
        except TechFileError as exc:
            raise TechFileError(f"{where}: {exc}") from None
        if not args:
            raise TechFileError(f"{where}: statement without keyword: {text!r}")
        keyword, args = args[0], args[1:]
        if keyword in DIRECTIVES:
            if keyword == "variants":
                variants = " ".join(args)
            elif keyword == "style" and "variants" in args:
                variants = "*"
            continue
        if keyword in SILENT_KEYWORDS:
            if message is not None or len(args) != SILENT_KEYWORDS[keyword]:
                raise TechFileError(f"{where}: cannot parse {keyword} statement: {text!r}")
            continue
        if keyword not in RULE_SYNTAX:
            raise TechFileError(f"{where}: unknown drc keyword {keyword!r}")
        if message is None:
            raise TechFileError(f"{where}: {keyword} rule without a message: {text!r}")
        index, least, most = RULE_SYNTAX[keyword]
        if not least <= len(args) <= most:
            raise TechFileError(
                f"{where}: {keyword} rule takes {least} to {most} arguments, has {len(args)}: {text!r}"
            )
        value = None
        if index is not None:
            try:
                value = int(args[index])
            except ValueError:
                raise TechFileError(
                    f"{where}: {keyword} value {args[index]!r} is not an integer"
                ) from None
        found = RULE_ID.search(message)
        rules.append(
            TechRule(
                keyword=keyword,
                value=value,
                message=message,
                rule_id=found.group(1).strip() if found else None,
                line=number,
                variants=variants,
            )
        )
    if not rules:
        raise TechFileError(f"{path}: drc section holds no rules")
    return rules


OUTPUT_CALL = re.compile(r"\.output\(")
OUTPUT_ARGS = re.compile(
    r"""\.output\(\s*(?P<q1>["'])(?P<id>.*?)(?P=q1)\s*,\s*(?P<q2>["'])(?P<msg>.*?)(?P=q2)\s*\)"""
)
MESSAGE_VALUE = re.compile(r":\s*(?P<num>[0-9]*\.?[0-9]+)\s*um(?P<sq>²|\^2)?\s*$")
NUMBER = re.compile(r"(?<![\w.])([0-9]*\.?[0-9]+)(?![\w.])")


def _um_to_nm(text: str, square: bool) -> int:
    try:
        um = Decimal(text)
    except InvalidOperation:
        raise TechFileError(f"not a number: {text!r}") from None
    nm = um * (Decimal(1_000_000) if square else Decimal(1000))
    if nm != nm.to_integral_value():
        raise TechFileError(f"{text} um is not a whole number of nm")
    return int(nm)


def parse_deck(path: str | Path) -> list[DeckRule]:
    """Every .output() check of a KLayout deck with its ID, message and the value its message states.

    A missing or empty file, an .output() call that is not two string literals, or a deck with no
    checks raises TechFileError.
    """
    path = Path(path)
    text = _read_text(path, "KLayout deck")
    rules: list[DeckRule] = []
    previous_end = 0
    for call in OUTPUT_CALL.finditer(text):
        line = text.count("\n", 0, call.start()) + 1
        line_start = text.rfind("\n", 0, call.start()) + 1
        if text[line_start : call.start()].lstrip().startswith("#"):
            continue
        found = OUTPUT_ARGS.match(text, call.start())
        if found is None:
            raise TechFileError(f"{path}:{line}: cannot parse .output() call")
        message = found.group("msg")
        value = None
        tail = MESSAGE_VALUE.search(message)
        if tail:
            value = _um_to_nm(tail.group("num"), tail.group("sq") is not None)
        code = "\n".join(
            ln for ln in text[previous_end : call.start()].splitlines() if not ln.lstrip().startswith("#")
        )
        previous_end = found.end()
        rules.append(DeckRule(found.group("id"), message, value, code, line))
    if not rules:
        raise TechFileError(f"{path}: no .output() checks")
    return rules


def _code_states(code: str, value_nm: int, square: bool) -> bool:
    """True if the check's code holds the value (in um) as a numeric literal."""
    for number in NUMBER.findall(code):
        try:
            if _um_to_nm(number, square) == value_nm:
                return True
        except TechFileError:
            continue
    return False


def _label(rule) -> str:
    return f"{rule.id!r} ({rule.context})"


def _compare(r, entries, needle: str, source: str, problems: list) -> list:
    """Find the entries of r's ID whose message holds `needle`; append a problem unless they state
    exactly one value equal to r.kit. Returns the matching entries when they agree, else []."""
    lines = [e for e in entries if e.rule_id == r.id]
    if not lines:
        problems.append(f"{_label(r)}: {source} prints no rule ID {r.id!r}")
        return []
    matching = [e for e in lines if needle in e.message]
    if not matching:
        problems.append(f"{_label(r)}: no line of {r.id!r} in {source} has the message {needle!r}")
        return []
    values = sorted({e.value for e in matching if e.value is not None})
    if not values:
        problems.append(f"{_label(r)}: the lines of {r.id!r} in {source} carry no value")
    elif len(values) > 1:
        where = ", ".join(f"line {e.line}: {e.value}" for e in matching)
        problems.append(f"{_label(r)}: message {needle!r} matches several values in {source} ({where})")
    elif values[0] != r.kit:
        problems.append(f"{_label(r)}: kit {r.kit} differs from {source}'s {values[0]} (line {matching[0].line})")
    else:
        return matching
    return []


def check_rules(rules, tech_path: str | Path | None = None, deck_path: str | Path | None = None) -> list[str]:
    """Problems of a loaded rule file against the Magic tech file and the KLayout deck.

    Each problem names the rule: an ID the file lacks, a message substring no line of that ID
    holds, several values among the matching lines, or a value that differs from `kit`.
    Paths default to the rule file's [kit] entries. An unreadable or garbled file raises
    TechFileError; it never gives an empty list.
    """
    problems: list[str] = []
    magic_rules = [r for r in rules if r.source == "magic"]
    deck_rules = [r for r in rules if r.source == "klayout"]
    if not magic_rules and not deck_rules:
        raise TechFileError(f"{rules.path}: no rules to check")
    if magic_rules:
        tech = [t for t in parse_drc(tech_path if tech_path is not None else rules.tech_path)
                if t.rule_id is not None]
        for r in magic_rules:
            _compare(r, tech, r.magic, "the tech file", problems)
    if deck_rules:
        deck = parse_deck(deck_path if deck_path is not None else rules.deck_path)
        for r in deck_rules:
            matching = _compare(r, deck, r.deck, "the KLayout deck", problems)
            for d in matching:
                if not _code_states(d.code, d.value, r.kind == "area"):
                    problems.append(
                        f"{_label(r)}: deck line {d.line} states {d.value} nm in its message "
                        "but not in its check"
                    )
    return problems
