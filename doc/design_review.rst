Design review
=============

The plan was reviewed before any circuit existed, by readers who had no part in it and worked concrete cases by hand.
Each case below held for the plan, was fixed without easing a limit, and is covered by the run or test named beside it.
Severity is high where a binding row would fail, medium where a budget would be exceeded, low otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The CR branch's shunt resistor returned to vbg, whose only RF ground was the bias decoupling. The I-Q angle fell
       to 86 to 88 degrees, and the shortfall lands whole on state 15 because words are never negative.
     - high
     - Every shunt and DC return of quad_rc goes to vss. Each VGA gate is biased from vbg through its own coupling
       capacitor and resistor.
     - ``states`` prints the I-Q span at every corner and sample: 86.7 degrees (ff_cold) to 87.5 degrees (ss_cold) in the
       clean-clone CI run of commit 76b8114; ``frontend`` prints the angle at the gates.
   * - 2
     - NF was budgeted at 12 dB with two dominant terms. Five terms are comparable (network floor about 8.4 dB, CS
       devices, steering pairs near balance, summer load, follower), giving up to 16.8 dB.
     - high
     - 6 mA per VGA; NF budgeted at ss_hot with every term.
     - Row ``nf`` at every corner, 15.36 dB at ss_hot in the clean-clone CI run of commit 76b8114; the matched-pad known-answer test in
       ``tests/test_noise.py`` (its deck run outside pytest at tt: NF 6.021 dB for a loss of 6.021 dB).
   * - 3
     - A symmetric DAC that just steers 90 percent at word 31 leaves 10 percent at word 0. State 0 moves toward Q and
       state 15 toward I, span 77 degrees.
     - medium
     - One end target: word 0 at least 40 dB under full scale, with six always-on units on the sp side.
     - ``states`` prints each VGA's word-0 isolation: 20.7 dB (Q, ff_cold) to 26.8 dB in the clean-clone CI run of commit 76b8114, short of 40 dB
       and on the open list; ``dac5`` prints isolation and steering (44 dB at tt).
   * - 4
     - A worst-step-error row passes a dead shifter (every step 0, error exactly 6), and a cut-short run gives NaN
       phases that a maximum skips.
     - medium
     - The main rows are the transient RMS phase error. ``tran`` fails unless the read-back matches, every window is
       whole with a finite phase, and each amplitude is within 3 dB of its .ac gain.
     - ``main_typical`` and ``main_corners``; tests for equal phases, NaN and truncated records in
       ``tests/test_measure.py``.
   * - 5
     - The swept prediction has one VGA's output conductance on ``sum``; the real state has both. Estimated 1 to 2
       degrees on states 5 to 7.
     - medium
     - Each pick is refined on the whole circuit over its 3 x 3 neighbourhood before confirmation.
     - ``states`` prints predicted against confirmed phase per state.
   * - 6
     - The gain chain left out the summer pole. A follower sized for -3 dB needs about 110 mS and its input costs 1 to
       3 dB at ``sum``.
     - medium
     - Summer and follower budgeted together; a deep n-well follower with body tied to source.
     - Row ``gain`` at every corner; ``output`` prints the summer pole and the saturation margin.
   * - 7
     - Miller on Cgd moves the VGA input admittance 3.6 to 5.4 percent over words.
     - low
     - The target is the effect: the I-Q angle at the gates moves at most 0.3 degree.
     - ``frontend`` prints the move; at 0.41 degree it is on the open list.
   * - 8
     - rst_n cleared only the table, leaving miso and the shift register unknown; a wrapping bit counter committed a
       32-clock frame twice.
     - low
     - rst_n clears everything, miso is low while cs_n is high, and the counter holds after 16 bits.
     - ``benches/blocks/phase_table_tb.py`` (15, 16, 17 and 32 clocks, reset at bit 8, a code change on the commit edge).
   * - 9
     - One ngspice process per word pair would spend most of CI loading models, and a carrier through the serial write
       puts most of the transient's steps there.
     - low
     - A few processes per search; the carrier starts after the read-back.
     - CI wall time printed by ``.ci/run``.
   * - 10
     - The dumped and loaded RF current of both CS devices flows into an undecoupled vdd. With a 2 nH lead against a
       40 ohm load the span falls to about 66 degrees and state 15 is 24 degrees short; no bench gave the supply an
       impedance.
     - high
     - About 50 pF of decoupling in sum_load; every whole-circuit bench feeds each pad through its bond wire.
     - ``states`` with 1 nH and 0.25 nH leads, clean-clone CI run of commit 76b8114: span 86.95 degrees and RMS phase error 1.12 degrees at tt,
       1.48 degrees at ff_cold.
   * - 11
     - A model built from ideal-supply block benches misses the supply vector that ``states`` sees, 2.3 degrees on
       state 11.
     - high
     - The model takes each pad's voltage from its lead and the die's decoupling, driven by the load, dump and input
       currents word by word, and sits each pair at its own DC level of ``sum``. ``model_err_deg`` is 0.24 deg at
       tt and 0.12 to 0.48 deg at the other corners (CI run of 712e11f).
     - Row ``model_agreement`` (at most 1.5 deg at tt); ``tests/test_model.py``.
   * - 12
     - The buffer's output current returned through the core's vss leads, in series with the input network and CS
       sources, and shrank the span by about 2 degrees.
     - medium
     - The buffer has its own pads, vdd_buf and vss_buf, and its own decoupling.
     - ``states`` with separate buffer leads; ``output`` prints the die supply impedance.
   * - 13
     - Damping the bond-wire resonance with MOS channel resistance makes the supply vector resistive, which pulls both ends
       of the span in (81 degrees at tt).
     - medium
     - MIM decoupling only, series resistance under 0.25 ohm by hand calculation beside the devices.
     - Hand calculation in ``xschem/sum_load.sch`` and ``xschem/buffer.sch``.
   * - 14
     - Benches fed from 1.8 V would run the slow corners 90 mV high and hide the saturation margin.
     - low
     - Every bench's supply is the corner's vdd.
     - Every whole-circuit row at ss_cold and ss_hot.
   * - 15
     - With the package leads in place, the follower, loaded by its source capacitance and with its gate return through
       the leads, oscillated near 11 GHz in transient while every .ac row looked normal.
     - high
     - First a 50 ohm gate stopper in the buffer (100 ohm raised NF at ss_hot over its limit); now an RC of 40 ohm
       and 0.25 pF from ``sum`` to the buffer's vss, because the stopper was the largest noise term after ``sum``.
     - ``output`` prints the least real part of the impedance at ``sum`` and ``rfout`` from 1 to 30 GHz at word pairs
       (0, 0) and (31, 31): 2.8 and 4.4 ohm at tt, and -10.1 ohm at ff_cold with the RC taken out. In CI, the
       whole-circuit transients of ``power``, ``p1db`` and ``tran``. Found by simulation, not by the review.

