"""The `states` bench: table search, refinement and confirmation in one ngspice session."""
import sys
import time

import numpy as np

from ramvsum import bench, measure, model, ports, search, spi
from ramvsum.measure import MeasurementError
from ramvsum.noise import nf_db
from ramvsum.session import Session

NOISE_STATE = 8
MIDDLE_STATE = 8
BAND = (2.2e9, 2.4e9, 11)


class Whole:
    """The whole circuit loaded in one session, driven word pair by word pair."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.runs = 0

    def set_words(self, pair):
        for source, level in bench.word_sources(pair, self.vdd):
            self.session.alter(source, level)

    def s21(self, pair):
        self.set_words(pair)
        self.session.command(f"ac lin 1 {bench.FREQUENCY:.6g} {bench.FREQUENCY:.6g}")
        value = 2 * self.session.value("rfout")
        self.session.destroy()
        self.runs += 1
        return complex(value)

    def dc_sum(self, pair):
        """Sum's DC level at a word pair."""
        self.set_words(pair)
        self.session.command("op")
        value = float(np.real(self.session.value("xdut.sum")))
        self.session.destroy()
        return value

    def band(self, pair):
        """S21 at 2.3 GHz, and S11 and S22 over the band."""
        self.set_words(pair)
        start, stop, points = BAND
        sweep = f"ac lin {points} {start:.6g} {stop:.6g}"
        self.session.command(sweep)
        frequency = np.real(self.session.vector("frequency"))
        s21 = 2 * self.session.vector("rfout")
        s11 = 2 * self.session.vector("port") - 1
        self.session.destroy()

        # reverse: the output port driven, the input port's source idle and still 50 ohm
        self.session.command("alter vs acmag=0")
        self.session.command("alter vout acmag=1")
        try:
            self.session.command(sweep)
            reverse = np.real(self.session.vector("frequency"))
            s22 = 2 * self.session.vector("rfout") - 1
            self.session.destroy()
        finally:
            self.session.command("alter vout acmag=0")
            self.session.command("alter vs acmag=1")
        if reverse.shape != frequency.shape or np.any(reverse != frequency):
            raise MeasurementError("the reverse sweep's grid differs from the forward one")
        centre = np.argmin(np.abs(frequency - bench.FREQUENCY))
        if abs(frequency[centre] - bench.FREQUENCY) > 1e3:
            raise MeasurementError("the band sweep misses 2.3 GHz")
        self.runs += 2
        return frequency, complex(s21[centre]), s11, s22

    def noise(self, pair):
        self.set_words(pair)
        f = f"{bench.FREQUENCY:.6g}"
        self.session.command(f"ac lin 1 {f} {f}")
        gain = 2 * self.session.value("rfout") / 2
        self.session.command(f"noise v(rfout) vs lin 1 {f} {f}")
        self.session.command("setplot noise1")
        onoise = self.session.value("onoise_spectrum")
        self.session.destroy()
        return nf_db(abs(onoise), abs(gain), bench.R_PORT)


TITLE = "* ramvsum states bench"


def deck(header, netlist, vdd, root=bench.ROOT):
    return "\n".join([TITLE, f".include {header}", bench.includes(netlist, root),
                      bench.circuit(vdd), ".end"])


def whole_search(whole):
    """Sweep, predict, pick and refine: the table's 16 pairs, the 32 x 32 prediction and the two sweeps."""
    s21_i = np.array([whole.s21((word, 0)) for word in range(search.WORDS)])
    s21_q = np.array([s21_i[0]] + [whole.s21((0, word)) for word in range(1, search.WORDS)])
    predicted = search.predict(s21_i, s21_q)
    pairs, reference, amplitude = search.initial_table(predicted)

    measured = {(0, 0): s21_i[0]}
    for pair in pairs:
        for key in search.neighbourhood(pair):
            if key not in measured:
                measured[key] = whole.s21(key)
    final = search.refined_table(pairs, measured, reference, amplitude)
    return final, predicted, s21_i, s21_q


