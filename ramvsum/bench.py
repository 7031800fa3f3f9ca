"""The whole-circuit bench: ports, input coil, supply leads, references and code bits."""
import math
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("core", "buffer", "dac5", "bias")
LEVELS = ("spice/core.spice", "spice/ramvsum.spice")

FREQUENCY = 2.3e9
R_PORT = 50.0

# input coil, off chip: resonates the network's capacitive input with its DC block
L_COIL = 5.5e-9
Q_COIL = 10.0

# package: a bond wire on each supply pad, down-bonds on each ground pad
L_VDD = 1e-9
R_VDD = 0.1
L_VSS = 0.25e-9
R_VSS = 0.03
# the core's supply, the buffer's and the dumped current's; the core's ground, the buffer's and the input network's
SUPPLY_PADS = ("vdd", "vdd_buf", "vdd_dump")
GROUND_PADS = ("vss", "vss_buf", "vss_in")
# the pads in the order of the IP's pins
PAD_ORDER = ("vdd", "vss", "vdd_buf", "vss_buf", "vdd_dump", "vss_in")

I_BIAS = 100e-6
I_DAC = 20e-6
R_REFERENCE = 1e6
R_BIT = 1e3
BITS = 5


def bit_names(prefix):
    return [f"{prefix}{bit}" for bit in range(BITS - 1, -1, -1)]


def word_levels(word, vdd):
    """Bit voltages of a 5-bit word, MSB first."""
    if not 0 <= word < 2 ** BITS:
        raise ValueError(f"word {word} out of range")
    return [vdd if (word >> bit) & 1 else 0.0 for bit in range(BITS - 1, -1, -1)]


def defined_subcircuits(text):
    """Names of the subcircuits that a SPICE text defines, lower case."""
    return {line.split()[1].lower() for line in text.splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def includes(netlist=None, root=ROOT):
    """The configured cells (signoff's netlist, or the xschem netlists) and only the SPICE levels above them.

    A level whose subcircuit the netlist already defines is left out: with the drawn core configured, its
    extracted netlist stands in for spice/core.spice.
    """
    if netlist:
        lines = [f".include {netlist}"]
        defined = defined_subcircuits(Path(netlist).read_text())
    else:
        lines = [f".include {root}/build/netlist/{cell}.spice" for cell in CELLS]
        defined = set()
    for level in LEVELS:
        if not defined_subcircuits((Path(root) / level).read_text()) & defined:
            lines.append(f".include {root}/{level}")
    return "\n".join(lines)


def deck_texts(netlist, root=ROOT):
    return [Path(line.split(None, 1)[1]).read_text() for line in includes(netlist, root).splitlines()]


def mos_count(netlist, root=ROOT):
    """MOS devices in the deck that includes() writes."""
    count = 0
    for text in deck_texts(netlist, root):
        for line in text.splitlines():
            words = line.lower().split()
            if words and words[0][0] in "xm" and any("__nfet_" in w or "__pfet_" in w for w in words[1:]):
                count += 1
    return count


def core_wiring_ff(netlist, root=ROOT):
    """Capacitors inside the core's definition in the deck, in fF: the extracted core's wiring, zero on its schematic."""
    total = 0.0
    for text in deck_texts(netlist, root):
        inside = False
        for line in text.splitlines():
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = len(words) > 1 and words[1].lower() == "core"
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0][0] in "cC" and len(words) >= 4:
                total += float(words[3]) * 1e15
    return total


def circuit(vdd, bits_from_sources=True, source="vs src 0 dc 0 ac 1"):
    """Whole ramvsum between 50 ohm ports, fed through the package from one supply.

    The code bits are DC sources behind 1 kohm when bits_from_sources is set; otherwise the
    caller drives nodes wi4..wq0 itself.
    """
    lines = input_port(source) + [
        "* output port: idle in forward runs, driven for S22",
        f"rload rfout oport {R_PORT} noisy=0",
        "vout oport 0 dc 0 ac 0",
        f"vsupply board 0 dc {vdd}",
    ]
    lines += package_leads()
    lines += references_and_bits(bits_from_sources)
    lines.append(dut())
    return "\n".join(lines)