Third review: the first whole circuit on the schematic
-------------------------------------------------------

The first whole circuit was read again from its netlists and from its runs at the corners and at the crossings
that the ranges allow, and one reviewer who had no part in the changes worked the next steps by hand. Figures marked
"before" are from the clean-clone CI run of commit 3997436; the others are named beside them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - Slow devices with low passives (ss, 85 C, 1.71 V, res and cap low) missed NF (18.6 dB against 16) and nearly
       missed gain (-7.73 dB against -8), with a span of 84.9 degrees and states 14 and 15 on one pair.
     - high
     - The case is a corner of its own, ss_hot_lowrc. Most of the lost gain was the die's ground bounce (finding 25
       below). The rest came from the noise work recorded in ``doc/failures.md``: the gate stopper replaced by an RC
       at ``sum``, a wider follower and CS device, the network at 1.65 times its first impedance with w R C = 1.17,
       a 3.2 pF coupling capacitor and a 0.15 um steering pair. NF 14.72 dB and least gain -1.94 dB there.
     - Every row at ss_hot_lowrc in CI.
   * - 17
     - The I-Q span was 86.7 to 87.5 degrees before, so state 15 was 2 to 5 degrees short.
     - high
     - The dumps on a pad of their own with 58 pF of their own decoupling, and the input network on its own ground
       pad (findings 25 and 26).
     - Project row ``iq_span`` (at least 89 degrees) at every corner, with the planted fault
       ``tests/faults/network_return_on_vss.patch``.
   * - 18
     - Mismatch ran at tt only. At ss_hot_lowrc one sample of ten gave 1.96 degrees before.
     - medium
     - The mismatch rows run 10 samples at every corner.
     - ``phase_rms_mismatch`` at five corners in CI.
   * - 19
     - The extracted core adds capacitance at both gates, at ``sum`` and at rfin, and NF at ss_hot had 0.64 dB of
       margin on the schematic.
     - medium
     - Design target of 1 dB of NF margin at every corner on the schematic, with the MIM plate capacitances in the wire
       estimates.
     - ``nf`` at every corner, 11.5 to 14.9 dB on the schematic (``states`` runs of the commit that sized the network
       at 170 ohm); on the extracted core once it is drawn.
   * - 20
     - The planted fault is a patch of the ``xvga_q`` line of ``spice/core.spice``, which the supply change rewrites.
     - high
     - The patch is regenerated with the change. Once the core is drawn, circuit faults aim at what stays schematic.
     - The faults check in CI.
   * - 21
     - An undecoupled dump pad returns the dumped current through the vss down-bonds and turns the middle states while
       span and RMS look fine.
     - high
     - The dump pad has 58 pF of its own decoupling. ``states`` prints ``mid_offset_deg``, state 8 against the
       superposition of its two single-VGA sweeps (finding 28).
     - ``states`` at every corner; row ``model_agreement``, whose model carries the dump pad's lead and decoupling.
   * - 22
     - Once the core is drawn the model's block benches have no cells of their own to run.
     - medium
     - The model is built from port runs of the configured top netlist (the extracted core, the schematic buffer,
       DACs and bias) with the buffer's input cut off ``sum``, inside the ``states`` bench.
     - Row ``model_agreement``; the planted fault ``tests/faults/dac_sp_crossed.patch``.
   * - 23
     - Magic gives a MIM about 5 percent of its value to the substrate: about 190 fF on each network output and 170 fF
       at rfin, 0.7 to 0.9 dB of NF.
     - medium
     - The schematic wire estimates carry each MIM's plate capacitance, and quad_rc is sized with it.
     - ``nf`` at every corner on the schematic.
   * - 24
     - The core's own row (S11 through the coil) cannot see a gate asymmetry of 20 fF, which costs 0.7 degree.
     - low
     - The cover is the whole-circuit rows on the extracted core and an own check of the extracted capacitances.
     - With the drawn core.

