"""Device sizes in xschem schematics"""

import re
from collections.abc import Iterable
from pathlib import Path

# An instance line and one attribute of it
INSTANCE = re.compile(r"^C \{[^}]*\} [-\d. ]+ \{(?P<attributes>[^}]*)\}\s*$")
NAME = re.compile(r"(?:^|\s)name=(\S+)")

# Values as the schematics write them: 8u for a transistor, 84.346e-6 or 1.826e-05 for a resistor or capacitor
MICRONS = re.compile(r"^(?P<number>\d+(?:\.\d+)?)u$")
EXPONENT = re.compile(r"^\d+(?:\.\d+)?e-\d+$")

# Sizes are written to 1 nm
DECIMALS = 3


class SchematicError(Exception):
    """A schematic that can't give or take a size"""


def read_text(path: Path) -> list[str]:
    """The schematic's lines, failing on a missing file"""
    try:
        return Path(path).read_text().splitlines(keepends=True)
    except OSError as error:
        raise SchematicError(f"cannot read {path}: {error.strerror}") from None


def find(lines: list[str], path: Path, instance: str) -> int:
    """The index of the one line that places INSTANCE"""
    found = []
    for index, line in enumerate(lines):
        match = INSTANCE.match(line)
        if match:
            names = NAME.findall(match["attributes"])
            if names == [instance]:
                found.append(index)
    if len(found) != 1:
        raise SchematicError(f"{path} places {instance} {len(found)} times, not once")
    return found[0]


def attribute(line: str, path: Path, instance: str, parameter: str) -> tuple[re.Match, str]:
    """The match of PARAMETER's value on an instance line, and the value's text"""
    matches = list(re.finditer(rf"(?:(?<=\s)|(?<=\{{)){re.escape(parameter)}=(\S+?)(?=[\s}}])", line))
    if len(matches) != 1:
        raise SchematicError(f"{path}: {instance} gives {parameter} {len(matches)} times, not once")
    return matches[0], matches[0].group(1)


def value_of(text: str, path: Path, instance: str, parameter: str) -> float:
    """A size in metres from its text"""
    match = MICRONS.match(text)
    if match:
        return float(match["number"]) * 1e-6
    if EXPONENT.match(text):
        return float(text)
    raise SchematicError(f"{path}: {instance} has {parameter}={text}, not a size in um such as 8u or 84.346e-6")


def read_sizes(path: Path, keys: Iterable[tuple[str, str]]) -> dict[tuple[str, str], float]:
    """The sizes in metres of (instance, parameter) pairs"""
    lines = read_text(path)
    sizes = {}
    for instance, parameter in keys:
        _, text = attribute(lines[find(lines, path, instance)], path, instance, parameter)
        sizes[instance, parameter] = value_of(text, path, instance, parameter)
    return sizes


def write_sizes(path: Path, sizes: dict[tuple[str, str], float]) -> None:
    """Write sizes in metres into the schematic, each in the form its value had, rounded to 1 nm"""
    lines = read_text(path)
    for (instance, parameter), size in sizes.items():
        if not size > 0:
            raise SchematicError(f"{path}: {instance} can't take {parameter} = {size!r} m")
        index = find(lines, path, instance)
        match, text = attribute(lines[index], path, instance, parameter)
        value_of(text, path, instance, parameter)
        number = f"{size * 1e6:.{DECIMALS}f}"
        written = f"{number}u" if MICRONS.match(text) else f"{number}e-6"
        line = lines[index]
        lines[index] = line[: match.start(1)] + written + line[match.end(1) :]
    Path(path).write_text("".join(lines))
