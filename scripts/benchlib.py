# ============================================================================
# benchlib.py    deck pieces and ngspice runs for the command benches
# ============================================================================

import os
import re
import subprocess

PERIOD_NS = 78.125
KIT_LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def code_bits(code):
    if not 0 <= code <= 63:
        raise ValueError(f"trim code {code} is outside 0..63")
    return [(code >> bit) & 1 for bit in range(5, -1, -1)]


def typical_header():
    library = os.path.expandvars(KIT_LIBRARY)
    if "$" in library:
        raise RuntimeError("PDK_ROOT is not set")
    return f'.lib "{library}" tt\n.temp 27\n.param vdd=1.8\n'


def corner_header():
    path = os.environ.get("SIGNOFF_HEADER")
    if not path or not os.path.exists(path):
        raise RuntimeError("SIGNOFF_HEADER is missing")
    return f".include {path}\n"


def netlist_include():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not os.path.exists(path):
        raise RuntimeError("SIGNOFF_NETLIST is missing")
    return f".include {path}\n"


def fixture(code, vdd_param="vdd"):
    """Supplies, references, bias, clocks and static pins, as the datasheet gives them."""
    lines = [
        f"Vdd   vdd_s 0 {{{vdd_param}}}",
        "Rdd   vdd_s vdd 0.2",
        "Vrefp refp_s 0 1.1",
        "Rrefp refp_s refp 5",
        "Vrefn refn_s 0 0.5",
        "Rrefn refn_s refn 5",
        f"Vbs   vbs 0 {{{vdd_param}}}",
        "Ibias vbs ibias 10u",
        "Rbias vbs ibias 10meg",
        f"Vphi1 phi1_s 0 pulse(0 {{{vdd_param}}} 0 0.2n 0.2n 36.8625n {PERIOD_NS}n)",
        f"Vphi2 phi2_s 0 pulse(0 {{{vdd_param}}} 39.0625n 0.2n 0.2n 36.8625n {PERIOD_NS}n)",
        "Rphi1 phi1_s phi1 50",
        "Rphi2 phi2_s phi2 50",
        f"Vhigh high_s 0 {{{vdd_param}}}",
        "Vlow  low_s 0 0",
    ]
    for name, bit in zip(["trim_code5", "trim_code4", "trim_code3", "trim_code2", "trim_code1", "trim_code0"], code_bits(code)):
        lines.append(f"R{name} {'high_s' if bit else 'low_s'} {name} 1k")
    lines.append("Rtrim_en low_s trim_en 1k")
    return "\n".join(lines) + "\n"


def run_ngspice(deck, folder, name, timeout=3600):
    """Runs one deck in batch mode; returns the figures it echoed."""
    os.makedirs(folder, exist_ok=True)
    deck_path = os.path.join(folder, f"{name}.sp")
    log_path = os.path.join(folder, f"{name}.log")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=timeout)
    text = open(log_path).read()
    if result.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise RuntimeError(f"{name}: {line.strip()} (see {log_path})")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip().strip('"'))
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def require(figures, names, bench):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RuntimeError(f"{bench}: no value for {', '.join(missing)}")
    return [figures[name] for name in names]
