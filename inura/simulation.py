"""Shared simulation settings and corners"""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

# Project files that hold the settings and the corners
PROJECT = Path(__file__).resolve().parents[1]
SETTINGS_FILE = PROJECT / "signoff" / "simulation.toml"
LIMITS_FILE = PROJECT / "signoff" / "adaptive_bias_driver.limits.toml"

# Corner library files of the kit, and the section for a corner that names none
LIBRARIES = (
    ("cornerMOSlv.lib", "mos", "process", None),
    ("cornerRES.lib", "res", "res", "typ"),
    ("cornerCAP.lib", "cap", "cap", "typ"),
)

# Cross corners of cornerMOSlv that the table does not name, for the
# characterisation step, with typical passives and the typical corner's
# supply and temperature
CROSS_PROCESSES = ("sf", "fs")

STEP_LINE = re.compile(r"^set\s+tran_step\s*=\s*(\S+)$")


class SettingsError(Exception):
    """A settings or corner file that can't be used"""


@dataclass(frozen=True)
class Settings:
    """The .option line and the .spiceinit lines that every deck runs with"""

    options: str = ""
    init: tuple[str, ...] = ()

    @property
    def tran_step(self) -> float:
        """The transient step that the init lines set, in seconds"""
        steps = [STEP_LINE.match(line.strip()) for line in self.init]
        found = [match.group(1) for match in steps if match]
        if len(found) != 1:
            raise SettingsError(f"the init lines set tran_step {len(found)} times, not once")
        try:
            step = float(found[0])
        except ValueError:
            raise SettingsError(f"tran_step {found[0]!r} is not a plain number of seconds") from None
        if not (math.isfinite(step) and step > 0):
            raise SettingsError(f"tran_step {found[0]} is not a positive time")
        return step

    def option(self, name: str) -> str | None:
        """The value of one NAME=VALUE option, or None where it is not set"""
        for word in self.options.split():
            key, _, value = word.partition("=")
            if key.lower() == name.lower():
                return value
        return None


@dataclass(frozen=True)
class Corner:
    """One corner of the specification table"""

    name: str
    libraries: tuple[tuple[str, str], ...]
    vdd: float
    temp: float

    def header(self, seed: int | None = None) -> str:
        """The model, temperature and supply lines of the corner, and with a
        seed the kit's mismatch sections and that seed"""
        suffix = "" if seed is None else "_mismatch"
        lines = [f".lib {library} {section}{suffix}" for library, section in self.libraries]
        if seed is not None:
            lines.append(f".option seed={seed:d}")
        lines.append(f".temp {self.temp:g}")
        lines.append(f".param vdd={self.vdd:g}")
        return "\n".join(lines)


def read_toml(path: Path) -> dict:
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise SettingsError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SettingsError(f"cannot parse {path}: {error}") from None


def load_settings(path: Path = SETTINGS_FILE) -> Settings:
    """The [spice] table of the shared settings file"""
    table = read_toml(path).get("spice")
    if not isinstance(table, dict):
        raise SettingsError(f"{path} has no [spice] table")
    options = table.get("options", "")
    init = table.get("init", [])
    if not isinstance(options, str) or not isinstance(init, list) or not all(isinstance(line, str) for line in init):
        raise SettingsError(f"{path}: [spice] options must be a string and init a list of strings")
    settings = Settings(options, tuple(init))

    # Check the step once, so that a garbled file fails before any run
    settings.tran_step
    return settings


def load_corners(path: Path = LIMITS_FILE) -> dict[str, Corner]:
    """The corners of the specification table, by name"""
    corners = {}
    for entry in read_toml(path).get("corner", []):
        try:
            name = entry["name"]
            libraries = []
            for library, prefix, key, default in LIBRARIES:
                value = entry.get(key, default)
                if value is None:
                    raise KeyError(key)
                libraries.append((library, f"{prefix}_{value}"))
            corners[name] = Corner(name, tuple(libraries), float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise SettingsError(f"{path}: a corner lacks a usable {error}") from None
    if not corners:
        raise SettingsError(f"{path} lists no corner")
    return corners


def characterisation_corners(path: Path = LIMITS_FILE) -> dict[str, Corner]:
    """The table's corners and the cross corners sf and fs, by name"""
    corners = load_corners(path)
    if "tt" not in corners:
        raise SettingsError(f"{path} has no tt corner to take the cross corners' supply from")
    typical = corners["tt"]
    for process in CROSS_PROCESSES:
        if process not in corners:
            libraries = [(LIBRARIES[0][0], f"mos_{process}")]
            libraries += [(library, f"{prefix}_{default}") for library, prefix, _, default in LIBRARIES[1:]]
            corners[process] = Corner(process, tuple(libraries), typical.vdd, typical.temp)
    return corners