def dut(extra=(), top="ramvsum"):
    """The IP's instance, its pins as the benches name them, with `extra` nodes for a cut top netlist."""
    pins = ["rfin", "rfout", "ibias", "idac"] + bit_names("wi") + bit_names("wq") + list(PAD_ORDER) + list(extra)
    return "xdut " + " ".join(pins) + f" {top}"


def input_port(source, resistor=True):
    """The 50 ohm source and the off-chip coil into rfin; a port source that holds its own 50 ohm needs no resistor."""
    r_coil = 2 * math.pi * FREQUENCY * L_COIL / Q_COIL
    lines = ["* ports and input coil", source]
    lines += [f"rsource src port {R_PORT} noisy=0"] if resistor else []
    return lines + [f"lcoil port coil {L_COIL:.4g}", f"rcoil coil rfin {r_coil:.4g}"]


def package_leads():
    """Bond wires from the board supply to the supply pads, down-bonds from the ground pads to board ground."""
    lines = ["* supplies through the package: bond wires to the supply pads, down-bonds to the ground pads"]
    for pad in SUPPLY_PADS:
        lines += [f"l{pad} board {pad}_lead {L_VDD:.4g}", f"r{pad} {pad}_lead {pad} {R_VDD}"]
    for pad in GROUND_PADS:
        lines += [f"l{pad} {pad}_lead 0 {L_VSS:.4g}", f"r{pad} {pad} {pad}_lead {R_VSS}"]
    return lines


def references_and_bits(bits_from_sources=True):
    """Reference currents from the board supply and, when asked, the code bits as DC sources behind 1 kohm."""
    lines = [
        "* references drawn from the same supply",
        f"ibias board ibias {I_BIAS:.4g}",
        f"ribias board ibias {R_REFERENCE:.4g}",
        f"idac board idac {I_DAC:.4g}",
        f"ridac board idac {R_REFERENCE:.4g}",
    ]
    if bits_from_sources:
        lines.append("* code bits, as a logic output would drive them")
        for name in bit_names("wi") + bit_names("wq"):
            lines.append(f"v{name} {name}_drive 0 dc 0")
            lines.append(f"r{name} {name}_drive {name} {R_BIT:.4g}")
    return lines


def word_sources(pair, vdd):
    """(source, volts) for each code bit of a word pair, I word first, MSB first."""
    settings = []
    for prefix, word in zip(("wi", "wq"), pair):
        settings += [(f"v{name}", level) for name, level in zip(bit_names(prefix), word_levels(word, vdd))]
    return settings


def environment():
    """Header, netlist, corner and run folder from signoff's environment, or None outside it."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        return None
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED", "")
    return {
        "header": header,
        "netlist": netlist,
        "corner": corner,
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "folder": Path(os.environ.get("SIGNOFF_DIR", ".")),
        "seed": seed,
        "label": corner + moved(corner, os.environ) + (f" sample {seed}" if seed else ""),
        "conditions": conditions(os.environ),
    }


def moved(corner, environment):
    """' at 85 C, 1.71 V' where the run's temperature or supply differs from the locked corner's, else ''."""
    from ramvsum.corners import locked

    try:
        base = {entry["name"]: entry for entry in locked()}.get(corner)
        temp, vdd = float(environment["SIGNOFF_TEMP"]), float(environment["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        return ""
    if base is None or (temp == float(base["temp"]) and vdd == float(base["vdd"])):
        return ""
    return f" at {temp:g} C, {vdd:g} V"


def conditions(environment):
    """Process, supply, temperature and passives of the run, as signoff set them."""
    parts = [environment.get("SIGNOFF_PROCESS", "?"), f"{environment.get('SIGNOFF_VDD', '?')} V",
             f"{environment.get('SIGNOFF_TEMP', '?')} C"]
    for passive in ("res", "cap"):
        value = environment.get(f"SIGNOFF_{passive.upper()}")
        if value:
            parts.append(f"{passive} {value}")
    return ", ".join(parts)