Review of the supply and ground change
--------------------------------------

Two reviewers who had no part in the change read the specification, the locked limits and the changed plan, one
before the runs below and one after, and worked it by hand. Their faults, kept after checking them against the runs:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The first plan's cause did not fit its own trial: by hand the shared vdd gave about 90 degrees of span, not the
       measured 87. Shorting one lead at a time at tt found the cause: with the dump pad decoupled the span was 87.5
       degrees and the isolation 31 dB; with the core vss down-bond shorted 89.9 degrees and 40.7 dB. The network
       returned the RF input current to the core vss, whose down-bond then bounced the whole die (19 mV for a 1 V
       source) against board ground, and the follower copies ``sum`` against board ground.
     - high
     - The network's shunt elements and DC returns go to a ground pad of their own, vss_in (0.25 nH, 0.03 ohm). Span
       90.16 to 90.31 degrees at the five corners (clean-clone CI run of commit 5706660).
     - Row ``iq_span``; fault ``network_return_on_vss.patch`` (span 87.2 degrees at tt on commit 5706660).
   * - 26
     - With 29 pF on the dump pad about a fifth of the dumped current still returned through the vss down-bond: by hand
       -36 dB of word-0 isolation; run: 35.9 dB at ff_cold.
     - medium
     - 32 plates, 58 pF, on the dump pad. Isolation 36.5 dB (ss_hot_lowrc) to 38.5 dB (tt) in the clean-clone CI run of commit 5706660.
     - Row ``word0_isolation`` (at least 33 dB) at every corner; fault ``dump_on_vdd.patch`` (29.2 dB at tt on commit 5706660).
   * - 27
     - A model built from blocks on ideal supplies misses the span (91.3 degrees at tt against 89.9 with ideal leads),
       1.4 degrees at state 15 alone, and has no term for the state-dependent currents in the shared pads.
     - high
     - The model takes each VGA's response from the whole circuit with its leads, the word-0 vector and a measured
       cross term.
     - ``model_agreement`` (open).
   * - 28
     - A phase against the bisector of the two single-VGA vectors reads the word-0 leak (0.4 to 0.7 degree) and the
       word rounding (up to 0.9 degree) on a circuit that superposes exactly.
     - medium
     - ``mid_offset_deg`` is state 8 against the superposition S(wi, 0) + S(0, wq) - S(0, 0) of its own pair.
     - ``tests/test_search.py``.
   * - 29
     - Undoing either half of the change passes every binding row: the span falls to 87.5 degrees (RMS 0.6 degree)
       and the isolation to 27 dB.
     - medium
     - The project rows ``iq_span`` and ``word0_isolation`` and two planted faults.
     - The faults check in CI.
   * - 30
     - A word change now moves DC current between the vdd and vdd_dump pads, which ring at 0.62 and 0.87 GHz with a
       Q near 20 and fall below 0.1 mV per mA after about 30 ns.
     - low
     - ``tran`` holds each state 60 ns and starts its window 50 ns after the step.
     - ``main_typical`` and ``main_corners``.
   * - 31
     - The network's resistor bodies on vss_in would not match a drawn core, whose substrate is one node tied to the
       core vss.
     - low
     - The bodies go to the core vss and only the terminals to vss_in (quad_rc's ``sub`` pin).
     - LVS of the drawn core.
   * - 32
     - Magic's 5% of a MIM is top plate to bottom plate, in parallel with the MIM, and a bottom plate gives about 1%
       to what lies below. The schematic's 180 fF at rfin, used as the match's shunt arm, and 160 fF on each network
       output would shrink to a few tens of fF once drawn (S11 about -10 dB by hand).
     - high
     - Every wire and plate estimate left the core's leaves; the buffer's plate estimate is 1% of its MIMs. The shunt
       arm is a real 8.5 um MIM from rfin to vss_in, and the coil was chosen again from a sweep on the extracted core:
       5.5 nH (S11 at tt -20.8 dB; -16.3 dB at 5.0 nH and -19.9 dB at 6.0 nH, ``signoff sim signoff/core.toml core
       --at lcoil=...``).
     - ``core_s11`` and ``s11`` on the extracted core at five corners (signoff run on the commit that drew the core).
   * - 33
     - quad_rc held a hand-written ps2dn diode for its deep n-well, which Magic extracts only under the photodiode
       layer, so LVS would find it in the schematic alone.
     - high
     - The diode and quad_rc's ``sub`` pin are gone; the well is drawn with the kit's recipe and extracted as
       capacitance (1.34 pF from vss_in to vss).
     - LVS of the core (``signoff run signoff/core.toml``).
   * - 34
     - All three planted circuit faults patched the core netlist. With the extracted core in its place, the patched
       netlist would no longer be simulated and the rows would pass on the patched copy.
     - high
     - The faults patch the top netlist, which stays schematic: the Q DAC on the I word's bits, the core's dump port on
       the buffer's supply pad, the core's network ground port on vss. The core's dump port on vdd, the slip nearest
       to the old supply fault, was run and is not planted: 35.5 dB at tt and 32.1 dB at ss_hot_lowrc on a patched copy
       of b67d1c1, because the dump decoupling then joins the load's.
     - The faults check, 3 of 3 caught on the schematic core (``signoff run --only faults`` on b67d1c1 with the new
       patches, 236 s).
   * - 35
     - With ``core`` configured, decks that include ``spice/core.spice`` would hold two definitions of it, and the
       block benches instantiate leaves that leave the cell list.
     - high
     - ``ramvsum/bench.py`` includes a level only where the configured netlist does not define its subcircuit, and
       ``states`` prints ``mos_devices`` (55 folded, 489 unfolded) and ``core_wiring_ff``, the capacitance inside the core's definition, which is zero on the schematic core.
       The block benches run on the schematic leaves from ``benches/blocks/blocks.toml`` (``make blocks``), outside CI.
     - ``states`` output in CI.
   * - 36
     - 20 fF from a gate or network output to ``sum`` would cost about 10 dB of word-0 isolation.
     - medium
     - ``sum`` runs on the axis away from both gates and outputs (0.002 fF gate to sum, 0 fF output to sum). The
       larger path was the steering pair's tail-to-sum coupling, 17.6 fF per VGA (33.1 dB at ss_hot), cut to 2.0 fF
       by split contacts and a vss strip between the straps (37.4 dB).
     - ``word0_isolation`` on the extracted core; ``ramvsum/matching.py`` in CI and as the layout fault's command.
   * - 37
     - Magic writes one device per finger (440 nfets in the core), which would make ``tran`` and the mismatch runs
       slow.
     - medium
     - The whole-circuit rows run on ``build/folded/core.spice``, written by ``ramvsum/fold.py`` from the extracted
       netlist with each device's fingers folded into one instance (nf, total W and diffusion), every capacitor kept.
       ``states`` at tt took 14 s folded against 92 s unfolded, and ``tran`` at tt 150 s against 970 s (the unfolded
       ``tran`` shared the machine with a CI run for its last three minutes); both runs before the behavioural model
       was added to ``states``. The folded netlist gave 0.2 dB more NF and 0.2 dB less gain at tt.
     - CI wall time; ``tests/test_fold.py``.
   * - 38
     - The follower's damping at ``sum`` was set against the schematic's capacitance there.
     - low
     - The stability bench on the extracted core found -0.10 ohm at ``sum`` near 6.4 GHz at tt; the damper's
       capacitor went from 0.25 to 0.35 pF.
     - Project rows ``stability`` and ``stability_sum`` (at least 0 ohm) at five corners.

The reviewers found no fault in the DC drops per pad, the steering headroom on the dump pad, the noise of the new
leads (0.003 dB), the supply power, mismatch, S11 with the input's down-bond (at most 0.036 of reflection) and the
lead resonances (0.62, 0.87 and 1.36 GHz, outside the band).

Review of the behavioural model and the DAC settling bench
----------------------------------------------------------

One reviewer who had no part in either change read the specification, the plan, the locked limits, the change to the
model (its per-pair DC level of ``sum``, built on the nominal devices of each corner) and the change of the dac5
design bench (the settling target read on a second step with the carrier settled), and worked cases by hand and with
the model's code on made-up blocks. No case let a binding row fail unseen. The faults:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - The second DAC step was judged against the phase 71 to 79 ns after it; a tail of 0.5 degree with the gate's
       35 ns time constant would settle in 56 ns and read 40 ns.
     - medium
     - The second pair starts 200 ns after the carrier and holds each code 240 ns, judged against the end of each
       hold; the bench prints how far the phase 71 to 79 ns after each step is from that end (0.04 degree at most).
       ``settle_warm_ns`` is 13.4 to 23.9 ns at the five corners (``signoff sim benches/blocks/blocks.toml dac5``).
     - dac5 design bench, outside CI.
   * - 40
     - Once the target is read with the carrier settled, the drift after the carrier starts is covered by no figure.
     - medium
     - The bench still prints the first pair (``settle_ns``, 52 to 64 ns) and ``carrier_drift_deg`` (0.19 to 0.35
       degree from 15 to 215 ns after the carrier starts), and ``doc/failures.md`` records the start-up. ``tran``
       reads its first state 70 ns after the carrier starts, where the drift is about 0.02 degree.
     - dac5 design bench; ``tran`` at every corner.
   * - 41
     - The change showed no test of the model code although its figure gates a row.
     - medium
     - ``tests/test_model.py`` (in the tree, not in the change the reviewer read): the 6-degree grid from two ideal
       vectors, a swapped I and Q, the worst state in both orders, the DC balance, a garbled block; and a load and
       buffer gain that scale the output, which catches a factor or a sign.
     - ``tests/test_model.py`` in CI.
   * - 42
     - The table that ``make table`` writes is the model's, whose amplitude error on the circuit at ss_hot was
       0.31 dB against 0.11 dB for the rows' table, and the file did not say so.
     - low
     - The file's header gives the confirmed RMS phase and amplitude error and says it is on nominal devices;
       ``states`` prints ``model_table_err_deg``, the model against the circuit on the model's own pairs. The buffer's
       own level grid (``doc/failures.md``) brought ss_hot's figure to 0.11 dB.
     - ``make table`` output.
   * - 43
     - The check that both sweeps agree at word pair (0, 0) could not fail, because the Q sweep copied that pair from
       the I sweep.
     - low
     - Each sweep runs word pair (0, 0) itself.
     - ``tests/test_model.py`` (the disagreeing sweep case).
   * - 44
     - A mismatch sample loaded the port decks before the states deck, which costs parse time and may shift the
       sample's draws if the seed is taken once a session.
     - low
     - The port decks are loaded only on nominal devices, after the search.
     - ``states`` in CI at every sample.
   * - 45
     - The model's build time was neither printed nor bounded.
     - low
     - ``states`` prints the model's port analyses and their time (1,197 in 58 s at tt).
     - ``states`` output in CI; CI wall time printed by ``.ci/run``.

The reviewer found no fault in the superposition, the sign of each port current, the node equation, the level grid and
its interpolation, the nominal-only model (every row is judged on the whole-circuit search for each sample), the
model's description and the dac5 bench's windows.

Review of the DAC's common-mode shift
-------------------------------------

One reviewer who had no part in the change read the specification, the plan, the locked limits and the change (both
DAC loads returned to vdd through one shared resistor of six load units, which lowers sp and sn together), and worked
cases by hand. No case let a binding row fail unseen. The faults, with the figures from the ``make datasheet`` run on
b3f1a1f and the design benches on 5ddd894:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 46
     - The CS margin was quoted at word pair (31, 31), where the steering drain is lowest, but the CS drain is lowest
       near the DAC's balance word (about 18), by an estimated 0.11 to 0.18 V.
     - medium
     - The frontend bench takes the least CS margin over (31, 0), (0, 31), (16, 16), (31, 31) and (0, 0); (16, 16) is
       within two words of the balance. It gives 0.26 V at ss_hot and 0.31 V at ss_cold with the shift. A sweep over
       every word is not run.
     - frontend design bench, outside CI.
   * - 47
     - The shift's NF cost was quoted at tt only, where the rejected 50 ohm load had been judged at ss_hot.
     - medium
     - NF at state 8 at the five corners before and after (``doc/failures.md``): 14.75 to 14.78 dB at ss_hot, under the
       15 dB design target.
     - Row ``nf`` at every corner in CI.
   * - 48
     - "Every states row holds" rested on runs without mismatch.
     - medium
     - The ``make datasheet`` run has the 10 samples at each corner: worst RMS phase 0.64 to 1.26 degrees.
     - Row ``phase_rms_mismatch`` in CI.
   * - 49
     - The I-Q angle move at the gates was quoted only where it improved.
     - medium
     - It improved at every corner run: 2.07 to 1.83 degrees at tt, 4.7 to 2.6 at the ff_hot_highrc crossing; 1.16 to
       2.18 degrees at the other four corners, against 1.25 to 2.35 before. It stays open against 0.3 degree.
     - ``signoff/pending`` (vga-angle-move).
   * - 50
     - The drop's spread with the resistor corners was given at tt and one crossing only.
     - low
     - 93 mV at tt, 110 mV at ff_hot_highrc and 76 mV at ss_cold_lowrc (one-resistor runs); the drop scales with
       the load resistance, so it is largest at the corners with high resistors, where the frontend bench's CS
       margins above were taken.
     - frontend design bench at the corners and crossings.
   * - 51
     - Compression was not reported after the change.
     - low
     - P1dB at state 8 at tt is -1.92 dBm (was -2.51), against -8 dBm.
     - Row ``p1db`` in CI.
   * - 52
     - The shift's side effects on the stretch rows were not stated.
     - low
     - The amplitude error at ff_cold rose from 0.133 to 0.206 dB, over the 0.2 dB stretch row (which gates
       nothing); the 0.5 dB row holds.
     - Stretch row ``amp_rms_stretch``, printed in CI.

The reviewer found no fault in the word-0 leak (sp minus sn is unchanged), the RF coupling through the shared node
(-45 dB at 1 pF), settling (the DAC's total current is fixed, so a code step leaves the shared node where it was),
mismatch (common mode only), the DAC's own headroom, its current budget and the steering margin's worst case.


Review of the four-quadrant plan
--------------------------------

One reviewer who had no part in the plan read the specification and the plan's sections on the drawn cells, the output
match and the four-quadrant version, and worked cases by hand from the built schematics of the 90-degree version.
Its findings are on the four-quadrant version, which is not built yet; each fix below is the plan's, and each stands
open in ``signoff/pending`` (``ramvsum4q``) until that version's runs cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 53
     - A DC-coupled output stage on sum_p and sum_n sees their DC levels differ by up to 0.5 V with the state; a
       source-coupled pair at 4.5 mA a side is fully steered beyond about 0.25 V, so states 8 and 38 would miss gain
       by tens of dB, and its gm moving with the state breaks superposition.
     - high
     - Both inputs of the output stage AC-coupled, bias from vbuf, R C at most 10 ns.
     - Not built: an out4q bench at word pair (31, 31) on each load and split, and ``tran`` stepping code 8 to 38.
   * - 54
     - Within 8 to 10 mA the output stage cannot hold NF and P1dB together: the second load adds 3.0 to 4.8 to F at
       ss_hot, a degenerated pair with a back-termination 15.6 to 16.5 dB in all; at tt the pair compresses at -6 to
       -12.5 dBm.
     - high
     - A short study at tt and ss_hot picks the form (up to 13 mA, degeneration, or the sign chosen at the network's
       input with one load and one follower).
     - Not built: ``.noise`` at states 8, 23, 38 and 53 with each contribution, and P1dB at those states.
   * - 55
     - A sign change cannot settle within 50 ns: the gate MIM and the switch raise the DAC's time constant 1.5 times,
       a gate held at 0 V shares its charge with sp, and a glitch on a combinational sign bit empties a gate.
     - high
     - A DAC variant with less output capacitance or stiffer loads; registered sign bits or a dead time longer than any
       code skew.
     - Not built: a dac5, sign_sel and vga3 transient at ss_hot stepping codes 14 to 16, 8 to 38 and 31 to 32.
   * - 56
     - CI would run 27 to 35 minutes with the four-quadrant version's 60-state searches and transients.
     - medium
     - Time one ``states`` and one ``tran`` at ss_hot first; run the configurations side by side.
     - ``.ci/run`` prints each configuration's wall time (the configurations run side by side since the cells were
       drawn).
   * - 57
     - The follower on sum_p with its current source driven from sum_n needs the source to swing about five times the
       load current, so the third quadrant compresses about 10 dB before the first.
     - medium
     - The four-quadrant P1dB row takes the worst of the quadrants' middle states, so the study judges this form there.
     - Not built: the p1db bench at states 8, 23, 38 and 53 at tt.

Review of the output match
--------------------------

The buffer's output is matched by a back-termination of seven res_high_po bars (24.6 ohm at tt) between its DC block
and the pad, and `states` measures S22 in a reverse run of each confirmed state (project row ``s22``, at most -10 dB).
One reviewer who had no part in it read the specification, the plan's section on the output match and the change, and
ran the cases below on the commit that added it (ed15c82) and on the drawn buffer. Three forms were tried before it
(``doc/failures.md``, "Output match"): 23 ohm missed S22 at ff_cold (-9.6 dB), 26.7 ohm cost 0.50 dB of NF at ss_hot,
and a follower matched by its own 1/gm saved 5.6 mA but cost 1.0 dB of NF.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 58
     - The commit that added the match also carried the buffer's schematic without its well diode and wire estimates,
       while the buffer was still simulated from it: the rows read an unloaded buffer (least real part at ``sum``
       3.99 ohm at ff_cold, against 2.49 ohm on the drawn buffer).
     - medium
     - The next commit configures the drawn, extracted buffer in ``signoff/ramvsum.toml``.
     - ``states`` prints ``mos_devices``; signoff no longer notes a schematic cell.
   * - 59
     - S22 at ff_cold has 0.4 dB of margin and the bench puts nothing at rfout: 100 fF of pad gives -10.0 dB, 200 fF
       -9.7 dB. The bars are 20.8 ohm at ff_cold and the follower's real part 7.2 ohm.
     - medium
     - The DC block grows from six to nine 30 x 30 um MIMs (16.4 pF), which took S22 at ff_cold from -10.44 to
       -10.64 dB with every cell extracted, at no NF cost. The pad is the user's; the README states the margin.
     - Row ``s22``: -10.64 dB at ff_cold (``signoff sim signoff/ramvsum.toml states --samples 0`` with the nine-unit
       DC block drawn).
   * - 60
     - With the package leads doubled (2 nH, 0.5 nH), which the plan allows 0.9 dB of NF for, NF at ss_hot is
       16.02 dB with the bars (15.66 dB without), over the 16 dB row.
     - medium
     - None in the design: the benches' package is the specification's case, where NF is 15.35 dB at ss_hot. The
       doubled package is stated as a limit of use in the README.
     - Reviewer's ``states`` run at ss_hot with the leads doubled, outside CI.
   * - 61
     - The bars hide the follower from the output stability probe: 50 ohm in parallel with bars plus follower reads
       17 to 21 ohm, and a follower source at -15 ohm would still pass.
     - low
     - The stability scan probes the follower's source too (row ``stability_src``).
     - Row ``stability_src``: 5.78 ohm at ff_cold, 7.30 at tt (``signoff sim`` with the nine-unit DC block).
   * - 62
     - A dead buffer passes the S22 row: with the follower's gate on vss, S22 at ff_cold is -14.7 dB.
     - low
     - None needed: the gain row fails it (a dead follower reads -25 dB in the buffer's own row, and the whole circuit
       falls far under -8 dB).
     - Rows ``gain`` and ``buffer:gain``.

The reviewer found the S22 measurement sound (the reverse run agrees with ngspice's ``.sp`` to the hundredth of a dB at
ff_cold, and restores the forward source), the NF bench unchanged by the output port's 0 V source (15.256 dB at ss_hot
with and without it), the bars' current density and power at the tt P1dB (0.08 mA/um, 0.12 mW), and the follower's
damping with the bars.

