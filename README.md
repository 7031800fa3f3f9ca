# ramvsum

ramvsum is a 2.3 GHz active vector-sum phase shifter for one element of a phased-array receiver, on SKY130 at 1.8 V.
A 4-bit phase code selects one of 16 states from 0 to 90 degrees in steps of 6 degrees, at nearly constant gain.
The input is split by an RC-CR network into two vectors exactly 90 degrees apart (I lagging, Q leading). Each drives a
current-steering VGA, both VGAs sum their currents into one load, and a source follower drives 50 ohm through a
back-termination that matches it. Two 5-bit DACs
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
same reason. With the pads as above the span is 89.9 to 90.5 degrees and the whole circuit's output at word pair
(0, 0) is 36.9 to 38.0 dB under each VGA's full scale with every cell extracted (results below). `doc/failures.md` has
the runs that found it.

## Results

Every analog cell is drawn and extracted, and every whole-circuit row runs on the extracted cells. The datasheet,
`doc/datasheet.md`, holds every row at every corner on the extracted cells beside the schematic cells, with the ports,
pads, coil and the plots of the states and the S-parameters; `make datasheet` writes it from fresh runs (about 12
minutes on 8 cores), and it names the commit they ran on.

Each cell below gives the figure with only the core drawn, then with every cell drawn. The first is the `make
datasheet` run on b3f1a1f: the extracted core, the buffer, DACs and bias as schematics with estimated wire loads, and
the follower not yet matched at its output (its S22 is from `make sparams` on f4c9ee4). The second is the `make
datasheet` run on 0586c39: every cell extracted and folded, and the output matched by the back-termination. Both are
`signoff sim signoff/ramvsum.toml` with the package leads above; the table is searched again at each corner and each
mismatch sample.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ss_hot_lowrc |
|---|---|---|---|---|---|---|
| RMS phase error | <= 3 deg (1.5 stretch) | 0.65 / 0.66 | 0.90 / 1.08 | 0.95 / 0.72 | 0.57 / 0.63 | 0.61 / 0.66 |
| RMS phase error, worst of 10 mismatch samples | <= 3 deg (1.5 stretch) | 0.91 / 0.92 | 1.26 / 1.17 | 1.04 / 1.04 | 1.11 / 1.01 | 0.64 / 0.74 |
| RMS amplitude error | <= 0.5 dB (0.2 stretch) | 0.15 / 0.10 | 0.15 / 0.11 | 0.14 / 0.12 | 0.21 / 0.08 | 0.08 / 0.07 |
| gain, least state | >= -8 dB | -0.51 / -3.58 | -0.74 / -4.18 | -1.93 / -5.73 | +1.10 / -2.28 | -1.49 / -4.27 |
| S11, 2.2 to 2.4 GHz, worst state | <= -8 dB | -20.8 / -20.8 | -21.8 / -21.7 | -19.6 / -19.6 | -22.8 / -22.7 | -20.6 / -20.6 |
| NF at state 8 | <= 16 dB | 13.2 / 13.5 | 12.4 / 12.8 | 14.8 / 15.4 | 11.2 / 11.7 | 14.4 / 14.7 |
| main function at every corner (transient) | <= 3 deg | 0.66 / 0.69 | 0.90 / 1.08 | 0.93 / 0.87 | 0.56 / 0.71 | 0.61 / 0.66 |
| S22, 2.2 to 2.4 GHz, worst state (project row) | <= -10 dB | -3.1 / -13.9 | -2.9 / -15.3 | -3.8 / -18.0 | -2.4 / -10.6 | -3.7 / -13.1 |
| I-Q span at the summer (project row) | >= 89 deg | 90.16 / 90.14 | 90.42 / 90.41 | 90.46 / 90.45 | 89.97 / 89.92 | 90.13 / 90.10 |
| word-0 isolation, the lesser VGA (project row) | >= 33 dB | 38.07 / 38.03 | 37.13 / 37.07 | 37.22 / 37.18 | 37.87 / 37.84 | 36.93 / 36.92 |
| least real part at the output, 1 to 30 GHz (project row) | >= 0 ohm | 6.62 / 19.23 | 6.12 / 20.01 | 6.40 / 20.55 | 5.32 / 17.40 | 6.09 / 18.07 |
| least real part at the follower's source (project row) | >= 0 ohm | - / 7.30 | - / 7.07 | - / 7.67 | - / 5.78 | - / 7.14 |
| least real part at sum, 1 to 30 GHz (project row) | >= 0 ohm | 2.61 / 2.86 | 3.36 / 3.77 | 3.30 / 3.64 | 2.33 / 2.37 | 2.04 / 2.33 |

