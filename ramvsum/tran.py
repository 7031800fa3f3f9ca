"""The `tran` bench: the whole circuit with its phase table in the loop, at 2.3 GHz."""
import sys
from pathlib import Path

import numpy as np

from ramvsum import bench, measure, spi, states
from ramvsum.measure import MeasurementError
from ramvsum.ngspice import read_wrdata, run_text
from ramvsum.session import STARTUP, Session

MODULE = bench.ROOT / "build/rtl/phase_table.vvp"
COSIM = bench.ROOT / "benches/lib/phase_table_cosim.spice"

SCLK_PERIOD = 20e-9
EDGE = 0.5e-9
RESET_END = 30e-9
FIRST_FRAME = 60e-9

# carrier: -30 dBm available, far below compression
EMF = 0.02
CYCLES = 23
SETTLE = 50e-9
WINDOW = CYCLES / bench.FREQUENCY
STEP = SETTLE + WINDOW
CARRIER_LEAD = 20e-9
# time-step bound once the carrier runs: a sine at three times the carrier across 1 pF, whose charge the
# truncation-error control must follow (about 8 ps steps, 17 ps at most, against the 27 ps that the
# window's DFT allows); a pulse clock would cut the step tenfold after each of its breakpoints
TICK_HARMONIC = 3


def search(signoff):
    """Table searched at the corner in force, with each pair's .ac gain."""
    session = Session(log_path=signoff["folder"] / "search.log")
    session.load(states.deck(signoff["header"], signoff["netlist"], signoff["vdd"]))
    _, record, pairs = states.search_and_confirm(states.Whole(session, signoff["vdd"]))
    session.close()
    return list(pairs), np.array([row[2] for row in record])


def timeline(pairs, vdd):
    """Serial frames (16 writes, 16 reads), then the code stepped 0..15 with the carrier on."""
    frames = [spi.Frame.write(address, wi, wq) for address, (wi, wq) in enumerate(pairs)]
    frames += [spi.Frame.read(address) for address in range(16)]
    serial = spi.frames_to_pwl(frames, SCLK_PERIOD, EDGE, vdd, start=FIRST_FRAME)
    carrier = serial["end"] + SCLK_PERIOD
    first_code = carrier + CARRIER_LEAD
    code_times = [first_code + state * STEP for state in range(16)]
    windows = [(time + SETTLE, CYCLES) for time in code_times]
    return {
        "serial": serial,
        "reads": serial["rising"][16:],
        "carrier": carrier,
        "code_times": code_times,
        "windows": windows,
        "stop": code_times[-1] + STEP + 1e-9,
    }


def deck(signoff, plan):
    vdd = signoff["vdd"]
    serial = plan["serial"]
    lines = ["* ramvsum tran bench", f".include {signoff['header']}", bench.includes(signoff["netlist"]),
             f".include {COSIM}",
             bench.circuit(vdd, bits_from_sources=False,
                           source=f"vs src 0 dc 0 sin(0 {EMF} {bench.FREQUENCY:.6g} {plan['carrier']:.6e} 0 0)"),
             "* phase table, its bits driving both DACs",
             "xlogic rst_n sclk cs_n mosi code3 code2 code1 code0 miso "
             + " ".join(bench.bit_names("wi") + bench.bit_names("wq"))
             + f" board 0 phase_table_cosim vlogic={vdd}",
             "cmiso miso 0 1p"]
    lines += spi.pwl_source("vrst", "rst_n_drive", "0", *spi.steps_to_pwl(0, [(RESET_END, 1)], EDGE, vdd))
    for name in ("sclk", "cs_n", "mosi"):
        lines += spi.pwl_source(f"v{name}", f"{name}_drive", "0", *serial[name])
    for bit in range(4):
        changes = [(time, (state >> bit) & 1) for state, time in enumerate(plan["code_times"])]
        lines += spi.pwl_source(f"vcode{bit}", f"code{bit}_drive", "0", *spi.steps_to_pwl(0, changes, EDGE, vdd))
    for name in ["rst_n", "sclk", "cs_n", "mosi"] + [f"code{bit}" for bit in range(4)]:
        lines.append(f"r{name} {name}_drive {name} 50")
    lines += [
        "* no circuit: it only bounds the time step once the carrier runs",
        f"vtick tick 0 dc 0 sin(0 1 {TICK_HARMONIC * bench.FREQUENCY:.6g} {plan['carrier']:.6e} 0 0)",
        "rtick tick tick_c 1",
        "ctick tick_c 0 1p",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(rfout) v(miso)",
        f"tran {EDGE:.3e} {plan['stop']:.6e}",
        "wrdata tran.txt v(rfout) v(miso)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure_run(folder, plan, pairs, gains_db, vdd):
    time, vectors = read_wrdata(folder / "tran.txt", ["v(rfout)", "v(miso)"], single_scale=True)
    words = spi.read_back(time, vectors["v(miso)"], plan["reads"], vdd)
    readback = [(word >> 5, word & 31) for word in words]
    figure = measure.check_tran(readback, pairs, plan["windows"], gains_db, time=time, output=vectors["v(rfout)"],
                                frequency=bench.FREQUENCY, incident_amplitude=EMF / 2)
    return figure, readback, time, vectors["v(rfout)"]


def print_states(plan, pairs, gains_db, time, output):
    """Each state's transient gain and phase error beside its .ac gain (the run check_tran has passed)."""
    phasors = [measure.dft_phasor(time, output, bench.FREQUENCY, start, cycles) for start, cycles in plan["windows"]]
    phases = np.degrees(np.angle(phasors))
    errors = measure.phase_errors_deg(phases)
    print("state  wi/wq   tran gain dB   .ac gain dB   phase error deg")
    for state, ((wi, wq), phasor, error) in enumerate(zip(pairs, phasors, errors)):
        gain = 20 * np.log10(abs(phasor) / (EMF / 2))
        print(f"{state:5d}  {wi:2d}/{wq:<2d}  {gain:12.2f}  {gains_db[state]:12.2f}  {error:+15.2f}")


def main():
    signoff = bench.environment()
    if signoff is None:
        print("tran runs under signoff: signoff sim signoff/ramvsum.toml tran --corner tt", file=sys.stderr)
        return 2
    folder = Path(signoff["folder"])
    label = signoff["label"]
    if not MODULE.is_file():
        print(f"{MODULE} is missing: make rtl", file=sys.stderr)
        return 1

    # ngspice lowers the case of d_cosim's path, so the module sits in the run folder
    link = folder / "phase_table.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(MODULE)

    try:
        pairs, gains_db = search(signoff)
        plan = timeline(pairs, signoff["vdd"])
        (folder / ".spiceinit").write_text("\n".join(STARTUP) + "\n")
        run_text(deck(signoff, plan), folder, "tran.spice", outputs=["tran.txt"])
        figure, readback, time, output = measure_run(folder, plan, pairs, gains_db, signoff["vdd"])
    except MeasurementError as error:
        print(f"tran failed at {label}: {error}", file=sys.stderr)
        return 1

    print(f"tran at {label}: 16 entries written and read back over the serial port, code stepped 0..15")
    print_states(plan, pairs, gains_db, time, output)
    print(f"worst phase error: state {figure.state} ({figure.worst:+.2f} deg) at {label}")
    print(f"phase_rms_deg = {figure.value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
