# ramvsum

ramvsum is a 2.3 GHz active vector-sum phase shifter for one element of a phased-array receiver, on SKY130 at 1.8 V.
A 4-bit phase code selects one of 16 states from 0 to 90 degrees in steps of 6 degrees, at nearly constant gain.
The input is split by an RC-CR network into two vectors exactly 90 degrees apart (I lagging, Q leading). Each drives a
current-steering VGA, both VGAs sum their currents into one load, and a source follower drives 50 ohm. Two 5-bit DACs
set how much of each VGA's current reaches the load, and a table of 16 DAC word pairs, written over a serial port,
maps the phase code to the words.

```
 50 ohm  coil 5.5 nH, Q=10       +--------------------- core ----------------------+
 RF_IN ---(off chip)---- rfin --| quad_rc --outi--> vga_i --\                      |
                                |  RC-CR   --outq--> vga_q --+--> sum_load         |--> buffer --> RF_OUT (50 ohm)
                                |  (own ground vss_in)  ^  ^  + 51 pF on vdd       |    own pads vdd_buf, vss_buf
                                |  dumps into vdd_dump, 58 pF of its own decoupling |
                                +-----------------------|--|-----------------------+
   ibias, idac --> bias -- vbg, vbuf, iunit_i, iunit_q   |  |
                   dac5_i (wi[4:0]) -- sp_i, sn_i -------+  +-- sp_q, sn_q -- dac5_q (wq[4:0])
   sclk cs_n mosi --> phase_table (SystemVerilog) --> wi[4:0], wq[4:0];  code[3:0] selects the entry; miso reads back
```

State k leads state 0 by 6k degrees. State 0 is mostly the I vector and state 15 mostly the Q vector, so every state
lies between them and the table absorbs the amplitude balance of the network.

## Supply and ground

The die has six pads, and every whole-circuit bench feeds each one through its bond wire from the corner's supply or
board ground:

| pad | carries | lead in the benches | on-die decoupling |
|---|---|---|---|
| vdd | the summing load, both DACs, bias | 1 nH, 0.1 ohm | 51 pF to vss |
| vdd_dump | the current both VGAs steer away from `sum` | 1 nH, 0.1 ohm | 58 pF to vss |
| vss | CS sources, decoupling, DACs, bias, the substrate | 0.25 nH, 0.03 ohm | |
| vss_in | the RC-CR network's shunt elements and DC returns, and the deep n-well under it | 0.25 nH, 0.03 ohm | |
| vdd_buf, vss_buf | the output buffer | 1 nH, 0.1 ohm and 0.25 nH, 0.03 ohm | 10.9 pF |

The split matters for the phase span. The RF input current must return to board ground, and when it did so through
the core's vss its down-bond moved the whole die under `sum` against board ground. That added one vector to every
state and closed the span from I to Q to 86.5 to 87.5 degrees. The dumped current shares no pad with the load for the
same reason. With the pads as above the span is 90.2 to 90.3 degrees and the whole circuit's output at word pair
(0, 0) is 36.5 to 38.5 dB under each VGA's full scale (CI run below). `doc/failures.md` has the runs that found it.

## Results

Schematic (estimated wire loads, each MIM's plate capacitance among them), with the package leads above. The table
is searched again at each corner and each mismatch sample. Every figure below was printed by
`signoff run signoff/ramvsum.toml` in the CI run (`.ci/run`, 232 s) on a clean clone of commit 5706660.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ss_hot_lowrc |
|---|---|---|---|---|---|---|
| RMS phase error | <= 3 deg (1.5 stretch) | 0.76 | 1.05 | 0.80 | 0.78 | 0.65 |
| RMS phase error, worst of 10 mismatch samples | <= 3 deg (1.5 stretch) | 0.87 | 1.23 | 1.23 | 0.97 | 0.81 |
| RMS amplitude error | <= 0.5 dB (0.2 stretch) | 0.117 | 0.140 | 0.158 | 0.147 | 0.096 |
| gain, least state | >= -8 dB | -0.18 | +0.05 | -1.88 | +0.56 | -1.94 |
| S11, 2.2 to 2.4 GHz, worst state | <= -8 dB | -15.9 | -15.6 | -14.5 | -17.2 | -16.3 |
| NF at state 8 | <= 16 dB | 13.05 | 12.14 | 14.87 | 11.53 | 14.72 |
| main function at every corner (transient, below) | <= 3 deg | 0.77 | 1.06 | 0.80 | 0.79 | 0.63 |
| I-Q span at the summer (project row) | >= 89 deg | 90.21 | 90.28 | 90.31 | 90.16 | 90.25 |
| word-0 isolation, the lesser VGA (project row) | >= 33 dB | 38.5 | 37.7 | 37.8 | 37.7 | 36.5 |

At tt alone: input P1dB at state 8 -2.30 dBm (limit -8 dBm); supply power 44.7 mW at word pair (0, 0), the largest of
(0, 0), (16, 16) and (31, 31) (limit 50 mW); the main function at typical 0.77 deg (limit 3 deg). The model row has
no figure yet: the behavioural model is not built. The design target of 1 dB of NF margin at every corner holds on the
schematic (worst 14.87 dB at ss_hot), as room for the extracted core.

The crossings beyond the locked corners (ff at 85 C and 1.71 V with low and with high passives, ss at -40 C and 1.71 V
with low passives) were run once with `make crossings` and are recorded in `doc/crossings.md`. Every `states` row holds
there; the steering devices' triode margin at word pair (31, 31) does not at the fast, hot, high-passive crossing and
is listed.

What is not met or not built stands in `signoff/pending`, which CI prints. The design's failures and their fixes are in
`doc/failures.md`, and the review of the plan and of the supply change is in `doc/design_review.rst`.

## Using it

Required tools: ngspice 45 (with libngspice), xschem, Magic, Icarus Verilog, Python 3.11 or later, the sky130A PDK
under `$PDK_ROOT`, and `signoff`, the project's sign-off command (which runs Magic, netgen and KLayout for the layout
checks). Only a `signoff run` whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