At tt alone: input P1dB at state 8 -1.9 / -1.6 dBm (limit -8 dBm); supply power 44.2 / 44.0 mW (limit 50 mW); the
main function at typical 0.66 / 0.69 deg (limit 3 deg); the behavioural model agrees with the transistors to
0.15 / 0.15 deg (limit 1.5 deg). The logic rows are unchanged: 0 bench failures, 0 unknown bits after reset, setup
slack 1.32 ns, hold slack 0.18 ns, no routing or DRC violations.

The drawn cells' own rows, in the same run on 0586c39:

| configuration | row | limit | tt | ss_cold | ss_hot | ff_cold | ss_hot_lowrc |
|---|---|---|---|---|---|---|---|
| `signoff/core.toml` | S11 through the coil, both steering ends | <= -8 dB | -20.7 | -21.9 | -19.6 | -22.5 | -20.5 |
| `signoff/buffer.toml` | gain from 57 ohm into 50 ohm | >= -8 dB | -6.78 | -7.09 | -7.47 | -6.30 | -6.34 |
| `signoff/dac5.toml` | word 31's share of the VGA current | >= 90 % | 99.7 | 100.0 | 99.7 | 99.7 | 98.2 |
| `signoff/bias.toml` | unit current against idac / 2 | <= 10 % | 3.1 | 5.9 | 3.8 | 2.7 | 3.8 |

### The output match

