# Design failures

Each entry is a failure met while building ramvsum, with its cause and the fix that is in the design now.

## Circuits

**Follower oscillated near 11 GHz in transient.** The whole circuit with the package leads rang at 10.9 to 11.2 GHz
(35 mV peak to peak at rfout, word pair (0, 0), tt) in bursts that never died out, while every .ac figure looked
normal. The follower is loaded by its source capacitance and its gate return runs through the core's decoupling and both
ground leads, which makes a Colpitts oscillator: the real part of the impedance at rfout and at vdd_buf was negative from
9 to 11 GHz. The transient showed it first as a time step of a fraction of a picosecond. Fix: a 50 ohm gate stopper
(six res_high_po bars) in `buffer`. The ring then decays below 1 mV within 50 ns of the operating point at tt and at
ff_cold. A first 100 ohm stopper held the ring too, but its noise raised NF at ss_hot to 16.10 dB, over the limit.
Checked again once the junction model below was mended, since that transient may also have held its chatter: without
the stopper, .ac at word pair (0, 0) and tt still gives -4 ohm at rfout from 15 to 19 GHz and -10 ohm at `sum` from
21 to 24 GHz, and with it both stay positive, so the stopper stays. Later the stopper turned out to be the largest single noise term after `sum` (16% of the output
noise at ss_hot_lowrc, state 8), because its noise is in series with the signal. It is replaced by an RC from `sum` to
the buffer's vss (40 ohm of res_high_po and 0.25 pF), nearly noiseless at 2.3 GHz and damping near 15 GHz. Without any
damping the least real part of the impedance was -4.7 ohm at `sum` (19 to 22 GHz) and -3.0 ohm at rfout (11 to 16 GHz)
at ff_cold, word pair (0, 0); a 10 or 25 ohm drain resistor left it negative, 50 ohm cost 0.6 dB of gain, and an RC
from the follower's source cost 0.5 dB. With the RC the least real part from 1 to 30 GHz is 2.8 ohm at `sum` and
4.4 ohm at rfout at tt (`output` bench, which now prints both), and a 2 mA kick into `sum` rings down within 20 ns.
Note that a kicked transient without damping also rang down: only the .ac real part tells the two apart.

**I-Q span short with the leads in place.** With the dumps and the load on one vdd, the span was 86.7 to 87.5
degrees at the first four corners, and 84.9 at ss_hot_lowrc, and word-0 isolation 20.7 to 26.8 dB. The first fix
tried, the dumps on a pad of their own with 29 pF of decoupling, gave only 87.5 degrees and 31 dB at tt, and 22 to
130 pF more on either pad changed nothing (87.5 to 87.7 degrees). An undecoupled dump pad gave 89.0 degrees but 19 dB.
Shorting one lead at a time found the cause: with the core vss down-bond shorted the span was 89.9 degrees and the
isolation 40.7 dB. The network returned the RF input current to the core vss, so its 0.25 nH down-bond moved the whole
die, `sum` included, by 19 mV (1 V source) against board ground in every state, and the follower copies `sum` against
board ground. Fix: the network returns to a ground pad of its own, vss_in, and the dumps to vdd_dump with 58 pF of
decoupling (29 pF left the isolation near 36 dB at ff_cold). Span 90.0 to 91.1 degrees and isolation 34.0 to 44.1 dB
at the five corners (clean-clone CI run of commit e760793), close to what `dac5` alone gives at each (35.8 dB at ss_hot_lowrc, 44.0 dB at tt). The same
ground bounce had cost most of the gain at ss_hot_lowrc: -4.03 dB there now against -7.73 dB.

**NF at the slow, hot corners.** With the network on its own ground pad, NF at state 8 was 16.11 dB at ss_hot and
16.34 dB at ss_hot_lowrc, against 16 dB and the 15 dB design target, once each MIM's plate capacitance was counted.
Attempts, each run with `states` (NF at ss_hot_lowrc unless named):

1. Network impedance 1.5 times higher (155 ohm, 0.45 pF, w R C = 1.06 at tt), VGA coupling capacitor 4.1 down to
   1.8 pF, steering pair L 0.25 down to 0.2 um: 1.4 dB better on the first ground arrangement. 1.3 and 2 times the
   impedance were worse (S11 -10.2 dB at ss_hot at 2 times); a narrower steering pair (100 um) lost span.
