"""Deck rendering"""

import hashlib
from pathlib import Path
from string import Template

DECKS = Path(__file__).parent / "decks"


class DeckError(Exception):
    pass


def resolve_section(model_lib, section):
    """The .include and .param lines of one .lib section, with absolute paths."""
    model_lib = Path(model_lib)
    lines = model_lib.read_text().splitlines()
    out = []
    inside = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2 and words[1] == section:
            inside = True
            continue
        if keyword == ".endl" and inside:
            return out
        if not inside:
            continue
        if keyword == ".include":
            target = words[1].strip("\"'")
            out.append(f".include {(model_lib.parent / target).resolve()}")
        elif keyword == ".lib":
            raise DeckError(f"{model_lib}: nested .lib in section {section} is not resolved")
        elif keyword.startswith("."):
            out.append(line.strip())
    raise DeckError(f"{model_lib}: section {section} not found or not closed")


def model_lines(corner):
    return "\n".join(resolve_section(corner.model_lib, corner.section))


def options_line(options):
    # ngspice 45 evaluates the device models on two OpenMP threads unless num_threads says otherwise, whatever
    # OMP_NUM_THREADS holds; with every core busy the second thread made a chunk up to ten times slower
    return (f".option method={options.method} reltol={options.reltol:g} abstol={options.abstol:g} "
            f"num_threads=1")


def tran_line(options, tstop, tmax=None):
    return f".tran {options.tstep:.6g} {tstop:.12g} 0 {(tmax or options.tmax):.6g}"


def template(name):
    path = DECKS / name
    text = path.read_text()
    if not text.startswith("*"):
        raise DeckError(f"{path}: a deck template must begin with its title line")
    return Template(text)


def render(template_name, **fields):
    try:
        return template(template_name).substitute(**fields)
    except KeyError as error:
        raise DeckError(f"{template_name}: no value for ${error.args[0]}") from error


# templates whose decks make the library's numbers; the check decks (cross-check, timed paths) are left out,
# so that a new check deck does not make the committed release library stale
CHARACTERISATION_TEMPLATES = ("probe.sp",)


def templates_digest():
    digest = hashlib.sha256()
    for path in sorted(DECKS / name for name in CHARACTERISATION_TEMPLATES):
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def pwl(points):
    """PWL source text from (time, volts) pairs, times in seconds."""
    body = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return f"pwl({body})"