The follower's output impedance is its 1/gm, 7 to 12 ohm over the corners, which left S22 near -3 dB. Seven
res_high_po bars (24.6 ohm at tt) after the DC block bring the output near 31 ohm. This costs about 3 dB of gain and
0.5 dB of NF at ss_hot, and no current. The two corners pull against each other: at ff_cold the follower is strongest
and the bars lowest, which sets S22 (-10.6 dB, 0.6 dB of margin), and at ss_hot both are highest, which sets the NF
cost. A follower small enough to match by its own 1/gm saved 5.6 mA but cost 1.0 dB of NF at ss_hot; `doc/failures.md`
has the attempts. Two limits of use follow. A pad or ESD load at rfout eats into the S22 margin at ff_cold (100 fF cost
about 0.4 dB in the review's run, `doc/design_review.rst` row 59). With package leads twice those of the benches (2 nH and 0.5 nH), NF at ss_hot reaches 16.0 dB, on
the row's limit.

## Layout

![core layout](doc/core.png)

The core (network, both VGAs, summing load and both decoupling arrays) is drawn by one Magic script,
`layout/core.tcl`, from the kit's device generators with painted wires, and measures 395 x 301 um (118,970 um2).
`make core` draws it into `build/gds/core.gds`, extracts it and runs `signoff run signoff/core.toml`: Magic and KLayout
DRC, netgen LVS against `spice/core.spice` over its four leaves, capacitance extraction and the core's own S11 row, all
of which pass (SIGNOFF PASS in the CI run of 67acdb7). The picture is drawn from the GDS by `layout/picture.py`
(`make doc/core.png`).

The two VGAs are mirrored about the horizontal axis, the network's RC and CR branches are mirrored about the same
axis, and the two outputs reach the two VGA inputs on equal straight routes at +-50 um. The network sits over a deep
n-well tapped to vss_in, with the substrate ring on vss. `sum` runs along the axis to the load, away from both gates
and both network outputs. The decoupling arrays sit over each VGA (58 pF on vdd_dump) and beside the load (51 pF on
vdd). `ramvsum/matching.py` reads the extracted netlist and checks that both gates and both network outputs carry
equal capacitance within 2 fF and couple less than 1 fF to `sum`; CI runs it, and it is the layout fault's command.
On 67acdb7 it gives 223.43 and 223.23 fF on the gates, 221.22 and 219.71 fF on the outputs, 0.002 fF from each gate
to `sum` and 2.0 fF from each steering pair's tail to `sum`.

The input is matched by the off-chip coil and a drawn 8.5 um MIM from rfin to vss_in. The coil is 5.5 nH with a Q of
10; from the core's own S11 bench (`signoff sim signoff/core.toml core --at lcoil=...` on 67acdb7) the worst S11 over
the band and both steering ends is -19.6 dB at 5.5 nH, -15.2 dB at 4.95 nH and -18.0 dB at 6.05 nH, the worst of
the five corners each time.

### Buffer, DACs and bias

![buffer, dac5 and bias](doc/cells.png)

The other three cells are drawn too, each by one short Magic script (`layout/buffer.tcl`, `layout/dac5.tcl`,
`layout/bias.tcl`; left to right above, drawn by `make doc/cells.png`). All four scripts source `layout/draw.tcl`, which
holds the shared drawing procedures (box, paint, stacked via, kit device from its generator). Each cell has its own
configuration of kind analog, which includes its locked limits, checks DRC (Magic and KLayout), LVS and extraction,
and holds one row on the cell alone, loaded by its real neighbour:

| cell | area | its own row | limit | where it comes from |
|---|---|---|---|---|
| core | 118,970 um2 | S11 through the input coil, both steering ends | <= -8 dB | the specification's S11 row |
| buffer | 36,375 um2 | gain from a 57 ohm source at sum's DC level into 50 ohm, 2.3 GHz | >= -8 dB | summer pole 0.5 dB, follower 3.5 dB and back-termination 4 dB of the plan |
| dac5 | 7,201 um2 | share of a VGA's current that word 31 steers to its output | >= 90 % | the DAC's one-end target |
| bias | 7,766 um2 | each unit current against idac / 2, into a DAC's reference diode | <= 10 % | set here: the plan gives the mirror no tolerance |

`make core`, `make buffer`, `make dac5` and `make bias` each draw one cell, extract it and run its configuration;
`make layout` draws and extracts all four. The figures of each row are in the results below.

What each cell's drawing does for matching and for RF:

- buffer: the 150-finger follower sits in its own p-well over a deep n-well, both tied to its source as the schematic
  has them, with the 80-finger current source beside it on one row. Both have wide straps: src is one metal 3
  plate into the DC block's bottom plates, and vdd one metal 4 plate into the decoupling's top plates. The decoupling
  (six 30 um MIMs) sits over the row and the DC block (nine) under it, with the back-termination's seven bars under
  that, next to the output. `sum` enters on a short metal 3 bar over the damper's heads.
- dac5: the 40 unit sources (1.5/1.5 um) are one row of fingers on one gate strap, with the 4, 8 and 16 weights
  symmetric about the centre, the six always-on units and the 2 weight next to it, and the reference diode and the
  1 weight at the two ends, each beside a shorted dummy. The two load resistors sit side by side in the middle of
  the eight-bar array, between the common-mode resistors.
- bias: each reference diode sits beside the devices that copy it: M6 and M7 in one row (M7 M6 M6 M7), M8 with M9
  and M10 in one pmos row (M9 M8 M8 M10) in one n-well, M1 beside M11 in the same orientation, and M12 interleaved
  with M13. The two 45 um decoupling capacitors are each four 22.4 um units.

The three cells' wire estimates and the buffer's hand-written well diode left their schematics with the layouts, and
each extracted netlist is folded back to one device a transistor (`ramvsum/fold.py`) for the whole-circuit runs, as
the core's is. What the drawn wiring moved is in `doc/design_review.rst` (rows 63 to 66): about 0.3 dB of gain at
ss_hot, 0.1 dB of NF, and the damping margin at `sum`.

The block benches (`benches/blocks/`: frontend, output, dac5, bias) instantiate the core's leaves, so they stay
design benches on the schematic leaves, now without wire estimates, outside CI: `make blocks CORNER=...` runs them
from `benches/blocks/blocks.toml`. The output bench's stability scan is repeated on the whole circuit with every
cell extracted by `benches/whole/stability_tb.sp`, which CI runs. It probes `sum`, the output and the follower's
source, because the back-termination hides the follower from the output port.

The crossings beyond the locked corners (ff at 85 C and 1.71 V with low and with high passives, ss at -40 C and 1.71 V
with low passives) were run once with `make crossings` and are recorded in `doc/crossings.md`. Every `states` row holds
there; the steering devices' triode margin at word pair (31, 31) does not at the fast, hot, high-passive crossing and
is listed.

What is not met or not built stands in `signoff/pending`, which CI prints. The design's failures and their fixes are in
`doc/failures.md`, and the review of the plan and of the supply change is in `doc/design_review.rst`.

## Using it

Required tools: ngspice 45 (with libngspice), xschem, Magic, Icarus Verilog, OpenROAD with its flow in `$FLOW_HOME`,
Yosys, KLayout, Python 3.11 or later, the sky130A PDK
under `$PDK_ROOT`, and `signoff`, the project's sign-off command (which runs Magic, netgen and KLayout for the layout
checks). Only a `signoff run` whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

