import argparse
import os
import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

from jotal import tech as rule_table

ROOT = Path(__file__).resolve().parent.parent.parent
OWN_DECK = ROOT / "tech" / "jotal_extra.drc"

# Position of the distance (or area) among the words before the message.
MAGIC_DISTANCE = {"width": 2, "area": 2, "spacing": 3, "surround": 3, "overhang": 3, "extend": 3}

# Where each cifoutput claim is read in the first output style:
# (layer named by the row, block header, step words, numbers read after them).
# The NPC grow is the first one only, because a later grow/shrink pair just closes notches.
CIF_CLAIMS = {
    "licon.15": ("NPC", "layer NPC pc", "grow", 1),
    "licon.13": ("NPC", "templayer diffcutarea", "grow", 1),
    "npc.1": ("NPC", "layer NPC pc", "bridge", 2),
    "nsd.5a": ("NSDM", "templayer baseNSDM", "bloat-or allnactivenontap *", 1),
    "nsd.1": ("NSDM", "templayer extendNSDM", "bridge", 2),
}
CIF_FIRST_ONLY = {"licon.15", "licon.13"}
CIF_NEEDS = {"licon.13": ("layer NPC pc", "and-not diffcutarea")}

OUTPUT = re.compile(r"""\.output\(\s*(["'])(.*?)\1""")
LIMIT = re.compile(r"^\s*([A-Z0-9_]+)\s*=\s*([0-9.]+)\s*#\s*([a-z][a-z0-9]*\.\w+)")
CONSTANT = re.compile(r"^\s*([A-Z][A-Z0-9_]*)\s*=\s*([0-9.]+)")
NUMBER = re.compile(r"(?<![\w.])\d+(?:\.\d+)?(?![\w.])")
RANGE = re.compile(r"\d+(?:\.\d+)?\s*\.\.\s*(\d+(?:\.\d+)?)")
MESSAGE_LIMIT = re.compile(r":\s*(\d+(?:\.\d+)?)\s*um")
OUTPUT_NAME = re.compile(r"^[A-Za-z0-9_./]+$")


class RuleSourceError(Exception):
    pass


# READING

