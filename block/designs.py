import glob
import os
import re
from dataclasses import dataclass

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
PLATFORM = "anvek"
DEFAULT = "comparator"
SETTING = re.compile(r"^\s*(?:export\s+)?(\w+)\s*[:?]?=\s*(.*?)\s*$")
REQUIRED = ("DESIGN_NAME", "DESIGN_NICKNAME", "REFERENCE", "VERILOG_FILES")


@dataclass(frozen=True)
class Design:
    name: str
    top: str
    nickname: str
    reference: str
    sources: tuple

    @property
    def folder(self):
        return os.path.join("block", self.name)

    @property
    def build(self):
        return os.path.join("build", "block", self.name)

    @property
    def logs(self):
        return os.path.join(self.build, "work", "logs", PLATFORM, self.nickname, "base")

    def rtl(self):
        """The sources that Icarus takes beside the routed netlist: all but the one of the top."""
        top = re.compile(rf"^\s*module\s+{re.escape(self.top)}\b", re.M)
        rtl = []
        for source in self.sources:
            with open(os.path.join(ROOT, source)) as stream:
                if not top.search(stream.read()):
                    rtl.append(source)
        return rtl


def read(name):
    """The design under block/NAME, from its config.mk; a missing file or setting raises ValueError."""
    folder = os.path.join("block", name)
    path = os.path.join(ROOT, folder, "config.mk")
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError:
        raise ValueError(f"no design {name}: no {folder}/config.mk") from None
    settings = {}
    for line in text.splitlines():
        if match := SETTING.match(line):
            settings[match.group(1)] = match.group(2)
    missing = [key for key in REQUIRED if not settings.get(key)]
    if missing:
        raise ValueError(f"{folder}/config.mk gives no {', '.join(missing)}")
    sources = []
    for word in settings["VERILOG_FILES"].split():
        source = word.replace("$(DESIGN_DIR)", folder)
        if "$" in source:
            raise ValueError(f"{folder}/config.mk: VERILOG_FILES names {word}; only $(DESIGN_DIR) is read")
        sources.append(os.path.normpath(source))
    return Design(name, settings["DESIGN_NAME"], settings["DESIGN_NICKNAME"], settings["REFERENCE"],
                  tuple(sources))


def names():
    """Every folder under block/ with a config.mk, the platform's aside; the default design first."""
    found = {os.path.basename(os.path.dirname(path)) for path in glob.glob(os.path.join(ROOT, "block", "*", "config.mk"))}
    return sorted(found - {"platform"}, key=lambda name: (name != DEFAULT, name))


def every():
    return [read(name) for name in names()]