```
make states CORNER=ss TEMP=-40         # the 16 states at one corner: table search, refinement, confirmation
make core                              # draw the core, extract it, then signoff run signoff/core.toml
make blocks CORNER=ss_hot              # block design benches on the schematic leaves, at one corner
make crossings                         # block benches, states and stability at the crossings, into doc/crossings.md
make check                             # tests, the core's matching check, then signoff run on every configuration
```

`make setup` builds the local Python environment (numpy, scikit-rf, matplotlib, pytest from PyPI) and `make netlists`
the leaf netlists from `xschem/`. `make states` runs `signoff sim signoff/ramvsum.toml states` at one corner, which
loads that corner's models, and prints the 16 states (word pairs, gain, phase and error) with the worst state and its
corner named, then signoff's row lines. CORNER takes two forms:

| form | what runs |
|---|---|
| a locked corner (`CORNER=ss_hot_lowrc`) | that corner as locked; TEMP and VDD, if given, replace its temperature and supply |
| a process (`CORNER=ss TEMP=-40`) | the locked corner of that process nearest in temperature (ss_cold here), with its supply and passives, at TEMP and VDD where given; without TEMP the one nearest 27 C, and the first in the lock on a tie |

It exits non-zero when the run fails or a row that the bench measures is missed. The model row, which `states` has no
figure for yet, is printed and stands in `signoff/pending`.

## How the table is searched

`ramvsum/states.py` loads the whole circuit once in a libngspice session and drives the code bits by `alter`. It sweeps
the I word 0 to 31 with Q at word 0 and the reverse, predicts every pair as S21(wi, 0) + S21(0, wq) - S21(0, 0), and
picks for each state the pair and common amplitude that minimise the phase and amplitude errors. Because both VGAs'
output conductance loads `sum` in the real state, each pick is refined on the whole circuit over its 3 x 3
neighbourhood, and the 16 pairs are then confirmed (.ac at 2.3 GHz, S11 from 2.2 to 2.4 GHz, .noise at state 8). The
bench prints each state's gain, phase, error and prediction, the worst state, the I-Q span, each VGA's word-0
isolation, and `mid_offset_deg`, state 8 against the superposition of its own pair's two single-VGA sweeps (a shared
pad whose current moves with the state turns it).

## The transient bench

`ramvsum/tran.py` searches the table at the corner in force, then runs one ngspice transient of the whole circuit with
`rtl/phase_table.sv` in the loop (Icarus through d_cosim): reset for 30 ns, 16 writes and 16 reads over the serial port
at a 50 MHz clock with the carrier off (11.3 us), then a -30 dBm carrier at 2.3 GHz while the code steps 0 to 15, each
state held 60 ns (50 ns to settle, then a 23-cycle window). It prints each state's gain and phase error beside its .ac
gain, and exits non-zero, printing no figure, unless every entry reads back as written, every window is whole with a
finite phase, and each state's gain is within 3 dB of its .ac gain.

## Planted faults

Each `[[fault]]` in `signoff/ramvsum.toml` is a patch that `signoff run` applies to a copy of the project; the check
passes only if a row that passes on the design fails on the copy.

| patch | slip | caught by |
|---|---|---|
| `tests/faults/q_dac_on_i_bits.patch` | the Q DAC on the I word's bits in `spice/ramvsum.spice` | row `phase_rms` (31.4 deg at tt on a patched copy of b67d1c1) |
| `tests/faults/dump_on_vdd_buf.patch` | the core's dump port on the buffer's supply pad | row `word0_isolation` (17.2 dB at tt on a patched copy of b67d1c1) |
| `tests/faults/network_return_on_vss.patch` | the core's network ground port on vss instead of vss_in | row `iq_span` (87.2 deg at tt on a patched copy of b67d1c1) |

| `tests/faults/outi_dead_end.patch` (in `signoff/core.toml`) | a dead-end route left on outi in `layout/core.tcl`; DRC and LVS still pass | the core's matching check, `ramvsum/matching.py` (outi 10.8 fF over outq) |
The faults patch the top netlist, which stays schematic when the core is drawn. The core's dump port on vdd, the
slip nearest to the first supply fault, leaves word-0 isolation at 35.5 dB at tt and 32.1 dB at ss_hot_lowrc on a
patched copy of b67d1c1: the dump decoupling then joins the load's, so it is caught at one corner only and is not
planted.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells: quad_rc, vga, sum_load, dump_decap, buffer, dac5, bias |
| `spice/` | `core.spice` (network, both VGAs, load, dump decoupling) and `ramvsum.spice` (the IP) |
| `rtl/` | `phase_table.sv` |
| `benches/blocks/` | block benches, each cell loaded by its real neighbours; the phase table's d_cosim bench |
| `ramvsum/` | measurement code, table search and the command benches |
| `signoff/` | the configuration, the locked limits and the pending list |
| `crossings/` | the configuration that adds the crossings to it, kept out of CI |
| `tests/` | tests of the measurement code; `tests/cases/` holds the decks they run, `tests/faults/` the planted faults |