```
make states CORNER=ss TEMP=-40         # the 16 states at one corner: table search, refinement, confirmation
make table CORNER=ss TEMP=-40          # the table searched on the behavioural model, confirmed, into build/table/
make sparams CORNER=ff                 # S-parameters of the 16 states, 1 to 4 GHz, into build/sparams/
make core                              # draw the core, extract it, then signoff run signoff/core.toml
make buffer                            # the same for the buffer (and make dac5, make bias)
make layout                            # draw and extract every cell
make blocks CORNER=ss_hot              # block design benches on the schematic leaves, at one corner
make crossings                         # block benches, states and stability at the crossings, into doc/crossings.md
make logic                             # the phase table's self-checking bench and reset test in Icarus
make flow                              # the phase table through the stock OpenROAD flow, with its slack
make datasheet                         # doc/datasheet.md and its plots from fresh sign-off runs
make check                             # tests, the core's matching check, then signoff run on every configuration
```

`make check`, which CI runs, starts `signoff run` on every configuration side by side, the IP's first, because the
drawn cells' runs are short and use the cores that the IP's benches leave idle. It prints each log whole once all have
ended, with each configuration's wall time; the clean-clone CI run of 1722d76 took 662 s, of which `ramvsum.toml` 618 s,
`core.toml` 45 s and the other three 7 to 11 s each.

`make setup` builds the local Python environment (numpy, scikit-rf, matplotlib, pytest from PyPI) and `make netlists`
the leaf netlists from `xschem/`. `make states` runs `signoff sim signoff/ramvsum.toml states` at one corner, which
loads that corner's models, and prints the 16 states (word pairs, gain, phase and error) with the worst state and its
corner named, then signoff's row lines. CORNER takes two forms:

| form | what runs |
|---|---|
| a locked corner (`CORNER=ss_hot_lowrc`) | that corner as locked; TEMP and VDD, if given, replace its temperature and supply |
| a process (`CORNER=ss TEMP=-40`) | the locked corner of that process nearest in temperature (ss_cold here), with its supply and passives, at TEMP and VDD where given; without TEMP the one nearest 27 C, and the first in the lock on a tie |

Its exit status is signoff's own: non-zero when the run fails or a row that the bench measures is missed.

`make table CORNER=ss TEMP=-40` takes the same forms. It runs the same `states` bench, which searches the 16 word
pairs on the behavioural model (every pair tried), confirms each on the whole circuit and prints both, with the worst
state and the corner named; it then copies the table as the serial port loads it into `build/table/CORNER/`:
`table.txt` (address, words and the 16-bit write frame of each state) and `frames.txt` (the mosi bits of each
frame, in the order that `tran` sends them).

## How the table is searched

