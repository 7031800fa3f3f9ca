"""The `sparams` bench: the table searched at the corner in force, then ngspice's .sp analysis of the whole circuit
in each of the 16 states from 1 to 4 GHz, one Touchstone file a state in the run folder."""
import sys

from ramvsum import bench, states
from ramvsum.measure import MeasurementError
from ramvsum.session import Session

TITLE = "* ramvsum S-parameter bench"
# 1 to 4 GHz in 50 MHz steps: 2.2, 2.3 and 2.4 GHz fall on points
START, STOP, POINTS = 1e9, 4e9, 61


def deck(header, netlist, vdd, root=bench.ROOT):
    """The whole circuit between two 50 ohm port sources, each with its reference impedance inside."""
    lines = [TITLE, f".include {header}", bench.includes(netlist, root)]
    lines += bench.input_port(f"vp1 port 0 dc 0 ac 1 portnum 1 z0 {bench.R_PORT:g}", resistor=False)
    lines += [f"vp2 rfout 0 dc 0 ac 0 portnum 2 z0 {bench.R_PORT:g}", f"vsupply board 0 dc {vdd}"]
    lines += bench.package_leads() + bench.references_and_bits() + [bench.dut()]
    lines += [f".csparam Rbase={bench.R_PORT:g}", ".end"]
    return "\n".join(lines)


def file_name(state):
    return f"state{state:02d}.s2p"


def main():
    signoff = bench.environment()
    if signoff is None:
        print("sparams runs under signoff: make sparams CORNER=ff", file=sys.stderr)
        return 2
    label, vdd, folder = signoff["label"], signoff["vdd"], signoff["folder"]
    try:
        session = Session(log_path=folder / "ngspice.log")
        session.load(deck(signoff["header"], signoff["netlist"], vdd))
        session.load(states.deck(signoff["header"], signoff["netlist"], vdd))
        figures, record, final = states.search_and_confirm(states.Whole(session, vdd))
        states.report(figures, record, label, signoff["conditions"])
        session.use(TITLE)
        for state, pair in enumerate(final):
            for source, level in bench.word_sources(pair, vdd):
                session.alter(source, level)
            session.command(f"sp lin {POINTS} {START:.6g} {STOP:.6g}")
            path = folder / file_name(state)
            session.command(f"wrs2p {path}")
            session.destroy()
            if not path.is_file():
                raise MeasurementError(f"ngspice wrote no {path.name}")
            print(f"state {state}, pair {pair}: {path.name}")
    except MeasurementError as error:
        print(f"sparams failed at {label}: {error}", file=sys.stderr)
        return 1
    print(f"sparams_states = {len(final)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