2. Common-source device 250 um at 6.1 mA, biased from its own reference diode fed by a pmos copy of ibias: another
   0.3 to 0.4 dB. More current (7.0 mA) bought 0.2 dB for 3.4 mW and ran the steering pair out of headroom at ss_hot.
3. After `sum`: the gate stopper replaced by an RC shunt (entry above), a 375 um follower with its deep n-well tied to
   its source, the output DC block's bottom plates on the follower's source, the load 50 up to 57 ohm (the steering
   devices keep 0.13 V out of triode at ss_hot). Together 1.2 dB. More buffer current (10 to 13 mA) bought 0.13 dB.
4. With 1 to 3 merged: 15.15 dB at ss_hot_lowrc and 14.86 dB at ss_hot, but the span fell to 86.1 to 86.6 degrees,
   because the DC block's plate capacitance at rfin returned the input current through the core ground again. With
   the whole network over a deep n-well tied to its ground pad the span is back at 90.8 degrees, and NF is 16.15 dB
   at ss_hot_lowrc and 15.42 dB at ss_hot: part of the earlier NF was the die's ground bounce driving the CS sources
   against their gates.
5. On that ground, a sweep of one size at a time at ss_hot_lowrc (NF from 16.15 dB): coupling capacitor 3.2 pF
   15.83, 4.1 pF 15.94, 1.15 pF 16.46; CS device 350 um 15.51 but word-0 isolation 32.7 dB, 300 um 15.77; steering pair
   100 um 15.68 (isolation 31.3 dB), L = 0.15 um 15.53. Together, L = 0.15 um and 3.2 pF gave 15.20 dB, and network
   bars 10 percent longer (170 ohm, w R C = 1.17 at tt) 14.72 dB; 20 percent longer was worse at ss_hot (15.09 dB, S11
   -13.1 dB) and a 60 ohm load added nothing. Kept: NF 11.5 to 14.9 dB at the five corners, the worst 14.87 dB at
   ss_hot.

**Steering pair 0.010 V out of triode at the fast, hot, high-passive crossing.** At ff, 1.71 V, 85 C with high
resistors and capacitors, `sum` sits lowest at word pair (31, 31) and the steering devices were 0.010 V out of triode
(output design bench), against 0.1 V, while the CS devices kept 0.42 V. The summing load was tried first: 50 ohm gave
0.105 V but NF 15.30 dB at ss_hot against the 15 dB design target, and 53 ohm 0.065 V. Fix: the steering gates come
down instead, so margin moves from the CS device to the steering device. Both DAC loads return to vdd through one
shared resistor of six load units (about 250 ohm), which the DAC's fixed 37 units of current drop by 93 mV at tt and
110 mV at that crossing, where the loads are highest; sp minus sn is unchanged. The steering margin there is 0.132 V
(output bench) and 0.143 V (frontend bench), the CS margin 0.31 V at ss_cold and 0.26 V at ss_hot at least, and the
I-Q angle move at the gates fell from 4.7 to 2.6 degrees at that crossing and from 2.07 to 1.83 degrees at tt. It
costs about 6 percent of CS current and 0.1 to 0.4 dB of gain. NF at state 8 went from 12.90, 12.30, 14.75, 11.29
and 14.32 dB to 13.23, 12.41, 14.78, 11.17 and 14.37 dB at tt, ss_cold, ss_hot, ff_cold and ss_hot_lowrc, so ss_hot
keeps 0.2 dB under the 15 dB design target; P1dB at tt went from -2.51 to -1.92 dBm; the worst RMS phase error of the
10 mismatch samples is 0.64 to 1.26 degrees at the five corners. The amplitude error at ff_cold rose from 0.133 to
0.206 dB, just over the 0.2 dB stretch row (the binding row is 0.5 dB). Every row holds at the five corners with
mismatch (`make datasheet` on b3f1a1f) and at the crossing (`make crossings`). The CS margin is taken over word pairs
(31, 0), (0, 31), (16, 16), (31, 31) and (0, 0) in the frontend bench; (16, 16) lies within two words of the DAC's
balance word, where the CS drain sits lowest.

**Buffer current collapsed at the largest summed current.** With a standard-Vt follower, `src` sat at 0.33 V at word
pair (31, 31), and the 0.15 um current source fell to 6.2 mA at tt and 4.7 mA at ss_cold. Fix: a low-Vt follower of
250 um, which lifts `src` by about 0.2 V (7.6 mA at tt, 6.8 mA at ss_cold).