def confirm(whole, final, predicted, s21_i, s21_q):
    """The 16 pairs on the whole circuit: S21, S11 and S22 over the band, NF at state 8; figures and the record."""
    s21 = []
    s11 = []
    s22 = []
    for pair in final:
        frequency, centre, input_reflection, output_reflection = whole.band(pair)
        s21.append(centre)
        s11.append(input_reflection)
        s22.append(output_reflection)
    s21 = np.array(s21)
    phases = np.degrees(np.angle(s21))
    gains = 20 * np.log10(np.abs(s21))
    figures = {
        "s21": s21,
        "phase": measure.phase_rms_deg(phases),
        "amp": measure.amp_rms_db(gains),
        "gain": measure.gain_min_db(gains),
        "s11": measure.reflection_max_db(frequency, np.array(s11)),
        "s22": measure.reflection_max_db(frequency, np.array(s22)),
        "nf": whole.noise(final[NOISE_STATE]),
        "span": search.span_deg(s21_i[-1], s21_q[-1]),
        "iso_i": 20 * np.log10(abs(s21_i[-1]) / abs(s21_i[0])),
        "iso_q": 20 * np.log10(abs(s21_q[-1]) / abs(s21_q[0])),
    }
    errors = measure.phase_errors_deg(phases)
    predicted_s21 = np.array([predicted[pair] for pair in final])
    figures["middle_offset"] = search.superposition_offset_deg(s21[MIDDLE_STATE], predicted_s21[MIDDLE_STATE])
    predicted_phase = measure.phase_errors_deg(np.degrees(np.angle(predicted_s21))) + search.STEP_DEG * np.arange(16)
    record = []
    for state, pair in enumerate(final):
        record.append((state, pair, gains[state], phases[state] - phases[0], errors[state],
                       predicted_phase[state], 20 * np.log10(abs(predicted_s21[state]))))
    return figures, record


def search_and_confirm(whole):
    """The whole-circuit search and its confirmation; returns the figures, the record and the pairs."""
    final, predicted, s21_i, s21_q = whole_search(whole)
    figures, record = confirm(whole, final, predicted, s21_i, s21_q)
    return figures, record, final


def better_table(confirmed_s21, candidate_s21):
    """True where the candidate table, confirmed on the same circuit, scores lower on the search's own cost."""
    return search.table_score(candidate_s21) < search.table_score(confirmed_s21)


def report(figures, record, label, conditions="", out=print):
    where = f"{label} ({conditions})" if conditions else label
    out(f"states at {where}: word pairs, confirmed S21 at 2.3 GHz, and the swept prediction")
    out(" state   wi  wq   gain dB  phase deg  error deg  predicted deg  predicted dB")
    for state, (wi, wq), gain, phase, error, predicted_phase, predicted_gain in record:
        out(f"  {state:4d}  {wi:3d} {wq:3d}  {gain:8.2f}  {phase:9.2f}  {error:9.2f}  {predicted_phase:13.2f}  {predicted_gain:12.2f}")
    phase, amp, gain, s11 = figures["phase"], figures["amp"], figures["gain"], figures["s11"]
    out(f"worst phase error: state {phase.state} ({phase.worst:+.2f} deg) at {label}")
    out(f"worst amplitude error: state {amp.state} ({amp.worst:+.2f} dB) at {label}")
    out(f"least gain: state {gain.state} at {label}")
    out(f"worst S11: state {s11.state} at {s11.frequency / 1e9:.2f} GHz at {label}")
    s22 = figures["s22"]
    out(f"worst S22: state {s22.state} at {s22.frequency / 1e9:.2f} GHz at {label}")
    out(f"phase_rms_deg = {phase.value:.4f}")
    out(f"amp_rms_db = {amp.value:.4f}")
    out(f"gain_min_db = {gain.value:.4f}")
    out(f"s11_max_db = {s11.value:.4f}")
    out(f"s22_max_db = {s22.value:.4f}")
    out(f"nf_db = {figures['nf']:.4f}")
    out(f"iq_span_deg = {figures['span']:.3f}")
    wi, wq = record[MIDDLE_STATE][1]
    out(f"state {MIDDLE_STATE}, pair ({wi}, {wq}), against the superposition of its two single-VGA sweeps at {label}")
    out(f"mid_offset_deg = {figures['middle_offset']:.3f}")
    out(f"iso_i_db = {figures['iso_i']:.2f}")
    out(f"iso_q_db = {figures['iso_q']:.2f}")
    vga, isolation = measure.worst({"I": figures["iso_i"], "Q": figures["iso_q"]}, "min")
    out(f"least word-0 isolation: {vga} VGA at {label}")
    out(f"iso_min_db = {isolation:.2f}")


