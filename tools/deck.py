"""Compose and run the project's ngspice decks for command benches."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
                   r"^Undefined parameter|^Too (few|many) parameters for subcircuit", re.M)


class DeckError(RuntimeError):
    pass


def environment(name):
    """A variable that signoff sets for a command bench."""
    value = os.environ.get(name)
    if not value:
        raise DeckError(f"{name} is not set; run this bench through signoff")
    return value


def inline(path, seen=()):
    """The deck's lines with every project .include replaced by the file's own lines."""
    path = Path(path).resolve()
    if path in seen:
        raise DeckError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?\s*$", line, re.I)
        if match:
            target = (path.parent / match[1]).resolve()
            if not target.is_file():
                raise DeckError(f"{path}: included file {match[1]} is missing")
            lines += inline(target, seen + (path,))
        else:
            lines.append(line)
    return lines


def compose(deck, header, netlist, params=None):
    """A runnable deck: title, the corner's header, the cells, the kit's cells, then the deck's body."""
    lines = inline(deck)
    title, body = lines[0], lines[1:]
    text = "\n".join(body).replace("$ROOT", str(ROOT))
    for name, value in (params or {}).items():
        text, count = re.subn(rf"(?m)^(\.param\b.*\b{name}\s*=\s*)(\S+)", rf"\g<1>{value}", text)
        if count != 1:
            raise DeckError(f"{deck}: parameter {name} is set {count} times, expected once")
    return "\n".join([title, f".include {header}", f".include {netlist}", f".include {KIT_CELLS}", text]) + "\n"


def spiceinit(folder):
    """Start-up lines that load the kit's compact models, where the caller has set none."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    models = sorted(Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not models:
        raise DeckError("no compiled kit models found")
    Path(folder, ".spiceinit").write_text("".join(f"osdi {model}\n" for model in models))


def localise(text, folder):
    """The deck with each d_cosim image copied into the folder and named from there.

    ngspice lowers the case of a model's parameters, so an absolute path with capitals fails.
    """
    for image in sorted(set(re.findall(r'sim_args=\["([^"]+)"\]', text))):
        source = Path(image)
        if not source.is_file():
            raise DeckError(f"d_cosim image {image} is missing; run make first")
        shutil.copy(source, Path(folder, source.name))
        text = text.replace(f'sim_args=["{image}"]', f'sim_args=["./{source.name}"]')
    return text


def run(text, folder, name, minutes):
    """Run one deck in the folder; any ngspice error or a time-out raises DeckError."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(localise(text, folder))
    spiceinit(folder)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise DeckError(f"{name}: ngspice ran past {minutes} minutes") from None
    log.write_text(result.stdout + result.stderr)
    found = ERROR.search(result.stdout + result.stderr)
    if result.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit code {result.returncode}"
        raise DeckError(f"{name}: ngspice failed ({reason}); see {log}")
    return result.stdout