**Follower gain short of its budget.** The follower and current source output conductance (about 7 mS) and the `src`
capacitance loaded the 50 ohm port, giving -3.8 to -4.1 dB at tt. Fix: the wider low-Vt follower (-3.13 dB); its input
capacitance stays small because its body follows its source.

**Bias copies 7 to 12 percent low.** A plain diode-connected 0.15 um reference sat at Vds = 0.9 V while its copies in the
VGAs and the buffer sit at 0.55 to 0.85 V, so the VGAs ran at 5.27 mA and the buffer at 7.45 mA. Fix: a 3 kohm drain
resistor puts the reference diode at about 0.6 V, and vbg and vbuf are both taken from its gate (5.94 mA per VGA).

**Wrong sizing rule in quad_rc.** The RC shunt capacitor had been sized as 1/(2 pi f R) less the VGA input load. With
equal loads on both outputs the ratio of the two outputs is exactly j omega R C, so the loads drop out, and the rule left
the gates 0.18 dB apart. Fix: C from R alone (0.004 dB).

**Gate level 0.8 dB under budget.** The 0.25 pF VGA input added to both shunt paths and the 1.8 pF coupling capacitor
lost 1.1 dB, so each gate saw -3.3 dB against -2.5. Fix: 112 ohm branch resistors, a 4.1 pF coupling capacitor and a
5.0 nH input coil (-2.42 dB at tt).

**I-Q angle moved 0.68 degree over the word pairs.** With both VGAs on, `sum` returns through the on steering device's
output conductance and the CS device's Cgd into each gate. Fix so far: steering pair L of 0.25 um and the larger coupling
capacitor (0.41 degree at tt). A longer L lowers word-0 isolation, because the leak at word 0 is the off device's
capacitance. The remaining move is listed as open.

**Unconnected second VGA in a block bench.** In a first dac5 bench the Q VGA output went to a node of its own, so only one
VGA reached `sum`. The transient showed it because the amplitude before the code step was nearly zero. Fix: both outputs
on `sum`.

**The whole die chattered against the board in transient.** At word pair (0, 0), the state that reset leaves, and
intermittently at every other pair, a transient of the whole circuit with the package leads never settled: every die
node, rfin and the code-bit inputs included, jumped 5 to 30 mV together against the board from one time point to the
next, and the time step stayed near 1 ps (35,000 points in 100 ns at tt). An .ac scan of the real part of the impedance at
the supply and RF pads and at `sum`, from 1 GHz to 10 THz, showed no negative resistance, and the jumps kept their size with reltol 1e-4, Gear
integration or a damped trapezoidal rule, so it was not a circuit oscillation. Taking elements out one at a time
(5 ns runs at tt) found it: with the kit's pw2dn diode (the follower's p-well to deep n-well junction in `buffer`)
replaced by a capacitor of the same 0.39 pF, the transient is quiet at (0, 0), (16, 16) and (31, 0), with 200 ps steps.
The kit's ps2dn diode beside it is harmless. Fix: the junction is a capacitor whose value is the kit's own area and
sidewall terms at 0.7 V reverse bias, with the corner's sw_pw_dnw_cj; its leakage (under 1 pA) is left out.

**Compression sweep misread at small input levels.** The compression bench's transient at state 8 (tt) gave -0.12 dB
at -30 to -26 dBm input and -0.85 dB from -22 dBm on, while .ac gives -0.73 dB for that pair. Settling 60 carrier
cycles in place of 12 changed nothing. The low levels were the wrong ones: the die's chatter (see the entry
above), a few mV at rfout, falls partly into the 2.3 GHz bin and moves a 6 mV carrier by 0.6 dB. Fix: the sweep starts
at -20 dBm, and the bench fails unless its small-signal gain is within 0.5 dB of the .ac gain of the same pair
(0.14 dB at tt). The chatter itself is fixed since.

**Weak pmos mirror in the VGA bias.** With 4/1 um units the pmos copy of ibias needed 1.38 V, which pushed the copy
into triode and gave 4.09 mA per VGA instead of about 6. Fix: 8/0.5 um units and no drain resistor.

