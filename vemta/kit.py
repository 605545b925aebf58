import os
import re
import shutil
from pathlib import Path


class KitError(Exception):
    pass


class Kit:
    def __init__(self, config):
        settings = config["kit"]
        self.name = settings["name"]
        if not os.environ.get("PDK_ROOT"):
            raise KitError("PDK_ROOT is not set; it must name the folder that holds the kits")
        self.root = Path(os.environ["PDK_ROOT"]) / self.name
        if not self.root.is_dir():
            raise KitError(f"kit '{self.name}' not found under PDK_ROOT ({self.root})")
        self.models = self.root / settings["models"]
        self.spiceinit = self.root / settings["spiceinit"]
        for path in (self.models, self.spiceinit):
            if not path.is_file():
                raise KitError(f"kit '{self.name}' lacks {path.relative_to(self.root)}")
        self.nominal = settings["nominal"]
        self.mismatch = settings["mismatch"]
        self.sections = library_sections(self.models)
        for section in (self.nominal, self.mismatch):
            self.check_section(section)

    def check_section(self, section):
        if section not in self.sections:
            known = ", ".join(sorted(self.sections))
            raise KitError(f"{self.models.name} has no section '{section}' (it has {known})")

    def library_line(self, section):
        self.check_section(section)
        return f".lib {self.models} {section}"

    def prepare(self, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(self.spiceinit, folder / ".spiceinit")

    def environment(self):
        environment = dict(os.environ)
        environment["PDK"] = self.name
        environment["PDK_ROOT"] = str(self.root.parent)
        return environment

    def describe(self, deck_text):
        lines = []
        for path, section in loaded_sections(deck_text):
            includes = self.sections.get(section, [])
            lines.append(f"{Path(path).name} {section}" + (f" (includes {', '.join(includes)})" if includes else ""))
        return lines


def library_sections(path):
    sections = {}
    current = None
    for line in Path(path).read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            current = words[1]
            sections[current] = []
        elif keyword == ".endl":
            current = None
        elif keyword == ".include" and current is not None and len(words) > 1:
            sections[current].append(words[1].strip("'\""))
    return sections


def loaded_sections(deck_text):
    return re.findall(r"^\s*\.lib\s+(\S+)\s+(\S+)\s*$", deck_text, re.MULTILINE | re.IGNORECASE)
