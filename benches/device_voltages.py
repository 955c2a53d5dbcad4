#!/usr/bin/env python3
"""Largest terminal voltages of every MOS under the given instances, from a bench's netlist and raw file."""

import argparse
import fnmatch
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# kit MOS subcircuits, terminals d g s b
NMOS = {"sg13_lv_nmos", "sg13_hv_nmos"}
PMOS = {"sg13_lv_pmos", "sg13_hv_pmos"}
GROUNDS = {"0", "gnd"}


@dataclass(frozen=True)
class Device:
    path: str
    kind: str  # "n" or "p"
    drain: str
    gate: str
    source: str
    bulk: str


# netlist

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s\$|\s;|^\$|^;", line, maxsplit=1)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _words(line):
    # braces hold expressions that may contain spaces; they are parameter values here
    line = re.sub(r"\{[^}]*\}", "{}", line)
    line = re.sub(r"\s*=\s*", "=", line)
    return line.lower().split()


def read_netlist(path, root=None, seen=None):
    """Subcircuit definitions and top-level instances of a deck, following .include."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return {}, []
    seen.add(path.resolve())
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read netlist {path}: {error}") from None
    subcircuits, top = {}, []
    current = None
    for line in _logical_lines(text):
        words = _words(line)
        keyword = words[0]
        if keyword == ".include" or keyword == ".inc":
            name = line.split(None, 1)[1].strip().strip("'\"")
            if root is not None:
                name = name.replace("$ROOT", str(root)).replace("${ROOT}", str(root))
            included = Path(name) if Path(name).is_absolute() else path.parent / name
            inner_subcircuits, inner_top = read_netlist(included, root, seen)
            subcircuits.update(inner_subcircuits)
            (current["instances"] if current else top).extend(inner_top)
        elif keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = {"ports": ports, "instances": []}
            subcircuits[words[1]] = current
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise ValueError(f"{path}: instance without nodes and cell: {line!r}")
            instance = (keyword, nodes[:-1], nodes[-1])
            (current["instances"] if current else top).append(instance)
    return subcircuits, top


def flatten(subcircuits, top):
    """Every kit MOS reached from the top-level instances, with its terminals as ngspice names the nodes."""
    devices = []

    def walk(instances, prefix, mapping):
        for name, nodes, cell in instances:
            path = prefix + name
            nets = [mapping.get(node, node if not prefix or node in GROUNDS else prefix + node) for node in nodes]
            if cell in NMOS or cell in PMOS:
                if len(nets) != 4:
                    raise ValueError(f"{path}: a MOS needs four terminals, it has {len(nets)}")
                devices.append(Device(path, "n" if cell in NMOS else "p", *nets))
            elif cell in subcircuits:
                ports = subcircuits[cell]["ports"]
                if len(ports) != len(nets):
                    raise ValueError(f"{path}: {len(nets)} nodes for the {len(ports)} ports of {cell}")
                inner = dict(zip(ports, nets))
                walk(subcircuits[cell]["instances"], path + ".", inner)

    walk(top, "", {})
    return devices


def in_scope(path, scopes):
    return any(path == scope or path.startswith(scope + ".") or fnmatch.fnmatch(path, scope)
               or fnmatch.fnmatch(path, scope + ".*") for scope in scopes)


# raw file

def read_raw(path):
    """Time and node voltages of the first real plot of an ngspice raw file (binary or ascii)."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise ValueError(f"cannot read raw file {path}: {error}") from None
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise ValueError(f"{path}: the header ends before its data")
        line = data[position:end].decode("latin-1")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header["no. variables"])
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise ValueError(f"{path}: garbled variable line {fields!r}")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            binary = line.startswith("Binary:")
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()
    if "complex" in header.get("flags", "").lower():
        raise ValueError(f"{path}: complex data, a transient is wanted")
    points = int(header["no. points"])
    count = len(names)
    if binary:
        values = np.frombuffer(data, dtype="<f8", count=points * count, offset=position)
        if values.size != points * count:
            raise ValueError(f"{path}: {values.size} values, {points * count} expected")
        values = values.reshape(points, count)
    else:
        numbers = data[position:].decode("latin-1").split()
        rows = []
        index = 0
        for _ in range(points):
            rows.append([float(number) for number in numbers[index + 1:index + 1 + count]])
            index += 1 + count
        values = np.array(rows)
        if values.shape != (points, count):
            raise ValueError(f"{path}: garbled ascii data")
    if names[0] != "time":
        raise ValueError(f"{path}: the first variable is {names[0]}, not time")
    waves = {}
    for column, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        waves[match.group(1) if match else name] = values[:, column]
    return waves["time"], waves


# figures

def extremes(devices, time, waves, start=0.0, stop=None):
    """Largest |Vgs|, |Vgd| or |Vds| and largest junction forward bias, each with where and when."""
    window = time >= start
    if stop is not None:
        window &= time <= stop
    if not window.any():
        raise ValueError("no time point lies in the window")
    zero = np.zeros(int(window.sum()))

    def node(name):
        if name in GROUNDS:
            return zero
        if name not in waves:
            raise ValueError(f"node {name} is not in the raw file: save it")
        return waves[name][window]

    stress = (-1.0, "", "", 0.0)
    junction = (-np.inf, "", "", 0.0)
    times = time[window]
    for device in devices:
        drain, gate, source, bulk = (node(name) for name in (device.drain, device.gate, device.source, device.bulk))
        for label, wave in (("vgs", gate - source), ("vgd", gate - drain), ("vds", drain - source)):
            index = int(np.argmax(np.abs(wave)))
            if abs(wave[index]) > stress[0]:
                stress = (float(abs(wave[index])), device.path, label, float(times[index]))
        sign = 1.0 if device.kind == "n" else -1.0
        for label, wave in (("drain junction", sign * (bulk - drain)), ("source junction", sign * (bulk - source))):
            index = int(np.argmax(wave))
            if wave[index] > junction[0]:
                junction = (float(wave[index]), device.path, label, float(times[index]))
    return stress, junction


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--scope", action="append", required=True, help="instance path or pattern, repeatable")
    parser.add_argument("--from", dest="start", type=float, default=0.0, help="start of the window, s")
    parser.add_argument("--to", dest="stop", type=float, default=None, help="end of the window, s")
    parser.add_argument("--raw", default="stress.raw")
    parser.add_argument("--netlist", default="run.sp")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(arguments)

    folder = Path(options.folder)
    root = os.environ.get("ROOT", str(Path(__file__).resolve().parent.parent))
    try:
        subcircuits, top = read_netlist(folder / options.netlist, root)
        scopes = [scope.lower() for scope in options.scope]
        devices = [device for device in flatten(subcircuits, top) if in_scope(device.path, scopes)]
        if not devices:
            raise ValueError(f"no MOS lies under {', '.join(scopes)}")
        time, waves = read_raw(folder / options.raw)
        stress, junction = extremes(devices, time, waves, options.start, options.stop)
    except (ValueError, KeyError) as error:
        sys.exit(f"device_voltages: {error}")
    print(f"devices checked: {len(devices)}")
    print(f"largest terminal voltage: {stress[2]} of {stress[1]}, {stress[0]:.4f} V at {stress[3] * 1e9:.2f} ns")
    print(f"largest forward bias: {junction[2]} of {junction[1]}, {junction[0]:.4f} V at {junction[3] * 1e9:.2f} ns")
    print(f"stress_v = {stress[0]:.4f}")
    print(f"junction_v = {junction[0]:.4f}")


if __name__ == "__main__":
    main()