**Output match: S22 -3.1 dB with the follower alone.** The follower's output impedance is its 1/gm, 7 to 12 ohm over
the corners, so S22 was -3.1 dB at tt and -2.4 dB at ff_cold (`states`, which now drives the output port for S22 in
each confirmed state). Attempts, each `signoff sim signoff/ramvsum.toml states` at the five corners on the extracted core
with the other leaves schematic, against the bounds of NF at ss_hot at most 0.5 dB over 14.78 dB, gain at least -6 dB
and P1dB at least -6 dBm at tt: (1) a back-termination of seven 160 ohm bars (23 ohm) between the DC block and the
pad gave S22 -12.3 dB at tt and -15.5 dB at ss_hot but -9.6 dB at ff_cold, where the follower is strongest and the
bars are low, for 2.8 dB of gain at tt, 0.45 dB of NF at ss_hot and no current; (2) a follower that matches by its own
1/gm, 30 fingers on a 2.4 mA source, gave -11.9 dB at tt and saved 5.6 mA (10 mW), but cost 1.0 dB of NF at ss_hot
(15.77 dB) and 3.3 dB of gain; (3) six bars (26.7 ohm) gave -11.1 dB at ff_cold but 15.28 dB of NF at ss_hot, 0.50 dB
over. Kept: seven bars of 1.75 um (24.6 ohm at tt), S22 -10.4 dB at ff_cold, -13.4 dB at tt and -17.1 dB at ss_hot,
NF 15.26 dB at ss_hot (0.48 dB more), least gain -5.18 dB at ss_hot, P1dB -1.5 dBm at tt (-1.9 dBm before, `make datasheet` on
b3f1a1f), supply current unchanged. Both margins are thin (0.4 dB of S22 at ff_cold,
0.02 dB of the NF bound), because the follower's 1/gm and the bars' sheet resistance both rise from ff_cold to ss_hot,
so any fixed resistor trades one end against the other. Once every cell was drawn, the DC block grew from six to nine 30 x 30 um MIMs
(10.9 to 16.4 pF): its -j7.5 ohm at 2.2 GHz at ff_cold set the worst point, and nine units took S22 there from -10.44
to -10.64 dB with no NF cost.

## Benches and tools

**Model read the buffer between three levels.** The behavioural model first ran the buffer at the same three DC levels
of `sum` as the VGA sweeps. At the lowest level the buffer's current source is out of saturation, so its response bends
there more than linear interpolation between three points follows: with a trial buffer whose source sits lower still,
`model_err_deg` at ss_hot was 1.39 deg against the 1.5 deg row, and 0.25 deg with seven levels. A buffer level costs 3
port runs against 448 for a level of the sweeps. Fix: the buffer has a grid of its own, 13 levels over the same span.
On the design, `model_err_deg` went from 0.48 to 0.18 deg at ss_hot and from 0.24 to 0.19 deg at tt (`signoff sim
signoff/ramvsum.toml states --samples 0`), and the model table's amplitude error on the circuit at ss_hot from 0.31 to
0.11 dB.

**Stale netlists.** `make netlists` keeps a netlist that is newer than its schematic, so a netlist copied in by hand
survives a schematic edit. Runs that compare variants must `touch xschem/*.sch` first.

**Supply power taken at one word pair.** The power bench ran at word pair (16, 16) alone, on the ground that the
steering keeps each VGA's current fixed. The buffer's current is not: it follows the level of `sum`. At tt the
pairs give 42.2 mW at (0, 0), 39.4 mW at (16, 16) and 37.4 mW at (31, 31). Fix: the bench runs all three and the
row takes the largest, naming its pair.

**d_cosim tightens the time step.** With any XSPICE device in the circuit, ngspice prints "Reducing trtol to 1 for
xspice 'A' devices", and `.option trtol=7` does not undo it. Any lightly damped ring then costs about seven times as
many steps.

**Models fail outside the session's start-up.** A deck run with plain `ngspice -b` stopped with "Pclm is not positive"
on devices with nf > 1. The kit's model cards need `set ngbehavior=hsa` (and `set ng_nomodcheck`) before the netlist is
read. Fix: the transient bench writes both into its run folder's `.spiceinit`.

**No time-step bound once the carrier starts.** ngspice's maximum step defaults to the print step, so a transient that
must resolve a 2.3 GHz carrier after a 12 us serial write either crawls through the write or undersamples the carrier.
A first bound, an unconnected pulse source with an edge every 22 ps, made it worse: ngspice cuts the step to a tenth
of the gap after each breakpoint, so the carrier phase ran at 4 ps steps (30,000 points in 150 ns at tt) and the
bench did not finish in 5 minutes. Left alone, the truncation-error control took 27 to 36 ps steps, too sparse for
the window's DFT (27 ps at most). Fix: a sine at three times the carrier, starting with it, across 1 ohm and 1 pF in
a circuit of its own; following its charge holds the step near 8 ps (17 ps at most), and the whole bench runs in
4 minutes at tt.

