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
     - The model adds the die's vdd-to-vss impedance times the total RF current, word by word.
     - Row ``model_agreement`` (the model is not built yet and the row is open).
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
     - A 50 ohm gate stopper in the buffer (100 ohm raised NF at ss_hot over its limit).
     - Real part of the impedance at ``rfout`` and ``sum`` by .ac at word pair (0, 0), tt, 1 GHz to 10 THz, outside
       CI: positive everywhere with the stopper, down to -4 ohm at ``rfout`` (15 to 19 GHz) and -10 ohm at ``sum``
       (21 to 24 GHz) without it. In CI, the whole-circuit transients of ``power``, ``p1db`` and ``tran``. Found by
       simulation, not by the review.
