import tomllib
from dataclasses import dataclass
from pathlib import Path


class ConfigError(Exception):
    pass


@dataclass
class Profile:
    name: str
    samples: int
    seed: int
    budget_devices: float | None


def load(path="vemta.toml"):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path}: no such configuration file")
    try:
        with path.open("rb") as handle:
            config = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from error
    for section in ("kit", "devices", "profile"):
        if section not in config:
            raise ConfigError(f"{path}: section [{section}] is missing")
    return config


def profile(config, name, seed=None):
    profiles = config["profile"]
    if name not in profiles:
        raise ConfigError(f"unknown profile '{name}', known: {', '.join(sorted(profiles))}")
    entry = profiles[name]
    samples = entry.get("samples")
    if not isinstance(samples, int) or samples < 2:
        raise ConfigError(f"profile '{name}': samples must be an integer of at least 2")
    if seed is not None and (not isinstance(seed, int) or seed < 0):
        raise ConfigError(f"seed must be a non-negative integer, not {seed!r}")
    return Profile(name, samples, int(entry["seed"]) if seed is None else seed, entry.get("budget_devices"))


RELEASE_ONE = ["devices", "fit", "inject", "report"]


def stages(config, name, known):
    # the stages that 'vemta run' takes in order; the release-1 chain unless the profile lists its own
    if name not in config["profile"]:
        raise ConfigError(f"unknown profile '{name}', known: {', '.join(sorted(config['profile']))}")
    chosen = config["profile"][name].get("stages", RELEASE_ONE)
    unknown = [stage for stage in chosen if stage not in known]
    if unknown or not chosen:
        raise ConfigError(f"profile '{name}': stages must be some of {', '.join(known)}, not {chosen}")
    order = [known.index(stage) for stage in chosen]
    if order != sorted(order):
        raise ConfigError(f"profile '{name}': stages {chosen} are out of order ({', '.join(known)})")
    return list(chosen)


@dataclass
class Corner:
    name: str
    process: str
    section: str
    vdd: float
    temperature: float
    header: str
    shipped: str | None
    valid_temperatures: tuple
    mismatch: str | None = None

    @property
    def extrapolated(self):
        low, high = self.valid_temperatures
        return not low <= self.temperature <= high

    def describe(self):
        return {"name": self.name, "process": self.process, "section": self.section, "vdd": self.vdd,
                "temperature": self.temperature, "extrapolated": self.extrapolated, "shipped": self.shipped,
                "header": self.header, "mismatch": self.mismatch}


def characterize_settings(config):
    if "characterize" not in config:
        raise ConfigError("section [characterize] is missing")
    return config["characterize"]


def corners(config):
    settings = characterize_settings(config)
    valid = settings.get("valid_temperatures")
    if not isinstance(valid, list) or len(valid) != 2 or not valid[0] < valid[1]:
        raise ConfigError("[characterize] valid_temperatures must be [lowest, highest] in C")
    entries = config.get("corners")
    if not entries:
        raise ConfigError("section [corners] is missing or empty")
    result = {}
    for name, entry in entries.items():
        missing = [key for key in ("process", "section", "vdd", "temperature", "header") if key not in entry]
        if missing:
            raise ConfigError(f"corner '{name}' lacks {', '.join(missing)}")
        vdd = float(entry["vdd"])
        if not 0 < vdd < 5:
            raise ConfigError(f"corner '{name}': vdd {vdd} V is not a supply of this kit")
        result[name] = Corner(name, entry["process"], entry["section"], vdd, float(entry["temperature"]),
                              entry["header"], entry.get("shipped"), (float(valid[0]), float(valid[1])),
                              entry.get("mismatch"))
    return result


def profile_selection(config, name, cells=None, corners=None, whole=False):
    """The profile's cells, corners and characterise budget, narrowed to the cells and corners asked for.

    A fragmented profile must be narrowed to both unless the whole of it is wanted (whole)."""
    chosen_cells, chosen_corners, budget = full_selection(config, name)
    for asked, known, what in ((cells, chosen_cells, "cell"), (corners, [corner.name for corner in chosen_corners], "corner")):
        unknown = [item for item in asked or [] if item not in known]
        if unknown:
            raise ConfigError(f"profile '{name}' has no {what} {', '.join(unknown)}")
    if cells:
        chosen_cells = [cell for cell in chosen_cells if cell in cells]
    if corners:
        chosen_corners = [corner for corner in chosen_corners if corner.name in corners]
    if config["profile"][name].get("fragments") and not (cells and corners) and not whole:
        raise ConfigError(f"profile '{name}' characterises a part of its library at a time: name it with --cells "
                          f"and --corners")
    return chosen_cells, chosen_corners, budget


def search_step(config, name, default):
    """Largest step (ns) of the profile's pass-or-fail searches."""
    value = config["profile"][name].get("search_step", default)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not 0 < value <= default:
        raise ConfigError(f"profile '{name}': search_step must be a number above 0 and at most {default:g} ns")
    return float(value)


def full_selection(config, name):
    entry = config["profile"].get(name)
    if entry is None:
        raise ConfigError(f"unknown profile '{name}', known: {', '.join(sorted(config['profile']))}")
    known_corners = corners(config)
    known_cells = characterize_settings(config).get("cells", [])
    selected_cells = entry.get("cells")
    selected_corners = entry.get("corners")
    if not selected_cells or not selected_corners:
        raise ConfigError(f"profile '{name}' names no cells or no corners to characterise")
    for cell in selected_cells:
        if cell not in known_cells:
            raise ConfigError(f"profile '{name}': cell {cell} is not in [characterize] cells")
    for corner in selected_corners:
        if corner not in known_corners:
            raise ConfigError(f"profile '{name}': corner {corner} is not in [corners]")
    return list(selected_cells), [known_corners[corner] for corner in selected_corners], entry.get("budget_characterize")


def proof_bounds(config):
    """The bound of the off-grid proof, a share of the direct run's value or a floor in ns, whichever is larger,
    and how much finer its searches are than the stage's."""
    entry = config.get("proof")
    if not isinstance(entry, dict):
        raise ConfigError("section [proof] is missing")
    found = {}
    for key in ("bound", "floor", "refine"):
        value = entry.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
            raise ConfigError(f"[proof] {key} must be a number above 0")
        found[key] = float(value)
    return found