**Lost results between analyses.** Vectors made with `let` inside an analysis plot vanish at the next analysis or at
`destroy all`. Fix: result vectors are made in the const plot before the loop.

**Trapezoidal run stopped with "timestep too small".** A settling transient with the maximum step equal to the print step
failed. Fix: print step 4.35 ps and maximum step 5 ps.

**`noisy=0` before the value.** ngspice rejects `R a b noisy=0 50` with "unknown parameter (50)": the value comes first.

**Logic bench saw miso unknown after reset.** A first version of the phase table's bench set its inputs with
declaration initialisers, and miso stayed X after the power-up reset (58 failures). In Icarus an initialiser makes no
event, and the table clears its counter, shift register and read register on a falling edge of rst_n and not cs_n,
which was low from time 0 without ever falling, so the reset pulse cleared only the table. In silicon the clear is a
level and holds. Fix: the bench drives every input from 1 ps in its initial block. The RTL stays as it is, because
naming both rst_n and cs_n in the sensitivity list does not elaborate in Yosys's read_slang.

**Flow timing saw no parasitics.** The first OpenSTA run on the routed phase table reported 646 nets without
parasitics, because OpenROAD's extraction does not annotate the timer in the same session. Fix: the timing script
writes the SPEF and reads it back, as the flow's final report does. It then counts only pins whose net has loads, since
the clock tree's load cells and one unused adder output have none.

**Thin setup margin from code to the DAC words.** A first budget of 6 ns in and 10 ns out left 4 ns for code to wi and
wq, and setup slack at the slow corner was 0.21 ns, because each code bit fans out to about 100 mux selects ahead of
the 16 to 1 mux. Fix: the words get 12 ns (an 8 ns output delay), which the DAC's own settling (at most 24 ns with the carrier on)
leaves room for within 50 ns; slack is now 1.32 ns.

**DAC settling read on the carrier's start-up.** The dac5 bench stepped the code 20 ns after the carrier started and
read 52 to 64 ns against the 50 ns target. Starting the carrier leaves a DC offset on the VGA gates (10 mV on the Q
gate at 15 ns) that decays with the gate bias RC, about 35 ns, and the step was read against that moving reference.
Halving the DAC's 1.8 pF MIMs on sp and sn did not move the figure (58.05 ns at tt) and cost 0.35 dB of word-0
isolation on the whole circuit, so it was not kept; a quarter of the gate resistor gave 24.6 ns in a scratch netlist
but would cost NF. Fix: the bench steps the code again 200 ns after the carrier starts, holds each code 240 ns and
reads that pair against the end of each hold with the same 0.1 degree criterion (`settle_warm_ns`): 13.4 to 23.9 ns at
the five corners on the unchanged design (`signoff sim benches/blocks/blocks.toml dac5`). The first pair is still
printed as `settle_ns`, and `carrier_drift_deg` gives the start-up's own drift, 0.19 to 0.35 degree from 15 to 215 ns
after the carrier starts; `tran` reads its first state 70 ns after the carrier starts, where it is about 0.02 degree.

## Drawing the core

**Resistors came back as res_generic_po.** The first whole-core GDS failed LVS with six res_generic_po in the layout
and six res_high_po missing. The network and VGA parts had each written a GDS of their own cell before the core's was
written, and every resistor cell written earlier in the session came out of the core's GDS without its poly-resistor
marker (86/20); only the load, generated after them, kept it. Fix: the script writes one GDS, from the core.

**Saving by path renamed the cell.** `save build/mag/core_net` named the cell `build/mag/core_net`, and signoff found
no cell `core_net` in the GDS. Fix: the script works inside build/mag and saves cells by their bare names. A later
`load core_vgas` also read an old `core_vgas.mag` and painted over it, so each part deletes its .mag first.

**MIM array plates off their pitch.** The first decoupling array's top-plate stubs broke metal-4 spacing (met4.2) at
every column: the kit's array puts each column's plate 0.73 um left of its pitch centre, because the bottom-plate
strap sits on the plate's right. Fix: the stubs are placed from the plate's centre.

**rfin via too close to the shunt capacitor.** The via3 pad that takes rfin up to metal 4 sat 0.8 um from the shunt MIM
(capm.11 in Magic, capm.2b_a in KLayout). Fix: 1.5 um further out.

