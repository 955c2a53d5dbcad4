"""ngspice runs of the project's decks inside a command bench, on the sign-off's header and netlist."""

import os
import re
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# the kit's corner sections and their mismatch twins
MOS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
MISMATCH_SECTIONS = {
    "cornerMOSlv.lib": MOS,
    "cornerMOShv.lib": MOS,
    "cornerRES.lib": ("res_typ", "res_wcs", "res_bcs"),
    "cornerCAP.lib": ("cap_typ", "cap_wcs", "cap_bcs"),
    "cornerHBT.lib": ("hbt_typ", "hbt_wcs", "hbt_bcs"),
}


class RunError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set")
    return value


def kit_cells():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS


def with_params(body, **values):
    """The deck with the named .param lines set to new values; each name must be there once."""
    for name, value in values.items():
        pattern = rf"^\.param {name}=.*$"
        if len(re.findall(pattern, body, re.MULTILINE)) != 1:
            raise RunError(f"the deck has no single .param {name}")
        body = re.sub(pattern, f".param {name}={value}", body, flags=re.MULTILINE)
    return body


def write_deck(folder, name, body, includes):
    """The deck's title line, then the includes, then the rest with $ROOT filled in."""
    lines = [body.splitlines()[0]]
    lines += [f".include {path}" for path in includes]
    lines += body.replace("$ROOT", str(ROOT)).splitlines()[1:]
    path = Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    return path


def mismatch_header(header, folder, seed):
    """A copy of the sign-off header on the kit's mismatch sections, with its own seed.

    The plain header loads the corner sections only, which hold no mismatch, so every seed would
    give the same circuit.
    """
    text = Path(header).read_text()
    for library, sections in MISMATCH_SECTIONS.items():
        pattern = rf"^(\.lib\s+\S*{re.escape(library)}\s+)({'|'.join(sections)})\s*$"
        text, count = re.subn(pattern, r"\1\2_mismatch", text, flags=re.MULTILINE)
        if count != 1:
            raise RunError(f"the header loads {library} {count} times, once wanted")
    text, count = re.subn(r"^\.option seed=\d+\s*$", f".option seed={seed}", text, flags=re.MULTILINE)
    if count != 1:
        raise RunError("the header sets no single seed")
    path = Path(folder) / f"header_seed{seed}.spice"
    path.write_text(text)
    return path


# CPU seconds of each finished ngspice run by its deck's path; ngspice's own rusage gives elapsed time only
CPU_S = {}
_CPU_LOCK = threading.Lock()


def simulate(folder, deck, log):
    """Runs ngspice on a deck in its folder; any error or abort stops the bench."""
    folder = Path(folder)
    with open(folder / log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", Path(deck).name], cwd=folder, stdout=stream,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with _CPU_LOCK:
        CPU_S[str(folder / Path(deck).name)] = usage.ru_utime + usage.ru_stime
    text = (folder / log).read_text(errors="replace")
    failure = re.search(r"(timestep too small|simulation\(s\) aborted|cannot open|error:.*)", text, re.IGNORECASE)
    if process.returncode != 0 or failure:
        reason = failure.group(0) if failure else f"exit code {process.returncode}"
        raise RunError(f"ngspice stopped in {Path(deck).name}: {reason} (see {folder / log})")
    return text


def measured(text, name):
    """The last value printed as 'name = number' in an ngspice log."""
    values = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not values:
        raise RunError(f"{name} was not measured")
    try:
        return float(values[-1])
    except ValueError:
        raise RunError(f"{name} = {values[-1]!r} is not a number") from None