Drawn cells: parasitics that moved a row
----------------------------------------

buffer, dac5 and bias are drawn and extracted (capacitance only) and every whole-circuit row now runs on them. Against
the same design with those three cells schematic and estimated, at the five corners (``signoff sim
signoff/ramvsum.toml states stability --samples 0``):

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - 63
     - The buffer's drawn wiring at ``sum`` (25 fF from snub to vss, 17 fF of it Magic's plate-to-plate term of the
       damper's MIM; 23 fF from ``sum`` to vdd beside the drain band; 71 fF from ``sum`` to src) costs 0.22 to 0.25 dB
       of the buffer's gain, and with the other two cells about 0.3 dB of whole-circuit gain at ss_hot (the same word
       pairs: -5.16 to -5.47 dB). Least gain -5.73 dB at ss_hot against -8 dB.
     - low
     - None needed for the rows. The buffer's own row (at least -8 dB: summer pole 0.5, follower 3.5 and
       back-termination 4 dB of the plan) reads -7.47 dB at ss_hot.
     - Rows ``gain`` and ``buffer:gain``.
   * - 64
     - The same capacitance at ``sum`` lowers the damping margin there: the least real part falls from 3.99 ohm
       (the buffer schematic with nothing loading it) to 2.37 ohm at ff_cold and 2.33 ohm at ss_hot_lowrc, still above
       zero and above the 1.97 ohm of the first drawn core.
     - low
     - The damper stays as it is; the scan does not ask for more.
     - Row ``stability_sum``.
   * - 65
     - NF at ss_hot rises from 15.26 to 15.35 dB with the cells drawn (the output match took 0.48 dB of it).
     - low
     - None: 0.65 dB under the row.
     - Row ``nf``.
   * - 66
     - dac5's sp and sn carry 104 to 109 fF each against 30 fF estimated, nearly all of it Magic's plate-to-plate term
       of the 1 pF MIMs; the bias block's vbg and vbuf carry about 200 fF each for the same reason. Neither moves a row:
       the settling of a full-scale step is 17.3 ns at tt and 22.5 ns at ss_hot on the extracted DAC (dac5 design
       bench), against 50 ns.
     - low
     - None.
     - Row ``dac5:steer_w31`` (98.2 to 99.98%); dac5 design bench outside CI.

