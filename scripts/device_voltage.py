#!/usr/bin/env python3
# ============================================================================
# device_voltage.py    largest terminal voltages of every MOS device
# ============================================================================

import os
import re
import sys

import numpy as np

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_01v8$")
GROUND = {"0", "gnd"}
PERIOD = 78.125e-9
SKIP_CYCLES = 8     # the first cycles start from an operating point with empty boot capacitors


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def parse_netlist(texts):
    """Subcircuit definitions and top-level instance lines of the given decks."""
    subcircuits, top, current = {}, [], None
    in_control = False
    for text in texts:
        for line in logical_lines(text):
            word = line.split()[0]
            if word == ".control":
                in_control = True
            elif word == ".endc":
                in_control = False
            elif in_control:
                continue
            elif word == ".subckt":
                tokens = line.split()
                ports = [token for token in tokens[2:] if "=" not in token]
                current = subcircuits[tokens[1]] = {"ports": ports, "body": []}
            elif word == ".ends":
                if current is None:
                    raise ValueError(".ends without .subckt")
                current = None
            elif word.startswith("x"):
                (current["body"] if current else top).append(line)
    if current is not None:
        raise ValueError("a .subckt is not closed")
    return subcircuits, top


def instance_parts(line):
    """Name, nets and cell of an X line; the cell is the last word before any k=v."""
    tokens = line.replace("=", " = ").split()
    words = []
    for index, token in enumerate(tokens):
        if token == "=" or (index + 1 < len(tokens) and tokens[index + 1] == "="):
            break
        words.append(token)
    if len(words) < 3:
        raise ValueError(f"instance line has no nets: {line}")
    return words[0], words[1:-1], words[-1]


def mos_devices(subcircuits, top):
    """(path, drain, gate, source) of every 1.8 V MOS device, nets as ngspice names them."""
    devices = []

    def expand(lines, prefix, mapping):
        for line in lines:
            name, nets, cell = instance_parts(line)

            def net(local):
                if local in GROUND:
                    return "0"
                if local in mapping:
                    return mapping[local]
                return prefix + local

            if MOS_MODEL.match(cell):
                if len(nets) != 4:
                    raise ValueError(f"MOS device {prefix}{name} has {len(nets)} nets")
                devices.append((prefix + name, net(nets[0]), net(nets[1]), net(nets[2])))
            elif cell in subcircuits:
                definition = subcircuits[cell]
                if len(nets) != len(definition["ports"]):
                    raise ValueError(f"{prefix}{name} gives {len(nets)} nets to {cell} of "
                                     f"{len(definition['ports'])} ports")
                inner = {port: net(local) for port, local in zip(definition["ports"], nets)}
                expand(definition["body"], prefix + name + ".", inner)

    expand(top, "", {})
    if not devices:
        raise ValueError("the netlist holds no 1.8 V MOS device")
    return devices


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ngspice binary rawfile with one real plot."""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path} is not a binary rawfile")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise ValueError(f"{path}: unreadable variable line '{line}'")
            names.append(parts[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path} holds a complex plot")
    count = int(fields.get("No. Variables", -1))
    points = int(fields.get("No. Points", -1))
    if count != len(names) or count < 2 or points < 1:
        raise ValueError(f"{path}: the header does not match its variable list")
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if values.size != count * points:
        raise ValueError(f"{path}: {values.size} values for {points} points of {count} vectors")
    table = values.reshape(points, count)
    vectors = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.*)\)", name)
        vectors[match.group(1) if match else name] = table[:, index]
    return vectors


def terminal_waves(devices, vectors, start_index=0):
    """Gate-source, gate-drain and drain-source waves of each device, from start_index on."""
    length = len(next(iter(vectors.values())))
    zero = np.zeros(length - start_index)

    def wave(net):
        if net == "0":
            return zero
        if net not in vectors:
            raise ValueError(f"net {net} was not saved")
        return vectors[net][start_index:]

    for path, drain, gate, source in devices:
        d, g, s = wave(drain), wave(gate), wave(source)
        yield path, (("gs", g - s), ("gd", g - d), ("ds", d - s))


def device_peaks(devices, vectors, start_index=0):
    """Peak |V| and its sample index for each pair of each device, in one pass."""
    for path, pairs in terminal_waves(devices, vectors, start_index):
        peaks = {}
        for key, difference in pairs:
            magnitude = np.abs(difference)
            index = int(np.argmax(magnitude))
            peaks[key] = (float(magnitude[index]), index)
        yield path, peaks


def worst_voltages(devices, vectors, start_index=0, peaks=None):
    """Largest |Vgs|, |Vgd| and |Vds| over all devices, each with its device."""
    worst = {"gs": (0.0, ""), "gd": (0.0, ""), "ds": (0.0, "")}
    for path, device in (peaks if peaks is not None else device_peaks(devices, vectors, start_index)):
        for key, (value, _) in device.items():
            if value > worst[key][0]:
                worst[key] = (value, path)
    return worst


def worst_devices(devices, vectors, start_index=0, count=10, peaks=None):
    """The count devices with the largest terminal voltage, as (value, path, pair, time)."""
    if "time" not in vectors:
        raise ValueError("the record has no time vector")
    time = vectors["time"][start_index:]
    ranked = []
    for path, device in (peaks if peaks is not None else device_peaks(devices, vectors, start_index)):
        key = max(device, key=lambda name: device[name][0])
        value, index = device[key]
        ranked.append((value, path, key, float(time[index])))
    ranked.sort(key=lambda peak: (-peak[0], peak[1]))
    return ranked[:count]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    texts = []
    for name in ("cells.spice", "run.sp"):
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            raise SystemExit(f"device_voltage: {path} is missing")
        texts.append(open(path).read())
    devices = mos_devices(*parse_netlist(texts))
    vectors = read_raw(os.path.join(folder, "device_voltage.raw"))
    time = vectors.get("time")
    if time is None or time[-1] < (SKIP_CYCLES + 8) * PERIOD:
        raise SystemExit("device_voltage: the record is shorter than the skipped cycles and eight more")
    start_index = int(np.searchsorted(time, SKIP_CYCLES * PERIOD))
    peaks = list(device_peaks(devices, vectors, start_index))
    worst = worst_voltages(devices, vectors, start_index, peaks)
    for key, (value, path) in worst.items():
        print(f"# largest |V{key}|: {path}")
        print(f"v{key}_max_v = {value:.4f}")
    print(f"devices = {len(devices)}")
    print(f"device_max_v = {max(value for value, _ in worst.values()):.4f}")

    print("# worst devices: rank, |V|, pair, device, time")
    for rank, (value, path, key, moment) in enumerate(worst_devices(devices, vectors, start_index, peaks=peaks), 1):
        print(f"# {rank:2d}  {value:.4f} V  v{key}  {path}  {moment * 1e9:.2f} ns")


if __name__ == "__main__":
    main()