**Tail to sum, 17.6 fF per VGA.** The first extracted core gave word-0 isolation of 33.1 dB at ss_hot against the
project row's 33 dB; deleting only the two tail-to-sum capacitances from the extracted netlist gave 38.1 dB. At word 0
the dump device is on, so the tail swings with about the gate's amplitude and the coupling feeds it into sum. Layer
erasing showed about 12 fF from the facing local-interconnect contact columns of the steering pair, 2.3 fF from their
metal-1 columns and 3 fF from the straps. Fix, in four steps each extracted: drain contacts kept on the axis half of
each column and source contacts on the far half (5.9 fF), the straps 1.2 um apart (5.1 fF), contacts over 30% of the
column (4.6 fF) and a vss strip between the sum and tail straps (2.0 fF). Isolation at ss_hot is now 37.4 dB. The
shorter contacts add an estimated 3 ohm of diffusion resistance on each side of the steering devices, which a
capacitance-only extraction does not see.

**Negative resistance at sum with the drawn core.** The stability bench on the extracted core gave a least real part
of -0.10 ohm at sum near 6.4 GHz at tt (-0.01 ohm after the tail fix), where the schematic had kept 3.8 ohm: the core
adds capacitance at sum. Fix: the damper's capacitor from 0.25 to 0.35 pF, which keeps at least 1.9 ohm at the five
corners for 0.2 dB of NF at ss_hot. A 32 ohm damper resistor instead left -0.41 ohm at tt.

## Drawing the DACs, the bias block and the buffer

**LVS refused the wire estimates.** The first LVS of dac5 failed with "the schematic holds ideal elements: Cw1, Cw2".
The drawn cell carries its own wiring, so each leaf's estimates leave it in the commit that adds its layout. The
DAC's sp and sn now carry 104 to 109 fF each in the extracted netlist against 30 fF estimated, nearly all of it the 5%
that Magic puts between a MIM's plates.

**One device cell generated twice.** Bits 0 and 1 of dac5 use the same 0.5 um switch, and asking the generator twice
for the same parameters returned the same cell, which Magic then saved again with "Magic error: writing out-of-date
timestamp". The script now generates it once and places it twice. Note that the Makefile's check for "Error" in the
Magic log is case sensitive and does not see this message (the core's log holds one too, for a cell saved once more
after placing).

**dac5's end dummy counted as a device.** The dummy finger beside the reference diode had its gate on the shared
iunit strap and its source and drain on t0, so LVS found 28 nfets against 27. Netgen drops a dummy only when all its
terminals are on one net: the gate strap now stops before the last gate, which is tied to t0.

**bias: ibias left off two gates.** A via1 and via2 stack drawn on a 0.26 um box got no via2 cut, and LVS reported
"port ibias lacks 2 nfet_01v8 gate". A via2 needs a box of at least 0.28 um; it is drawn on 0.4 um.

**bias: metal 1 minimum area.** The unused lower gate contact of a single-finger L = 0.15 nfet carries 0.067 um2 of
metal 1, under the 0.083 um2 minimum (Magic and KLayout). The pad is widened to 0.4 um.

**Buffer: guard vias on the device sides.** With the generator's `viagl 100 viagr 100` at W = 2.5 um, L = 0.15 um,
Magic reported 64 mcon.1, mcon.2 and met1.1 errors at the guard corners. The guard vias are now on the top and
bottom rows only, with the sides joined through li as in the core.

**Buffer: an open follower that still passed.** The first check of the buffer row cut the follower's fingers on the
pattern "vdd sum src src", but Magic writes every other finger with drain and source swapped, so only 75 of 150 were
detached and the half-open follower still read -7.24 dB at tt. Cutting every terminal on vdd gives -25.2 dB, and a
dead current source -19.5 dB, so the row does fail on both.

**Buffer: the schematic changed under the layout.** The back-termination's bars went from 1.5 to 1.75 um while the
buffer was being drawn, and LVS failed with "W=40.11 L=1.75 in the schematic and W=40.11 L=1.5 in the layout". The
termination's generator call takes `l 1.75`. The intermediate commit of the output match carried the buffer's
schematic without its well diode and wire estimates while the buffer was still simulated from it, so its whole-circuit
figures read an unloaded buffer (stability at `sum` 3.99 ohm at ff_cold against 2.49 ohm on the drawn buffer); the
next commit configured the drawn buffer.

**Hand reruns off by 0.035 dB.** A signoff deck rerun by hand with ngspice gave other numbers until signoff's
`.spiceinit` (`set ngbehavior=hsa`) was copied into the run folder.