def model_table(whole, built, confirmed_s21, final, label, folder, out=print):
    """The model against the confirmed states, then the 16 pairs searched on the model and confirmed on the whole circuit."""
    table = model.s21_table(built)
    agreement = model.agreement(np.array([table[pair] for pair in final]), confirmed_s21)
    out(f"behavioural model against the confirmed states at {label}, phase relative to state 0")
    out(" state   wi  wq  model deg  confirmed deg  difference deg")
    relative_model = np.degrees(np.angle([table[pair] / table[final[0]] for pair in final]))
    relative_confirmed = np.degrees(np.angle(confirmed_s21 / confirmed_s21[0]))
    for state, (wi, wq) in enumerate(final):
        out(f"  {state:4d}  {wi:3d} {wq:3d}  {measure.wrap_deg(relative_model[state]):9.2f}  "
            f"{measure.wrap_deg(relative_confirmed[state]):13.2f}  {agreement.errors[state]:14.3f}")
    out(f"worst model difference: state {agreement.state} ({agreement.errors[agreement.state]:+.3f} deg) at {label}")
    out(f"model_err_deg = {agreement.value:.4f}")

    pairs, _, _ = search.initial_table(table)
    on_model = np.array([table[pair] for pair in pairs])
    on_circuit = np.array([whole.s21(pair) for pair in pairs])
    out(f"table searched on the model at {label}, each pair confirmed on the whole circuit at 2.3 GHz")
    out(" state   wi  wq  model dB  model err deg  circuit dB  circuit err deg")
    columns = []
    for values in (on_model, on_circuit):
        phases = np.degrees(np.angle(values))
        gains = 20 * np.log10(np.abs(values))
        columns.append((gains, measure.phase_errors_deg(phases), measure.phase_rms_deg(phases),
                        measure.amp_rms_db(gains), measure.gain_min_db(gains)))
    for state, (wi, wq) in enumerate(pairs):
        out(f"  {state:4d}  {wi:3d} {wq:3d}  {columns[0][0][state]:8.2f}  {columns[0][1][state]:13.2f}  "
            f"{columns[1][0][state]:10.2f}  {columns[1][1][state]:15.2f}")
    own = model.agreement(on_model, on_circuit)
    out(f"model against the circuit on the model's own pairs: worst state {own.state} "
        f"({own.errors[own.state]:+.3f} deg) at {label}")
    out(f"model_table_err_deg = {own.value:.4f}")
    for name, (_, _, phase, amp, gain) in zip(("model", "circuit"), columns):
        out(f"model table on the {name}: worst phase error state {phase.state} ({phase.worst:+.2f} deg), worst "
            f"amplitude error state {amp.state} ({amp.worst:+.2f} dB), least gain state {gain.state} at {label}")
        out(f"model_table_{name}_phase_rms_deg = {phase.value:.4f}")
        out(f"model_table_{name}_amp_rms_db = {amp.value:.4f}")
        out(f"model_table_{name}_gain_min_db = {gain.value:.4f}")
    confirmed_phases = np.degrees(np.angle(confirmed_s21))
    confirmed_gains = 20 * np.log10(np.abs(confirmed_s21))
    out(f"whole-circuit search at {label}: RMS phase {measure.phase_rms_deg(confirmed_phases).value:.3f} deg, "
        f"RMS amplitude {measure.amp_rms_db(confirmed_gains).value:.3f} dB; model table on the circuit: "
        f"{columns[1][2].value:.3f} deg, {columns[1][3].value:.3f} dB")
    write_table(folder, pairs, label, columns[1][2].value, columns[1][3].value)
    return pairs, on_circuit


