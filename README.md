# ramvsum

ramvsum is a 2.3 GHz active vector-sum phase shifter for one element of a phased-array receiver, on SKY130 at 1.8 V.
A 4-bit phase code selects one of 16 states from 0 to 90 degrees in steps of 6 degrees, at nearly constant gain.
The input is split by an RC-CR network into two vectors exactly 90 degrees apart (I lagging, Q leading). Each drives a
current-steering VGA, both VGAs sum their currents into one load, and a source follower drives 50 ohm. Two 5-bit DACs
set how much of each VGA's current reaches the load, and a table of 16 DAC word pairs, written over a serial port,
maps the phase code to the words.

```
 50 ohm   coil 5 nH, Q=10       +------------------- core -------------------+
 RF_IN ---(off chip)---- rfin --| quad_rc --outi--> vga_i --\                 |
                                |  RC-CR   --outq--> vga_q --+--> sum_load    |--> buffer --> RF_OUT (50 ohm)
                                |         (dump into vdd)  ^  ^  + 51 pF decap |    own pads vdd_buf, vss_buf
                                +--------------------------|--|---------------+
   ibias, idac --> bias -- vbg, vbuf, iunit_i, iunit_q      |  |
                   dac5_i (wi[4:0]) -- sp_i, sn_i ----------+  +-- sp_q, sn_q -- dac5_q (wq[4:0])
   sclk cs_n mosi --> phase_table (SystemVerilog) --> wi[4:0], wq[4:0];  code[3:0] selects the entry; miso reads back
```

State k leads state 0 by 6k degrees. State 0 is the I vector alone and state 15 the Q vector alone, so every state
lies between them and the table absorbs the amplitude balance of the network.

## Results

Schematic (estimated wire loads), with each supply pad fed through its bond wire (vdd and vdd_buf 1 nH and 0.1 ohm,
vss and vss_buf 0.25 nH and 0.03 ohm). The table is searched again at each corner and each mismatch sample.
Every figure below but the supply power was printed by `signoff run signoff/ramvsum.toml` in the CI run (`.ci/run`, 408 s) on a clean clone
of the commit that wired the transient bench (6f8925f).

| row | limit | worst | where |
|---|---|---|---|
| RMS phase error | <= 3 deg (1.5 stretch) | 1.48 deg | ff_cold |
| RMS phase error, 10 mismatch samples | <= 3 deg (1.5 stretch) | 1.17 deg | tt sample 9 |
| RMS amplitude error | <= 0.5 dB (0.2 stretch) | 0.130 dB | tt |
| gain, least state | >= -8 dB | -1.75 dB | ss_hot |
| S11, 2.2 to 2.4 GHz, worst state | <= -8 dB | -16.0 dB | ss_hot |
| NF at state 8 | <= 16 dB | 15.4 dB | ss_hot |
| input P1dB, state 8 | >= -8 dBm | -1.62 dBm | tt |
| supply power, largest of word pairs (0, 0), (16, 16), (31, 31) | <= 50 mW | 42.2 mW at (0, 0) (`signoff sim ... power --corner tt` on the commit that made the bench take three pairs) | tt |
| main function at typical: transient, table written and read back over the serial port, code stepped with the carrier | <= 3 deg | 1.12 deg | tt |
| main function at every corner | <= 3 deg | 1.48 deg | ff_cold |
| model against transistors | <= 1.5 deg | model not built yet | |

What is not met or not built stands in `signoff/pending`, which CI prints. The design's failures and their fixes are in
`doc/failures.md`, and the review of the plan is in `doc/design_review.rst`.

## Using it

Required tools: ngspice 45 (with libngspice), xschem, Icarus Verilog, Python 3.11 or later, the sky130A PDK under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

```
make states CORNER=ss_cold TEMP=-40    # the 16 states at one corner: table search, refinement, confirmation
make check                             # tests, then signoff run on every configuration in signoff/
```

`make setup` builds the local Python environment (numpy, scikit-rf, matplotlib, pytest from PyPI) and `make netlists`
the leaf netlists from `xschem/`. `make states` runs through `signoff sim`, which loads the corner's models; it exits
non-zero while the model row has no figure.

## How the table is searched

`ramvsum/states.py` loads the whole circuit once in a libngspice session and drives the code bits by `alter`. It sweeps
the I word 0 to 31 with Q at word 0 and the reverse, predicts every pair as S21(wi, 0) + S21(0, wq) - S21(0, 0), and
picks for each state the pair and common amplitude that minimise the phase and amplitude errors. Because both VGAs'
output conductance loads `sum` in the real state, each pick is refined on the whole circuit over its 3 x 3
neighbourhood, and the 16 pairs are then confirmed (.ac at 2.3 GHz, S11 from 2.2 to 2.4 GHz, .noise at state 8). The
bench prints each state's gain, phase, error and prediction, the worst state, the I-Q span and each VGA's word-0
isolation.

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
| `tests/faults/vga_q_on_i_output.patch` | the Q VGA wired to the network's I output in `spice/core.spice` | row `phase_rms` (49 deg at tt by `signoff sim ... states` on a patched copy) |

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells: quad_rc, vga, sum_load, buffer, dac5, bias |
| `spice/` | `core.spice` (network, both VGAs, load) and `ramvsum.spice` (the IP) |
| `rtl/` | `phase_table.sv` |
| `benches/blocks/` | block benches, each cell loaded by its real neighbours; the phase table's d_cosim bench |
| `ramvsum/` | measurement code, table search and the command benches |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code; `tests/cases/` holds the decks they run, `tests/faults/` the planted faults |
