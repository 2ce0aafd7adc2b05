#!/usr/bin/env python3
# ============================================================================
# loop1_run.py    OTA1 loop gains with the loop broken in the netlist
# ============================================================================

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "ktm_integrator1"
BROKEN = "ktm_integrator1_break"
OTA = "ktm_integrator1_ota"
MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)

# net of the cell, and the node that the gates on it move to
BREAKS = {"sump": "gyp", "sumn": "gyn", "ctl": "ctly"}
# ports of the schematic's OTA that carry those nets: inp, inn and ctl
OTA_PORTS = (0, 1, 4)

ECHOED = ("b1v_high_v", "b2v_high_v", "ota_ua", "pm1_deg", "pm2_deg", "cm_pm1_deg", "cm_pm2_deg",
          "ugf1_mhz", "cm_ugf2_mhz", "pm_deg", "cm_pm_deg", "ugf_mhz", "gain_db")


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines with SPICE continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def broken_copy(text):
    """The cell as a subcircuit whose OTA input and tail gates are cut from their nets.

    The copy brings out each cut net and the gate node beside it as ports, so a
    bench can put its injection sources between them. Every capacitance stays
    on the net side of the cut."""
    lines = logical_lines(text)
    starts = [n for n, line in enumerate(lines) if re.match(rf"\.subckt\s+{CELL}\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise NetlistError(f"the netlist holds {len(starts)} subcircuits named {CELL}")
    start = starts[0]
    end = next((n for n in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[n], re.IGNORECASE)), None)
    if end is None or lines[end].split()[1:] not in ([], [CELL]):
        raise NetlistError(f"{CELL} has no .ends of its own")

    cut = {net: 0 for net in BREAKS}
    body = []
    for line in lines[start + 1:end]:
        fields = line.split()
        if not fields or fields[0][0] not in "Xx":
            body.append(line)
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        model = nodes[-1]
        if MOS_MODEL.match(model) and len(nodes) >= 5 and nodes[1].lower() in BREAKS:
            gate = nodes[1].lower()
            fields[2] = BREAKS[gate]
            cut[gate] += 1
        elif model.lower() == OTA:
            for index, net in zip(OTA_PORTS, BREAKS):
                if nodes[index].lower() != net:
                    raise NetlistError(f"{OTA} port {index + 1} is on {nodes[index]}, not {net}")
                fields[index + 1] = BREAKS[net]
                cut[net] += 1
        body.append(" ".join(fields))

    missing = [net for net, count in cut.items() if count == 0]
    if missing:
        raise NetlistError(f"no gate of {CELL} sits on {', '.join(missing)}")
    ports = lines[start].split()[2:]
    extra = [name for net, gate in BREAKS.items() for name in (net, gate)]
    head = " ".join([".subckt", BROKEN, *ports, *extra])
    return "\n".join([head, *body, f".ends {BROKEN}"]) + "\n", cut


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not os.path.exists(netlist):
        raise SystemExit("loop1_run: SIGNOFF_NETLIST is missing")
    try:
        copy, cut = broken_copy(open(netlist).read())
    except NetlistError as error:
        raise SystemExit(f"loop1_run: {error}")
    print("# gates cut: " + ", ".join(f"{count} on {net}" for net, count in cut.items()))

    body = open(os.path.join(ROOT, "benches", "loop1.sp")).read()
    title, rest = body.split("\n", 1)
    deck = title + "\n" + benchlib.corner_header() + benchlib.netlist_include() + copy + rest.replace("$ROOT", ROOT)
    figures = benchlib.run_ngspice(deck, folder, "loop1")
    for name in ECHOED:
        if name not in figures:
            raise SystemExit(f"loop1_run: the deck printed no {name}")
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
