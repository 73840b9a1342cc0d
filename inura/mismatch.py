"""Mismatch of VGB at no input"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from inura import block, driver, ngspice

# Mismatch of VGB at no input
MISMATCH_FILE = Path("libs.tech", "ngspice", "models", "sg13g2_moslv_mismatch.lib")
MISMATCH_PARAMETER = re.compile(r"^\.param\s+sg13g2_(lv_[np]mos)_(delvto|factuo)_mm\s*=\s*(\S+)\s*$", re.MULTILINE)
INSTANCE = re.compile(
    r"^X(\w+)\s+(?:\S+\s+){4}sg13_(lv_[np]mos)\s+w=([\d.]+)u\s+l=([\d.]+)u\s+ng=\d+\s+m=1\s*$", re.MULTILINE
)
SAMPLES = 40
FIRST_SEED = 1
# The formula and the samples agree within these ratios. With 40 samples the
# sample sigma has a spread near 11%, and the formula leaves out the resistors.
SIGMA_RATIO = (0.67, 1.5)


@dataclass(frozen=True)
class Term:
    """The share of one device or matched pair in the sigma of VGB"""

    name: str
    devices: int
    area_um2: float
    device_mv: float
    gain: float

    @property
    def vgb_mv(self) -> float:
        """The offset referred to VGB"""
        return math.sqrt(self.devices) * self.device_mv * abs(self.gain)


def kit_mismatch(pdk_root: Path) -> dict[tuple[str, str], float]:
    """The kit's mismatch parameters, delvto in V um and factuo in um"""
    path = pdk_root / ngspice.KIT / MISMATCH_FILE
    try:
        text = path.read_text()
    except OSError as error:
        raise driver.CharacterisationError(f"cannot read {path}: {error.strerror}") from None
    found = {(model, kind): float(value) for model, kind, value in MISMATCH_PARAMETER.findall(text)}
    wanted = [(model, kind) for model in ("lv_nmos", "lv_pmos") for kind in ("delvto", "factuo")]
    missing = [f"{model} {kind}" for model, kind in wanted if (model, kind) not in found]
    if missing:
        raise driver.CharacterisationError(f"{path} gives no mismatch parameter for {', '.join(missing)}")
    return found


def gate_areas(root: Path) -> dict[str, tuple[str, float]]:
    """Model and gate area in um2 of each transistor of the block's netlist and its leaf cells, by instance name"""
    areas = {}
    for name, model, width, length in INSTANCE.findall((root / block.BLOCK_NETLIST).read_text()):
        if name in areas:
            raise driver.CharacterisationError(f"{root / block.BLOCK_NETLIST} names two transistors X{name}")
        areas[name] = (model, float(width) * float(length))
    return areas


def sigma_terms(
    root: Path, pdk_root: Path, operating: dict[str, float]
) -> list[Term]:
    """The shares of the sigma of VGB at no input, from the kit's parameters and the DC gains at code 4.

    The detector pair counts its threshold and current-factor mismatch, with
    two units in parallel for each device. M2, the replica MREPLICA through
    the gain from node T, and the buffer count their threshold mismatch. The
    buffer's mirror is referred to its input pair by the ratio of their
    transconductances. The floor clamp is left out.
    """
    mismatch = kit_mismatch(pdk_root)
    areas = gate_areas(root)

    def device(names: tuple[str, ...]) -> tuple[str, float]:
        missing = [name for name in names if name not in areas]
        if missing:
            raise driver.CharacterisationError(f"the netlists hold no transistor {', '.join(missing)}")
        models = {areas[name][0] for name in names}
        if len(models) != 1:
            raise driver.CharacterisationError(f"{', '.join(names)} are not one device type")
        return models.pop(), sum(areas[name][1] for name in names)

    terms = []
    model, area = device(("M1A", "M1B"))
    threshold = mismatch[model, "delvto"] / math.sqrt(area) * 1e3
    factor = mismatch[model, "factuo"] / math.sqrt(area)
    overdrive = operating["detector_unit_current"] / operating["detector_unit_gm"]
    terms.append(Term("M1 and M1R, threshold", 2, area, threshold, operating["gain_gate"]))
    terms.append(Term("M1 and M1R, current factor", 2, area, factor * overdrive * 1e3, operating["gain_gate"]))
    for label, devices, names, gain in (
        ("M2", 1, ("M2",), operating["gain_b"]),
        ("MREPLICA", 1, ("MREPLICA",), operating["gain_t"]),
        ("MBUF1 and MBUF2", 2, ("MBUF1",), 1.0),
        ("MBUF3 and MBUF4", 2, ("MBUF3",), operating["buffer_mirror_gm"] / operating["buffer_pair_gm"]),
    ):
        model, area = device(names)
        terms.append(Term(label, devices, area, mismatch[model, "delvto"] / math.sqrt(area) * 1e3, gain))
    return terms


def combined_sigma(terms: list[Term]) -> float:
    """The sigma of VGB in mV from independent terms"""
    return math.sqrt(sum(term.vgb_mv**2 for term in terms))


def sample_deck(root: Path, network: str, seed: int) -> ngspice.Deck:
    """VGB at no input and code 4 for one mismatch sample at tt"""
    control = "op\nlet value = v(vgb)\necho vgb = $&value"
    return block.block_deck(
        f"characterise_sample_{seed}", f"mismatch sample {seed}", "tt", root, network, "* No input\nvport port 0 0",
        control, ("vgb",), seed=seed,
    )


def sample_sigma(values: list[float]) -> float:
    """The sample standard deviation"""
    if len(values) < 2:
        raise driver.CharacterisationError(f"a sigma needs two or more samples, not {len(values)}")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def check_sigma(formula_mv: float, samples_mv: float) -> float:
    """The ratio of the sampled sigma to the formula, which must lie within SIGMA_RATIO"""
    if not (math.isfinite(formula_mv) and math.isfinite(samples_mv)) or formula_mv <= 0:
        raise driver.CharacterisationError(f"sigmas of {formula_mv} and {samples_mv} mV can't be compared")
    ratio = samples_mv / formula_mv
    if not SIGMA_RATIO[0] <= ratio <= SIGMA_RATIO[1]:
        raise driver.CharacterisationError(
            f"the {SAMPLES} samples give a sigma of VGB of {samples_mv:.2f} mV against {formula_mv:.2f} mV "
            f"by formula, a ratio of {ratio:.2f} outside {SIGMA_RATIO[0]} to {SIGMA_RATIO[1]}"
        )
    return ratio