## The four-quadrant version

**Sign-select study: neither form holds NF and P1dB together.** Both forms were run at tt and ss_hot on schematic
leaves with the whole circuit's package, ports and references, at states 8, 23, 38 and 53 (each quadrant's middle,
the 90-degree state 8 pair routed per quadrant). `benches/study/form1_run.sh CORNER` and `form2_run.sh CORNER` run them.

| figure | form 1, tt | form 1, ss_hot | form 2, tt | form 2, ss_hot |
|---|---|---|---|---|
| NF, states 8 / 23 / 38 / 53 (dB) | 16.24 / 14.62 / 15.26 / 13.65 | 17.72 / 15.62 / 16.63 / 14.12 | 13.52 / 13.46 / 14.69 / 14.49 | 15.55 / 14.99 / 16.16 / 17.15 |
| input P1dB, worst state (dBm) | -7.63 (state 23; -8.00 against the gain at -30 dBm) | about -8.3 (state 23, interpolated) | -12.58 (state 53) | -13.15 (state 53) |
| gain, least state (dB) | -1.98 | -2.45 | -2.04 | -4.73 |
| S11, worst (dB) | -19.7 | -18.7 | -17.5 | -20.9 |
| Hn against Hp, or flip errors | +1.58 dB, 2.2 deg | +1.73 dB, 3.5 deg | I -11.3 deg, Q 0.0 deg | I -14.8 deg, Q -6.7 deg |
| supply | 47.5 mW (out4q 13.3 mA) | 43.7 mW | 46.1 mW (25.6 mA) | 24.5 mA |

Form 1 is two summing loads (vga3 with a third steering device, a second load without decoupling) and out4q: both
inputs AC-coupled (1.05 pF, 8.8 kohm, 9.7 ns) to a source-coupled pair at 2.3 mA a side, one drain into the
90-degree follower with its DC block and back-termination. Its tail is the largest noise term (22% of the output
noise at state 8), because only one drain is used and half of the tail's noise reaches the output; out4q is 22.8 of
F - 1 = 41.1 at tt. |Hn/Hp| misses the 1 dB budget because the tail node's capacitance gives the single-ended output a
common-mode gain; raising the pair's common mode so the tail stays saturated took it from +2.27 to +1.58 dB at tt.
Form 2 chooses the sign at the network's input: a degenerated common-source stage into a single-device phase splitter
and eight switches that feed each branch +x or -x, the other polarity into a dummy of that branch, with the 90-degree
core and buffer. Its P1dB is 3 to 5 dB short because each splitter output must swing 0.2 to 0.25 V peak into a whole
network's load at -8 dBm, which 1.8 V does not give the splitter (6 mA reached only -10.2 dBm). Form 1 is kept: it
holds power and S11, reaches P1dB only on the limit (the study's -7.63 dBm is -8.00 dBm against the gain at -30 dBm,
design review row 67), and misses NF (by 0.24 dB at tt, 1.72 dB at ss_hot) and the |Hn/Hp| budget. A quieter tail has
no headroom at 1.71 V; driving the follower from both drains cancels the tail's noise (15.91 dB at ss_hot) but costs
P1dB (-9.35 dBm at tt), so the output stage is still open (design review rows 67 to 72). The sign-change settling was not run for either
form. Failures met in the study:

- Form 1's first wire estimates summed each extracted capacitor of the 90-degree core at both of its terminals, so
  the MIMs' series top-to-bottom share (161 fF from rfin, 149 fF from each network output) became load to ground:
  S11 -6.5 dB, gain -5.6 dB and NF 19.2 dB at tt. Only the capacitance to the rails is shunt load now.
- Form 1's pair common mode at 1.07 V left its tail in triode (0.23 V at tt, 0.17 V at ss_hot) and |Hn/Hp| at +4.4 dB
  at ss_hot. The common mode is near 1.3 V now.
- Form 1's bench kept the bits' supply level in a plot that `destroy all` removed, so every later state's bit
  `alter` failed with "RHS invalid" and ngspice ran on with the first state's bits. The level is a shell variable now.
- Form 2: a local decoupling capacitor from vdd to vss_in carried the summing node's supply return into the
  network's ground (I path 3 dB low and 19 degrees off); a splitter with resistor loads lost 6 dB and added a supply
  vector; making -x with a second common-source stage gave a 65 degree flip error, because the network's input is
  capacitive and the second output carried that phase twice; the splitter's pfet load's drain capacitance made xn
  1.3 dB weaker and 10 degrees off until 0.13 pF balanced it on xp.

