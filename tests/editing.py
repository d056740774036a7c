import re
import tomllib

from ibdomino.rules import to_nm

KEY = re.compile(r"\s*([A-Za-z0-9_.-]+)\s*=")


def stepped(value, nm):
    """A length moved by a number of nm, as the loader will print it."""
    return (to_nm(value) + nm) / 1000


def _lines(real):
    return real.read_text().splitlines(keepends=True)


def _written(real, folder, lines):
    path = folder / real.name
    path.write_text("".join(lines))
    return path


def _key(line):
    match = KEY.match(line)
    return match.group(1) if match else None


def _only(found, what):
    assert len(found) == 1, f"{what} is found {len(found)} times, not once"
    return found[0]


def _as_lines(text):
    return [] if text is None else [line + "\n" for line in text.split("\n")]


# RULE TABLE ROWS
def _row(lines, kind, name):
    """Line numbers of the header and the fields of the [[kind]] row called name."""
    found = []
    for start, line in enumerate(lines):
        if line.strip() != f"[[{kind}]]":
            continue
        end = start + 1
        while end < len(lines) and _key(lines[end]):
            end += 1
        fields = range(start + 1, end)
        if any(_key(lines[number]) == "name" and tomllib.loads(lines[number]) == {"name": name}
               for number in fields):
            found.append((start, fields))
    return _only(found, f"[[{kind}]] row {name}")


def _field(lines, kind, name, field):
    _, fields = _row(lines, kind, name)
    return _only([number for number in fields if _key(lines[number]) == field],
                 f"field {field} of [[{kind}]] row {name}")


def edited_field(real, folder, kind, name, field, text):
    """A copy with the line of one field of a row replaced by raw TOML text, or dropped when text is None."""
    lines = _lines(real)
    number = _field(lines, kind, name, field)
    lines[number:number + 1] = _as_lines(text)
    return _written(real, folder, lines)


def added_field(real, folder, kind, name, text):
    """A copy with raw TOML text added at the end of one row."""
    lines = _lines(real)
    _, fields = _row(lines, kind, name)
    lines[fields.stop:fields.stop] = _as_lines(text)
    return _written(real, folder, lines)


def edited_header(real, folder, kind, name, text):
    """A copy with the [[kind]] line above one row replaced by raw text."""
    lines = _lines(real)
    start, _ = _row(lines, kind, name)
    lines[start:start + 1] = _as_lines(text)
    return _written(real, folder, lines)


# TEMPLATE KEYS
def _key_line(lines, key):
    return _only([number for number, line in enumerate(lines) if _key(line) == key], f"key {key}")


def edited_key(real, folder, key, text):
    """A copy with the line of one key replaced by raw TOML text, or dropped when text is None."""
    lines = _lines(real)
    number = _key_line(lines, key)
    lines[number:number + 1] = _as_lines(text)
    return _written(real, folder, lines)


def added_key(real, folder, beside, text):
    """A copy with raw TOML text added below the line of the key beside, in the same table."""
    lines = _lines(real)
    number = _key_line(lines, beside) + 1
    lines[number:number] = _as_lines(text)
    return _written(real, folder, lines)


def edited_table(real, folder, key, text):
    """A copy with the [table] line above one key replaced by raw text."""
    lines = _lines(real)
    number = _key_line(lines, key)
    while not lines[number].lstrip().startswith("["):
        number -= 1
        assert number >= 0, f"key {key} is in no table"
    lines[number:number + 1] = _as_lines(text)
    return _written(real, folder, lines)