def _read(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or str(error)
        raise RuleSourceError(f"{path}: cannot read the {what} ({reason})") from None


def _logical_lines(lines, first):
    """Lines with backslash continuations joined, each with the number of its first line."""
    pending, start = "", None
    for number, line in enumerate(lines, first):
        if start is None:
            start = number
        stripped = line.rstrip()
        if stripped.endswith("\\"):
            pending += stripped[:-1] + " "
            continue
        yield start, pending + stripped
        pending, start = "", None
    if start is not None:
        yield start, pending


def _section(lines, name, path):
    for index, line in enumerate(lines):
        if line.strip() == name:
            for end in range(index + 1, len(lines)):
                if lines[end].strip() == "end":
                    return index + 2, lines[index + 1:end]
            raise RuleSourceError(f"{path}: the {name} section has no end")
    raise RuleSourceError(f"{path}: no {name} section")


def _to_nm(text, area):
    """A number in um (or um2) as whole nm (or nm2), or None when it is off the grid or garbled."""
    try:
        value = Decimal(text) * (10**6 if area else 10**3)
    except InvalidOperation:
        return None
    return int(value) if value == value.to_integral_value() else None


def _show(value, area):
    if value is None:
        return "?"
    return f"{value / 1e6:.4f}" if area else f"{value / 1e3:.3f}"


def _tags(message):
    """Rule tags of a message. A sum such as (licon.9 + psdm.5a) stays one tag, because it
    names a derived distance with its own number, not the rule on its own."""
    tags = set()
    for group in re.findall(r"\(([^()]*)\)", message):
        tags.update(" ".join(item.split()) for item in group.split(",") if item.strip())
    return tags


class MagicTech:
    def __init__(self, path):
        lines = _read(path, "Magic tech file").splitlines()

        first, drc = _section(lines, "drc", path)
        self.statements = []
        for number, text in _logical_lines(drc, first):
            body = text.strip()
            if not body or body.startswith("#"):
                continue
            quoted = re.search(r'"([^"]*)"', body)
            if quoted:
                words = body[:quoted.start()].split()
                self.statements.append((number, words, quoted.group(1)))

        first, cif = _section(lines, "cifoutput", path)
        self.style, self.blocks = None, []
        for number, text in _logical_lines(cif, first):
            words = text.split("#", 1)[0].split()
            if not words:
                continue
            if words[0] == "style":
                if self.style is not None:
                    break
                self.style = " ".join(words[1:])
            elif words[0] in ("layer", "templayer"):
                self.blocks.append((words, []))
            elif self.blocks:
                self.blocks[-1][1].append((number, words))
        if self.style is None:
            raise RuleSourceError(f"{path}: the cifoutput section has no style")

    def find(self, message):
        return [(number, words) for number, words, text in self.statements if text == message]

    def block(self, header):
        """Steps of the one block whose header starts with these words, or None."""
        words = header.split()
        found = [steps for head, steps in self.blocks if head[:len(words)] == words]
        return found[0] if len(found) == 1 else None

    def tagged(self, tag):
        return [(number, text) for number, _, text in self.statements if tag in _tags(text)]


class Deck:
    def __init__(self, path, what):
        self.outputs = {}
        self.limits = []
        self.loose = []
        for number, line in enumerate(_read(path, what).splitlines(), 1):
            if line.lstrip().startswith("#"):
                continue
            for match in OUTPUT.finditer(line):
                self.outputs.setdefault(match.group(2), []).append((number, line, match.start()))
            limit = LIMIT.match(line)
            if limit:
                self.limits.append((number, limit.group(1), limit.group(2), limit.group(3)))
            elif CONSTANT.match(line):
                self.loose.append((number, CONSTANT.match(line).group(1)))


NESTED = re.compile(r"\([^()]*\)")


def _call_limit(line, start):
    """The limit of one output line: the number in the call just before .output, else the message."""
    if start > 0 and line[start - 1] == ")":
        depth = 0
        for index in range(start - 1, -1, -1):
            depth += {")": 1, "(": -1}.get(line[index], 0)
            if depth == 0:
                arguments = RANGE.sub(r"\1", line[index + 1:start - 1])
                # A nested call selects shapes (width == 0.15); its numbers are no limit.
                while NESTED.search(arguments):
                    arguments = NESTED.sub(" ", arguments)
                numbers = NUMBER.findall(arguments)
                if len(numbers) == 1:
                    return numbers[0]
                if len(numbers) > 1:
                    return None
                break
    message = re.match(r"""\.output\(\s*(["']).*?\1\s*,\s*(["'])(.*?)\2""", line[start:])
    if message:
        found = MESSAGE_LIMIT.findall(message.group(3))
        if found:
            return found[-1]
    return None


# PLACES

def _magic_place(text, where):
    text = text.strip()
    if match := re.fullmatch(r'drc\s+"([^"]+)"', text):
        return ("drc", match.group(1))
    if match := re.fullmatch(r"cifoutput\s+([A-Za-z0-9_]+)\s*:\s*(\S.*)", text):
        return ("cifoutput", match.group(1))
    if re.fullmatch(r"none\s*:\s*\S.*", text):
        return ("none", None)
    raise RuleSourceError(f"{where}: magic place '{text}' is not drc \"MESSAGE\", cifoutput LAYER: ... or none: reason")


def _deck_place(text, where, engine, bare_none=False):
    text = text.strip()
    if re.fullmatch(r"none\s*:\s*\S.*", text) or (bare_none and text == "none"):
        return ("none", None)
    if OUTPUT_NAME.fullmatch(text) and text != "none":
        return ("output", text)
    raise RuleSourceError(f"{where}: {engine} place '{text}' is not an output name or none: reason")


# ENGINES

def _check_magic(rule, place, magic, area):
    kind, key = place
    if kind == "none":
        hits = magic.tagged(rule.name)
        if hits:
            return "tagged", f"magic line {hits[0][0]} is tagged ({rule.name}) although the row says none"
        return "none", None

    if kind == "cifoutput":
        claim = CIF_CLAIMS.get(rule.name)
        if claim is None or claim[0] != key:
            return "?", f"no known cifoutput step for {rule.name} on layer {key}"
        _, header, step, count = claim
        needs = CIF_NEEDS.get(rule.name)
        if needs and not any(" ".join(words) == needs[1] for _, words in magic.block(needs[0]) or []):
            return "?", f"magic style {magic.style} has no '{needs[1]}' in one '{needs[0]}' block"
        steps = magic.block(header)
        if steps is None:
            return "?", f"magic style {magic.style} has no single block '{header}'"
        prefix = step.split()
        values = []
        for number, words in steps:
            if words[:len(prefix)] != prefix:
                continue
            found = words[len(prefix):len(prefix) + count]
            if len(found) < count or not all(word.isdigit() for word in found):
                return "?", f"magic line {number} '{' '.join(words)}' has no number to read"
            values += [int(word) for word in found]
            if rule.name in CIF_FIRST_ONLY:
                break
        if not values:
            return "?", f"magic block '{header}' has no '{step}' step"
        return _agree(rule, values, area, "magic")

    statements = magic.find(key)
    if not statements:
        return "missing", f"magic has no drc message \"{key}\""
    if rule.value is None:
        return "present", None
    values = []
    for number, words in statements:
        position = MAGIC_DISTANCE.get(words[0])
        if position is None or len(words) <= position or not words[position].isdigit():
            return "?", f"magic line {number} ({words[0]}) carries no distance to read"
        values.append(int(words[position]))
    return _agree(rule, values, area, "magic")


def _check_klayout(rule, place, deck, area):
    kind, key = place
    if kind == "none":
        if rule.name in deck.outputs:
            number = deck.outputs[rule.name][0][0]
            return "present", f"kit deck line {number} has output {rule.name} although the row says none"
        return "none", None

    lines = deck.outputs.get(key)
    if not lines:
        return "missing", f"kit deck has no output {key}"
    if rule.value is None:
        return "present", None
    values = []
    for number, line, start in lines:
        text = _call_limit(line, start)
        value = _to_nm(text, area) if text else None
        if value is None:
            return "?", f"kit deck line {number} ({key}) has no limit to read"
        values.append(value)
    return _agree(rule, values, area, "kit deck")


def _check_own(rule, place, deck, area):
    kind, key = place
    problems = []
    values = []
    for number, constant, text, tag in deck.limits:
        if tag != rule.name:
            continue
        value = _to_nm(text, area)
        if rule.value is None:
            problems.append(f"own deck line {number} gives {constant} = {text} for a rule with no number")
        elif value is None:
            problems.append(f"own deck line {number} limit {constant} = {text} cannot be read")
        else:
            values.append(value)
            if value != rule.value:
                problems.append(f"own deck {constant} = {text} at line {number}")

    shown = "/".join(_show(value, area) for value in sorted(set(values)))
    if kind == "none":
        if rule.name in deck.outputs:
            problems.append(f"own deck has output {rule.name} although the row says none")
        shown = shown or "none"
    elif key not in deck.outputs:
        problems.append(f"own deck has no output {key}")
        shown = "missing"
    elif rule.value is None:
        shown = "present"
    elif not values and not problems:
        problems.append(f"own deck has no limit line for {rule.name}")
        shown = "?"
    return shown, "; ".join(problems) or None


def _agree(rule, values, area, engine):
    shown = "/".join(_show(value, area) for value in sorted(set(values)))
    if any(value != rule.value for value in values):
        return shown, f"{engine} has {shown}"
    return shown, None


# COMPARISON

def compare(table_path=None, magic_path=None, klayout_path=None, own_path=None):
    table_path = table_path or rule_table.TABLE
    try:
        table = rule_table.load(table_path)
    except rule_table.TableError as error:
        raise RuleSourceError(str(error)) from None

    places = {}
    for name, rule in table.rules.items():
        where = f"{table_path}: rule {name}"
        places[name] = (_magic_place(rule.magic, where),
                        _deck_place(rule.klayout, where, "klayout"),
                        _deck_place(rule.own, where, "own", bare_none=True))

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / table.kit / "libs.tech"
    magic = MagicTech(magic_path or kit / "magic" / f"{table.kit}.tech")
    deck = Deck(klayout_path or kit / "klayout" / "drc" / f"{table.kit}_mr.drc", "kit KLayout deck")
    own = Deck(own_path or OWN_DECK, "own KLayout deck")

    results = []
    for name, rule in table.rules.items():
        area = name in rule_table.AREA_RULES
        magic_place, klayout_place, own_place = places[name]
        checks = (("magic", _check_magic(rule, magic_place, magic, area)),
                  ("klayout", _check_klayout(rule, klayout_place, deck, area)),
                  ("own", _check_own(rule, own_place, own, area)))
        problems = [problem for _, (_, problem) in checks if problem]
        table_value = "rule" if rule.value is None else _show(rule.value, area)
        columns = "  ".join(f"{engine} {shown:<8}" for engine, (shown, _) in checks)
        results.append((name, not problems, f"{table_value:<7} {columns}  {'; '.join(problems) or 'ok'}"))

    # Limits of our own deck that no row covers
    for number, constant, text, tag in own.limits:
        if tag not in table.rules:
            results.append((tag, False, f"own deck line {number} {constant} = {text} names no rule of the table"))
    for number, constant in own.loose:
        results.append((constant, False, f"own deck line {number} {constant} names no rule after '#'"))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the rule table with the Magic tech file and the KLayout decks")
    parser.add_argument("--table", default=str(rule_table.TABLE))
    parser.add_argument("--magic", help="default: $PDK_ROOT/<kit>/libs.tech/magic/<kit>.tech")
    parser.add_argument("--klayout", help="default: $PDK_ROOT/<kit>/libs.tech/klayout/drc/<kit>_mr.drc")
    parser.add_argument("--own", default=str(OWN_DECK))
    args = parser.parse_args(argv)
    try:
        results = compare(args.table, args.magic, args.klayout, args.own)
    except RuleSourceError as error:
        print(f"rule_sources: {error}", file=sys.stderr)
        return 2

    for name, ok, text in results:
        print(f"{name:<10} {text}")
    failed = [name for name, ok, _ in results if not ok]
    if failed:
        print(f"rule_sources: {len(failed)} of {len(results)} disagree: {', '.join(failed)}")
        return 1
    print(f"rule_sources: all {len(results)} rules agree")
    return 0


if __name__ == "__main__":
    sys.exit(main())