**Sign bits can glitch between codes.** The table's sign bits are a 64-to-1 lookup on the code, as the words are, so a
code step that flips several bits (31 to 32 flips six) passes through other entries while the bits skew, and a sign
bit can pulse even between two codes of the same sign. No combinational decode removes this function hazard. A
gate-level estimate from the stock flow (placed, wire loads estimated) bounds the pulse by the host's code skew plus
3.1 ns at ss, 1.5 ns at tt and 0.9 ns at ff. The sign-select needs a dead time longer than that, or registered sign
bits; `rtl/phase_table4q.sv` states it in its header. It is listed as pending.

## Block targets left open

These budgets of the plan are not met by the design. Each entry gives the attempts and why the design stands as it
is; each stands in `signoff/pending` with its best figure, and every specification row that depends on it holds on
the extracted core.

**I-Q angle at the gates moves 2.07 degrees (target 0.3).** The feedback from `sum` through the steering device's
output conductance and the CS device's Cgd into each gate changes with the word. Attempts: (1) steering pair L of
0.25 um and the larger coupling capacitor, 0.41 degree at tt (entry above); (2) a longer steering pair, which lowers
word-0 isolation, because the leak at word 0 is the off device's capacitance; (3) the NF work (attempt 5 of the NF
entry) took the pair back to L = 0.15 um and the CS device to 250 um, which raised the move to 2.07 degrees at tt.
The DAC's lower common mode (entry "Steering pair 0.010 V out of triode") brought it to 1.83 degrees at tt. The
table is searched at each corner and sample on the whole circuit, so it absorbs the move: RMS phase error 0.57 to
0.95 degree at the five corners, and the behavioural model follows it to 0.21 degree (`make datasheet` on b3f1a1f).

**Gate level -3.71 dB at tt (budget -2.5 dB).** Attempts: (1) 112 ohm branch resistors, a 4.1 pF coupling capacitor
and a 5.0 nH coil gave -2.42 dB at tt (entry above); (2) the network at 1.3, 1.5 and 2 times that impedance level for
NF (NF attempt 1); (3) bars 10 percent longer still (NF attempt 5). Each step up in impedance bought NF and cost gate
level, and NF was the row at risk (16.34 dB at ss_hot_lowrc before). Gain holds at -1.75 dB at worst against -8 dB.

**Word-0 isolation 37.0 to 38.2 dB (one-end target 40 dB).** dac5 with its VGA alone gives 48 to 74 dB, so what is
left is the package and the core's coupling from tail to `sum`. Attempts: (1) the dump pad's decoupling from 29 to
58 pF (entry "I-Q span short"); (2) the tail-to-sum coupling from 17.6 to 2.0 fF a VGA in four layout steps (entry
"Tail to sum"); (3) a 350 um CS device or a 100 um steering pair, for NF, lost isolation (32.7 and 31.3 dB) and were
not kept. The project row `word0_isolation` (at least 33 dB) holds at every corner.

**Buffer current 6.3 to 10.5 mA over the word pairs (budget 8 mA).** The 200/0.15 um current source is copied from a
diode held near 0.6 V, while its own drain, the follower's source, moves from 0.17 V at word pair (31, 31) at ss_hot
to 1.19 V at (0, 0) at ff_cold, so the short device's output conductance sets the spread (output and bias design
benches, `signoff sim benches/blocks/blocks.toml output bias --corner ...`). Attempts: (1) L = 0.45 um at the same
W/L left saturation at ss_hot (6.85 mA at (31, 31)); (2) a 20/0.5 um unit with 79 copies, and the bias diode and the
VGA reference copy at the same unit, gave 7.31 to 8.76 mA at the five corners, but its 0.8 pF more at the follower's
source cost 0.3 dB of gain at tt and 0.4 dB at ss_hot (least gain -2.16 against -1.75 dB), 0.18 dB of NF at ss_hot,
the least real part at `sum` at ff_cold (1.35 against 2.28 ohm), and, through the VGA bias it moved, 1.4 dB of P1dB at
ss_cold and the amplitude stretch margin there (0.186 against 0.2 dB); (3) a separate 100 uA reference for the buffer
from the pmos mirror gave 7.07 mA at ss_cold, because it carries the VGA reference copy's own drain error. Every
specification row holds with the present source and with attempt 2; the present one is kept for its gain, NF,
compression and damping margins.

