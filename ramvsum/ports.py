"""The model's block runs: port runs of the configured circuit at 2.3 GHz, in the session that `states` holds.

The top netlist is taken as it stands, with one cut: the buffer's input comes off `sum`, so that the core side
(the core, both DACs and the bias) and the buffer each show their own ports. Every pad sits on an ideal source,
which is the pad's port; sum and the buffer's input each sit on one too, at the DC level of the run. The leads
are a circuit of their own.
"""
import numpy as np

from ramvsum import bench, model, search
from ramvsum.measure import MeasurementError

PORTS_TITLE = "* ramvsum port runs"
PACKAGE_TITLE = "* ramvsum package leads"
TOP = "spice/ramvsum.spice"
# the DC levels of sum at which the blocks are run: a grid over sum's level at every word pair, with a margin
LEVELS = 3
LEVEL_MARGIN_V = 0.05
# the buffer's own grid over the same span: its current source leaves saturation near the lowest level of sum, so its
# response bends there more than three levels can follow, and a buffer level costs three runs against a core level's 448
BUFFER_LEVELS = 13


def _logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def cut_top(text, name="ramvsum", cut_name="ramvsum_ports"):
    """The top subcircuit again as `cut_name`, with the buffer's input taken off sum onto a port of its own, bufin."""
    out = []
    inside = False
    buffers = 0
    for line in _logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            out.append(" ".join([".subckt", cut_name] + words[2:] + ["sum", "bufin"]))
            continue
        if not inside:
            continue
        if words and words[0].lower() == ".ends":
            out.append(f".ends {cut_name}")
            break
        if words and words[0][0].lower() == "x" and words[-1].lower() == "buffer":
            if words[1].lower() != "sum":
                raise MeasurementError(f"the buffer's input is {words[1]}, not sum")
            words[1] = "bufin"
            buffers += 1
            line = " ".join(words)
        out.append(line)
    if not inside or not out[-1].lower().startswith(".ends"):
        raise MeasurementError(f"no whole subcircuit {name} in the top netlist")
    if buffers != 1:
        raise MeasurementError(f"the top netlist holds {buffers} buffers, not one")
    return "\n".join(out)


def source(port):
    return f"vp_{port}"


def deck(header, netlist, vdd, root=bench.ROOT):
    lines = [PORTS_TITLE, f".include {header}", bench.includes(netlist, root),
             cut_top((root / TOP).read_text())]
    lines += bench.input_port("vs src 0 dc 0 ac 0")
    lines += [f"rload rfout 0 {bench.R_PORT} noisy=0", f"vsupply board 0 dc {vdd}",
              "* each pad on an ideal source, its port"]
    for pad in bench.SUPPLY_PADS:
        lines.append(f"{source(pad)} {pad} 0 dc {vdd} ac 0")
    for pad in bench.GROUND_PADS:
        lines.append(f"{source(pad)} {pad} 0 dc 0 ac 0")
    lines += ["* sum and the buffer's input each on a source of its own, at the DC level of the run",
              f"{source('sum')} sum 0 dc {vdd / 2:.6g} ac 0", f"{source('bufin')} bufin 0 dc {vdd / 2:.6g} ac 0"]
    lines += bench.references_and_bits()
    lines.append(bench.dut(("sum", "bufin"), "ramvsum_ports"))
    lines.append(".end")
    return "\n".join(lines)


def package_deck(vdd):
    """The leads alone, each pad driven by 1 A: the pad's voltage is its lead's impedance."""
    lines = [PACKAGE_TITLE, f"vsupply board 0 dc {vdd}"] + bench.package_leads()
    lines += [f"ip_{pad} 0 {pad} dc 0 ac 0" for pad in model.PADS]
    lines.append(".end")
    return "\n".join(lines)


class Ports:
    """Port runs on the loaded port deck and package deck."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.runs = 0

    def _ac(self, drive, reads):
        """One .ac at 2.3 GHz with `drive` at 1 V (or 1 A): the values of `reads`."""
        self.session.command(f"alter {drive} ac=1")
        f = f"{bench.FREQUENCY:.6g}"
        self.session.command(f"ac lin 1 {f} {f}")
        values = np.array([complex(self.session.value(name)) for name in reads])
        self.session.destroy()
        self.session.command(f"alter {drive} ac=0")
        self.runs += 1
        return values

    def core(self, level):
        """J, Y and the DC current out of the core at sum, with sum held at `level`, at the words set."""
        self.session.alter(source("sum"), level)
        self.session.command("op")
        i_dc = float(np.real(self.session.value(f"{source('sum')}#branch")))
        self.session.destroy()
        currents = [f"{source(port)}#branch" for port in model.CORE_PORTS]
        j = self._ac("vs", currents)
        y = np.stack([self._ac(source(port), currents) for port in model.CORE_PORTS], axis=1)
        return j, y, i_dc

    def sweep(self, vga, levels):
        """One VGA over its 32 words, the other at word 0, at every DC level of sum. Each sweep runs word pair (0, 0)
        itself, so that the model's check that both agree there can fail."""
        j, y, i_dc = [], [], []
        for word in range(search.WORDS):
            for name, volts in bench.word_sources((word, 0) if vga == "I" else (0, word), self.vdd):
                self.session.alter(name, volts)
            runs = [self.core(level) for level in levels]
            j.append(np.array([run[0] for run in runs]))
            y.append(np.array([run[1] for run in runs]))
            i_dc.append(np.array([run[2] for run in runs]))
        return model.Sweep(np.array(j), np.array(y), np.array(i_dc))

    def buffer(self, levels):
        reads = [f"{source(port)}#branch" for port in model.BUFFER_PORTS] + ["rfout"]
        y, h = [], []
        for level in levels:
            self.session.alter(source("bufin"), level)
            columns = [self._ac(source(port), reads) for port in model.BUFFER_PORTS]
            y.append(np.stack([column[:3] for column in columns], axis=1))
            h.append(np.array([column[3] for column in columns]))
        return model.Buffer(np.asarray(levels, dtype=float), np.array(y), np.array(h))

    def leads(self):
        return {pad: self._ac(f"ip_{pad}", [pad])[0] for pad in model.PADS}


def grid(highest, lowest):
    """DC levels of sum for the port runs: from its level on the whole circuit at word pair (31, 31) to that at
    (0, 0), with a margin at each end."""
    if not lowest < highest:
        raise MeasurementError(f"sum's DC level at (31, 31), {lowest:.3f} V, is not below that at (0, 0), "
                               f"{highest:.3f} V")
    return np.linspace(lowest - LEVEL_MARGIN_V, highest + LEVEL_MARGIN_V, LEVELS)


def build(session, vdd, use, levels):
    """The model at the corner in force; `use(title)` selects a loaded circuit."""
    ports = Ports(session, vdd)
    use(PORTS_TITLE)
    sweep_i = ports.sweep("I", levels)
    sweep_q = ports.sweep("Q", levels)
    buffer = ports.buffer(np.linspace(levels[0], levels[-1], BUFFER_LEVELS))
    use(PACKAGE_TITLE)
    leads = ports.leads()
    return model.Model(np.asarray(levels, dtype=float), sweep_i, sweep_q, buffer, leads), ports.runs