`ramvsum/states.py` loads the whole circuit once in a libngspice session and drives the code bits by `alter`. It sweeps
the I word 0 to 31 with Q at word 0 and the reverse, predicts every pair as S21(wi, 0) + S21(0, wq) - S21(0, 0), and
picks for each state the pair and common amplitude that minimise the phase and amplitude errors. Because both VGAs'
output conductance loads `sum` in the real state, each pick is refined on the whole circuit over its 3 x 3
neighbourhood, and the 16 pairs are then confirmed (.ac at 2.3 GHz, S11 and S22 from 2.2 to 2.4 GHz, .noise at
state 8). S22 comes from a second .ac of each confirmed pair with the output port's source driven and the input
port's source idle, both ports still 50 ohm. The bench prints each state's gain, phase, error and prediction, the
worst state, the I-Q span, each VGA's word-0 isolation, and `mid_offset_deg`, state 8 against the superposition of its
own pair's two single-VGA sweeps (a shared pad whose current moves with the state turns it).

At each nominal corner the bench also searches a table on the behavioural model (below) and confirms its 16 pairs on
the same circuit. The rows judge whichever of the two confirmed tables scores lower on the search's own cost (squared
RMS phase error plus six times the RMS amplitude error, squared), and the bench prints which one it kept (`table
judged at ...`). The model's table, searched over every pair, often wins, because the whole-circuit search only moves
one word either side of its superposition pick. At ff_cold that took the RMS amplitude error from 0.206 dB (over the
0.2 dB stretch row) to 0.083 dB. A mismatch sample has no model, so its table is always the whole-circuit search's.

A table is searched for one temperature, supply and pair of reference currents, and is not shown to hold the rows
elsewhere. A table searched at 27 C and 1.8 V and kept fails the RMS phase error row at the slow corner with high
passives at -40 C and 1.71 V, so the host must search and write the table again when the temperature or the supply
moves.

## The behavioural model

`ramvsum/model.py` builds each word pair's S21 at 2.3 GHz from block runs at the same corner, and `ramvsum/ports.py`
runs the blocks inside the `states` bench, in the same libngspice session, on `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST` (the extracted core where it is drawn). The blocks are port runs of the top netlist with the
buffer's input cut off `sum`:

- the core side (core, both DACs, bias) with each pad and `sum` on an ideal source: one VGA swept over its 32 words
  with the other at word 0, at three DC levels of `sum` spanning its level on the whole circuit from word pair
  (31, 31) to (0, 0). Each run gives the short-circuit currents at `sum` and the four pads for the input at 1 V, the
  5 x 5 port admittance and the DC current at `sum`;
- the buffer into 50 ohm at 13 levels over the same span (its port admittance and its output for each port);
- the package alone, each pad's lead impedance.

A pair takes both VGAs' responses by superposition at each level, sits at the level where the DC current at `sum`
balances, and the node equation of `sum` and the six pads through the leads gives S21 (the module's docstring has the
equations). Sum's DC level moves by about half a volt over the word pairs, and the steering devices' output moves with
it: built at each VGA's own level, the model missed the confirmed states by 2.5 deg at tt; at the pair's own level it
agrees to about 0.2 deg. `states` prints the model against the 16 confirmed states (`model_err_deg`, phase relative to
state 0), then searches the table on the model and confirms those 16 pairs on the whole circuit. The model is built
on the nominal devices of each corner; a mismatch sample's table is searched on its own transistors, and such a run
prints no model figures. Coupling between the core side and the buffer other than at `sum` (their shared bias net)
is left out of the model.

In the `make datasheet` run on b3f1a1f (nominal devices, extracted core):

| corner | model_err_deg | whole-circuit search, RMS phase / amplitude | model table confirmed on the circuit |
|---|---|---|---|
| tt | 0.15 | 0.65 deg / 0.148 dB | 0.61 deg / 0.118 dB |
| ss_cold | 0.18 | 0.90 deg / 0.149 dB | 0.84 deg / 0.156 dB |
| ss_hot | 0.21 | 0.95 deg / 0.141 dB | 0.77 deg / 0.110 dB |
| ff_cold | 0.13 | 0.57 deg / 0.206 dB | 0.57 deg / 0.083 dB |
| ss_hot_lowrc | 0.15 | 0.61 deg / 0.079 dB | 0.56 deg / 0.085 dB |