Review of the sign-select choice
--------------------------------

One reviewer who had no part in the study read the specification, the plan's section on the four-quadrant version
and the study with its choice of form 1, and ran copies of the study's decks at tt, ss_hot and ss_cold on schematic
leaves. Form 1 stays the choice, but its case is weaker than the study said. None of these is mended yet; the
four-quadrant rows stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 67
     - The study's P1dB reference is already compressed: it takes the gain at -20 and -16 dBm, 0.07 to 0.17 dB into
       compression. Against the gain at -30 dBm, state 23 at tt gives -8.00 dBm, not -7.63, and states 53, 8 and 38
       -7.93, -6.76 and -6.37 dBm. The worst-of-four row has no margin.
     - high
     - The four-quadrant P1dB bench takes its reference at -30 dBm or from .ac, as the 90-degree bench checks it
       against .ac.
     - Not built: the four-quadrant ``p1db`` bench.
   * - 68
     - No tried variant of form 1 closes NF at ss_hot with margin and holds P1dB at tt within 13 mA. Driving the
       follower from both drains gives 15.91 dB at ss_hot but raises S21 4.8 dB, and P1dB at tt falls to -9.35 dBm.
     - high
     - Open: the output stage is planned again with NF at ss_hot and P1dB at tt judged together, both drains used and
       its gain held near today's; if it cannot close, the row stays open with its figure.
     - Not built: ``states`` and ``p1db`` of ``ramvsum4q.toml``.
   * - 69
     - A quieter tail has no headroom: at ss_hot and 1.71 V the tail device has 0.337 V against a Vdsat of 0.179 V,
       and halving its gm needs about 0.36 V.
     - medium
     - That branch of the study's next steps is dropped; both drains cancel the tail's noise instead.
     - Reviewer's operating points at ss_hot and ss_cold.
   * - 70
     - out4q draws 13.3 mA at tt against its 13 mA budget (47.5 mW in all, under the 50 mW row).
     - medium
     - Trim the follower by 0.3 mA when out4q is designed again.
     - Not built: ``power`` of ``ramvsum4q.toml``.
   * - 71
     - |Hn/Hp| is +1.58 dB at tt and +1.73 dB at ss_hot against 1 dB, from the single-ended output and the tail's low
       impedance; the Hn states then run 1.7 dB under their full scale.
     - medium
     - Both drains: +0.43 dB at tt, +0.45 dB at ss_hot.
     - Not built: an Hn/Hp injection at every corner.
   * - 72
     - A quadrant change swaps the two loads' DC levels by 0.51 V at ss_hot, and the AC coupling recovers with 9.7 ns;
       0.1 degree takes about 3.8 time constants, 37 ns of the 50 ns budget before the DAC's own settling.
     - medium
     - Halve the coupling resistors (about 5 ns, high-pass corner near 35 MHz).
     - Not built: a transient stepping state 8 to 38 at ss_hot, and the 60-code ``tran``.
   * - 73
     - The study quoted 51.7 mW for form 2, but 25.6 mA at 1.8 V is 46.1 mW, so form 2 does not miss power.
     - low
     - None needed: form 2's P1dB miss of 3 to 5 dB decides the choice alone. The record is corrected.
     - ``doc/failures.md``, "Sign-select study".

The reviewer found the choice sound on the figures, the NF measurement sound (source share at 290 K from the same
gain, source and load noiseless, device shares summing to one), the pair's and the follower's headroom at 1.71 V,
S22 of form 1 (-11.0 dB at ff_cold, state 8) and no sharp resonance from sum_p to rfout up to 20 GHz (not a
stability proof).

Use of the phase table
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - 74
     - A table searched at 27 C, 1.8 V and held fails the RMS phase error row at ss_cold.
     - high
     - README and datasheet: search again when temperature or supply moves.
     - No bench; the case was run outside the project.
