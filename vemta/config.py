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