The model's table, searched over every pair, is as good as the whole-circuit search or better at each corner, because
the whole-circuit search starts from the superposition of S21 itself and refines only one word either side.
The table that `tran` sends and the rows judge is still the whole-circuit search's.

## S-parameters

`make sparams CORNER=ff` (a process or a locked corner's name, as for `make states`) runs the `sparams` bench of
`benches/whole/sparams.toml`, which is the IP's configuration with that one bench added and is kept out of CI. The
bench searches the table at that corner on the whole circuit (as `states` does), then runs ngspice's `.sp` analysis
of the whole circuit between two 50 ohm port sources (`portnum`, with the input coil and the package leads) for each
of the 16 states from 1 to 4 GHz in 50 MHz steps, and writes one Touchstone file a state (`wrs2p`). The files are
copied to `build/sparams/CORNER/state00.s2p` ... `state15.s2p`, read back with scikit-rf (`ramvsum/touchstone.py`),
and the band's figures printed: each state's S21 gain and phase at 2.2, 2.3 and 2.4 GHz, and the worst S11 and S22
from 2.2 to 2.4 GHz with their state. In Python:

```
import skrf
state = skrf.Network("build/sparams/tt/state08.s2p")
```

From `make sparams CORNER=...` at each locked corner on f4c9ee4 (the table searched at that corner):

| corner | S21 at 2.3 GHz, 16 states | S21 from 2.2 to 2.4 GHz | state 15 against state 0 at 2.3 GHz | worst S11 in band | worst S22 in band |
|---|---|---|---|---|---|
| tt | -0.11 to +0.39 dB | -0.38 to +0.89 dB | 90.6 deg | -20.8 dB | -3.1 dB |
| ss_cold | -0.55 to +0.03 dB | -0.85 to +0.46 dB | 90.8 deg | -21.8 dB | -2.9 dB |
| ss_hot | -1.75 to -1.34 dB | -2.18 to -0.95 dB | 90.7 deg | -19.6 dB | -3.8 dB |
| ff_cold | +0.92 to +1.47 dB | +0.63 to +1.72 dB | 88.5 deg | -22.8 dB | -2.4 dB |
| ss_hot_lowrc | -1.40 to -1.07 dB | -1.79 to -0.60 dB | 90.0 deg | -20.6 dB | -3.7 dB |

The `.sp` figures at 2.3 GHz agree with the `.ac` figures of `states` (S21 of each state, worst S11). That table is
from before the output match, with only the core drawn: the output was the bare follower, about 3 dB of return loss.
With the back-termination and every cell drawn, S21 is about 3 dB lower and S22 is the project row above (-10.6 dB at
ff_cold to -18.0 dB at ss_hot, `states`); `make datasheet` on 0586c39 runs `make sparams` at tt, and its datasheet
gives the band's S11 and S22 there.

## The transient bench

`ramvsum/tran.py` searches the table at the corner in force, then runs one ngspice transient of the whole circuit with
`rtl/phase_table.sv` in the loop (Icarus through d_cosim): reset for 30 ns, 16 writes and 16 reads over the serial port
at a 50 MHz clock with the carrier off (11.3 us), then a -30 dBm carrier at 2.3 GHz while the code steps 0 to 15, each
state held 60 ns (50 ns to settle, then a 23-cycle window). It prints each state's gain and phase error beside its .ac
gain, and exits non-zero, printing no figure, unless every entry reads back as written, every window is whole with a
finite phase, and each state's gain is within 3 dB of its .ac gain.

## The logic bench

`benches/logic/phase_table_tb.sv` is a self-checking Icarus bench of `rtl/phase_table.sv` around a model of the
table written from its frame description: it keeps the frame as a list of bits and decides on read, write and miso
from the count of rising edges. It runs directed frames (writes and reads of every entry, frames of 15, 16, 17, 32
and 48 clocks, cs_n raised at every point of a frame, rst_n asserted in a write and in a read's data bits, the code
changing on the commit edge) and 2,000 random frames from a fixed seed, and compares miso, wi and wq with the model
just before and after every sclk edge and after every change of cs_n, rst_n and code. `benches/logic/reset_tb.sv`
checks every output bit alone for X or Z, for all 16 codes, at power-up and after a reset in the middle of a read.
`ramvsum/logic.py` runs both as the `logic` bench (`make logic`), which prints `failures` and `reset_unknown_bits`
and fails on a compile error, a missing figure or too little activity. On 712e11f the design gives 0 and 0 over
168,053 comparisons; a module that leaves the table at zero gives 197,359 failures and one with unreset outputs 640
unknown bits (`tests/test_logic.py`).

## The logic flow

`make flow` takes `rtl/phase_table.sv` through the stock OpenROAD flow on sky130hd (`flow/config.mk`,
`flow/phase_table.sdc`), stage by stage in `build/flow/`, and times the routed design in OpenSTA one corner at a
time (`flow/sta.tcl`: the slow ss 100 C 1.60 V and fast ff -40 C 1.95 V Liberty, a 5% derate early and late,
propagated clocks, parasitics from the kit's RCX rules). The flow repairs at both corners. `ramvsum/flow.py` prints
`setup_slack_ns`, `hold_slack_ns` (the worse corner each) and `violations` (router DRC, antennas and KLayout DRC), and
prints no figure when a stage, a report or a line of one is missing. sclk is 50 MHz. The host launches mosi and cs_n
on the falling edge (4 ns at most) and samples miso on the rising one (4 ns of output delay); code arrives 6 ns after
the edge and the DAC words get 12 ns, which with the DAC's own 24 ns at most stays inside its 50 ns. In the run on 306a63e (142 s) setup slack is
1.32 ns (slow, code to wq), hold slack 0.18 ns (fast, the falling-edge read shift) and there are no violations.

## Planted faults

Each `[[fault]]` in `signoff/ramvsum.toml` is a patch that `signoff run` applies to a copy of the project; the check
passes only if a row that passes on the design fails on the copy.

| patch | slip | caught by |
|---|---|---|
| `tests/faults/q_dac_on_i_bits.patch` | the Q DAC on the I word's bits in `spice/ramvsum.spice` | row `phase_rms` (31.4 deg at tt on a patched copy of b67d1c1) |
| `tests/faults/dump_on_vdd_buf.patch` | the core's dump port on the buffer's supply pad | row `word0_isolation` (17.2 dB at tt on a patched copy of b67d1c1) |
| `tests/faults/network_return_on_vss.patch` | the core's network ground port on vss instead of vss_in | row `iq_span` (87.2 deg at tt on a patched copy of b67d1c1) |
| `tests/faults/dac_sp_crossed.patch` | the two DACs' positive steering outputs crossed in `spice/ramvsum.spice`, so each VGA depends on both words | row `model_agreement` (15.0 deg at tt on a patched copy of 712e11f; phase, amplitude, gain, span and isolation rows fail there too) |
| `tests/faults/miso_on_rising_edge.patch` | the read register of `rtl/phase_table.sv` on the rising sclk edge, so a mode-0 host reads each entry one bit late | row `logic_bench` (6,282 failures on a patched copy of 712e11f) |
| `tests/faults/outi_dead_end.patch` (in `signoff/core.toml`) | a dead-end route left on outi in `layout/core.tcl`; DRC and LVS still pass | the core's matching check, `ramvsum/matching.py` (outi 10.8 fF over outq) |

The circuit faults patch the top netlist, which stays schematic when the core is drawn. The core's dump port on vdd, the
slip nearest to the first supply fault, leaves word-0 isolation at 35.5 dB at tt and 32.1 dB at ss_hot_lowrc on a
patched copy of b67d1c1: the dump decoupling then joins the load's, so it is caught at one corner only and is not
planted.

## The four-quadrant version

`ramvsum4q` is the same receiver element over the whole circle: 60 states of 6 degrees from 0 to 354 degrees (state
k = 6k degrees), selected by a 6-bit code through a 64-entry table. Each VGA's steered current goes to one of two
summing loads, chosen by a sign bit, and the output stage takes their difference, so a VGA routed to the second load
adds its vector reversed. It is being built beside the 90-degree version, which stays as it is and shares its network,
DACs and bias. `signoff/ramvsum4q.toml` holds its locked rows; so far only its logic is built, and every other row,
cell and fault stands in `signoff/pending` (the run ends SIGNOFF OPEN).

```
 rfin -> quad_rc -> outi -> vga3_i --+-- sign_i --> sum_p --+
                 -> outq -> vga3_q --+-- sign_q --> sum_n --+--> out4q (sum_p - sum_n) --> rfout (50 ohm)
                          the rest of each VGA's current --> dump (vdd_dump)
   phase_table4q: code[5:0] -> sign_i, wi[4:0], sign_q, wq[4:0]
```

The table, `rtl/phase_table4q.sv`, works as the 90-degree one with 24-bit frames:

| bits | field |
|---|---|
| [23] | 1 read, 0 write |
| [22:17] | address |
| [16:12] | 0 |
| [11] | sign_i |
| [10:6] | wi |
| [5] | sign_q |
| [4:0] | wq |

A write commits on the 24th rising sclk edge, a read returns the entry on miso in the last twelve bits, and reset
clears every entry (muted). Its self-checking bench and reset test (`benches/logic/phase_table4q_tb.sv`,
`reset4q_tb.sv`, run by `python -m ramvsum.logic4q` as the `logic` bench of `ramvsum4q.toml`) give 0 failures over
320,050 comparisons and 0 unknown bits; a table that stays at zero gives 331,486 failures and one with unreset outputs
3,072 unknown bits (`tests/test_logic4q.py`). Its sign bits can pulse between codes (see `doc/failures.md`), which the
sign-select stage must ride through.

The sign-select stage was chosen by a study at tt and ss_hot on schematic leaves (`benches/study/form1_run.sh CORNER`
and `form2_run.sh CORNER`, results in `doc/failures.md`, "Sign-select study"). Two summing loads with an AC-coupled
source-coupled output stage (form 1) hold power (47.5 mW) and S11, reach P1dB only on the limit (-8.00 dBm at tt,
state 23, against the gain at -30 dBm), and miss NF (16.24 dB at tt, 17.72 dB at ss_hot, state 8) and the 1 dB balance
of the two paths (+1.58 dB). The sign chosen at the network's input (form 2) misses P1dB by 3 to 5 dB. Form 1 is the
one to build; its output stage is still open, because the variant that cancels its tail noise (both drains used) costs
P1dB (`doc/design_review.rst`, rows 67 to 73).

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells: quad_rc, vga, sum_load, dump_decap, buffer, dac5, bias |
| `spice/` | `core.spice` (network, both VGAs, load, dump decoupling) and `ramvsum.spice` (the IP) |
| `layout/` | `core.tcl`, the core's Magic script, and `picture.py`, which draws `doc/core.png` from the GDS |
| `rtl/` | `phase_table.sv` |
| `flow/` | the phase table's OpenROAD flow configuration, constraints and timing script |
| `benches/logic/` | the phase table's self-checking bench and reset test |
| `benches/blocks/` | block design benches on the schematic leaves, the core's S11 deck, the phase table's d_cosim bench |
| `benches/whole/` | whole-circuit decks on the extracted core, and the S-parameter bench's configuration |
| `ramvsum/` | measurement code, table search, the behavioural model, the command benches, the Touchstone reader, the finger folding, the core's matching check and the datasheet generator |
| `doc/` | the datasheet (written by `make datasheet`), design failures, the design review, the crossings and the plots |
| `signoff/` | the core's and the IP's configurations, their locked limits and the pending list |
| `crossings/` | the configuration that adds the crossings to it, kept out of CI |
| `tests/` | tests of the measurement code; `tests/cases/` holds the decks they run, `tests/faults/` the planted faults |
| `benches/study/` | the four-quadrant sign-select study's decks and run scripts, outside CI |