def write_table(folder, pairs, label, phase_rms, amp_rms):
    """The model's table as the serial port loads it: one write frame a state, and the bits that mosi sends."""
    header = [f"# ramvsum phase table at {label}, searched on the behavioural model and confirmed on the whole",
              f"# circuit with nominal devices (no mismatch): RMS phase error {phase_rms:.3f} deg, RMS amplitude",
              f"# error {amp_rms:.3f} dB; written by ramvsum.states (make table)"]
    rows = header + ["# address  wi  wq  frame"]
    bits = header + ["# one write frame a line, the 16 mosi bits in the order sent (first bit first)"]
    for address, (wi, wq) in enumerate(pairs):
        frame = spi.Frame.write(address, wi, wq)
        rows.append(f"{address:9d} {wi:3d} {wq:3d}  0x{frame.word:04x}")
        bits.append("".join(str(bit) for bit in frame.mosi_bits()))
    (folder / "table.txt").write_text("\n".join(rows) + "\n")
    (folder / "frames.txt").write_text("\n".join(bits) + "\n")


def main():
    signoff = bench.environment()
    if signoff is None:
        print("states runs under signoff: make states CORNER=tt", file=sys.stderr)
        return 2
    label = signoff["label"]
    try:
        vdd = signoff["vdd"]
        session = Session(log_path=signoff["folder"] / "ngspice.log")
        session.load(deck(signoff["header"], signoff["netlist"], vdd))
        whole = Whole(session, vdd)
        final, predicted, s21_i, s21_q = whole_search(whole)
        figures, record = confirm(whole, final, predicted, s21_i, s21_q)
        if signoff["seed"]:
            print(f"the behavioural model is built on the nominal devices of each corner, not on mismatch sample "
                  f"{signoff['seed']}; this sample's table is searched on its own transistors below")
        else:
            # the port decks come after the search, so a sample's draws are those of the states deck alone
            started = time.monotonic()
            levels = ports.grid(whole.dc_sum((0, 0)), whole.dc_sum((search.WORDS - 1, search.WORDS - 1)))
            session.load(ports.deck(signoff["header"], signoff["netlist"], vdd))
            session.load(ports.package_deck(vdd))
            built, port_runs = ports.build(session, vdd, session.use, levels)
            session.use(TITLE)
            print(f"{port_runs} port analyses for the behavioural model in {time.monotonic() - started:.0f} s, "
                  "sum held at " + ", ".join(f"{level:.3f}" for level in levels) + " V")
            model_pairs, model_s21 = model_table(whole, built, figures["s21"], final, label, signoff["folder"])

            # The whole-circuit search refines one word either side of its superposition pick, so the model's
            # table, searched over every pair, can end better; the rows then judge that one.
            if better_table(figures["s21"], model_s21):
                print(f"table judged at {label}: the model's, which the whole circuit confirms better than the "
                      "whole-circuit search's")
                figures, record = confirm(whole, model_pairs, predicted, s21_i, s21_q)
            else:
                print(f"table judged at {label}: the whole-circuit search's")
        report(figures, record, label, signoff["conditions"])
    except MeasurementError as error:
        print(f"states failed at {label}: {error}", file=sys.stderr)
        return 1
    print(f"{whole.runs} whole-circuit analyses in one session")
    print(f"mos_devices = {bench.mos_count(signoff['netlist'])}")
    print(f"core_wiring_ff = {bench.core_wiring_ff(signoff['netlist']):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
