Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix. Figures come from
schematic netlists at tt unless a corner is named.

V-to-I and bias
---------------

Replica offset
   V_X sat 2.4 mV below the level node because the replica M1R ran about 50 mV higher in V_DS than M1 in the
   follower. The series rppd RS in the replica's drain was cut to about 18 kOhm so that both V_DS agree at
   mid-range.

Regulated cascode offset
   The first load of the small amplifier that drives the output cascode (2/2) left node Y 8 mV below X, since
   its two sides ran at different V_DS. A weak 1/6 diode load and wells tied to VDD bring it to about 2 mV.

IU drift
   IU moved 0.44 % over its pin range with L = 1 um cascodes. L = 2 um halves that.

Noise of the first pass
   The first V-to-I gave 125 uV rms over 1 MHz (estimate from ``.noise``). A 10 uA PMOS master in the bias,
   L = 8 um on M2 and the output mirror, and a filter capacitor on IB1 brought it to 95 uV. Shorter M2 and
   mirror devices (5/10) pushed them into triode and made it worse (105 uV), so 8/8 was kept.

Slow start of I_m
   The first whole-converter run read a mean code of 2.60 at 0.65 V against 2.90 expected. I_m was still 10 %
   low when the measurement began, because the 8 pF filter capacitor from VDD to IB1 was discharged by only
   2.5 uA and took about 5 us to settle. The capacitor is now 2 pF, which settles I_m within 0.1 % in 1 us, and
   the benches hold reset for 1 us after the supply ramp. The noise estimate rose from 95 to 98 uV rms.

Operating point at ss_cold
   A deck that starts with the supply already at 1.08 V fails its operating point at ss_cold ("timestep too
   small" on IBIAS). The whole-converter benches ramp the supply from zero, as a real power-up does.

Integrator and detector
-----------------------

Detector threshold
   With equal-width long devices the detector tripped at 0.47 V, which left the unit sources too little
   headroom at the top of the V_i swing. A 2/1 PMOS against a 0.4/1 NMOS puts the trip at 0.54 V.

Test mode
   With the detector auto-zeroed but V_i itself left free, V_i gained about 50 mV a clock in test mode (four
   units against I_m in P1 only) and ran up to 1 V, where the unit sources have no headroom. A self-biased pair,
   switched on only during the preset pulse, now pulls V_i to about 0.6 V each clock.

   The first test-mode step lifted V_i by 48 mV after the auto-zero. The four forced units already lift V_i
   by 40 to 65 mV in P1, so V_i started P2 further above the threshold than the P2 ramp reaches, and the count
   was zero at 0.45 and 0.85 V. The step now falls after the auto-zero opens, which cancels the detector's
   offset of about 45 mV, and the count runs from 141 at 0.45 V to 184 at 0.85 V in 64 clocks at tt.

Feedback array
--------------

Steering switch mismatch
   With 2 um steering switches the unit charge sigma was 0.145 %. The switches sat in saturation at 0.55 V, so
   their threshold mismatch set the unit drain voltage in each state, and the drain capacitance turned that into
   charge. At 6 um they are in triode and the sigma is 0.113 % (20 samples, pooled over 140 units).

Oscillator
----------

Dead start of the reference
   With no bias the charge pump pulled the dummy node to -0.5 V, the off NMOS of the master switch conducted and
   drained the master, and i_ref stayed at 13 nA. A start-up device now feeds the dummy until its supply rises.
   PMOS-only switches cannot pass the 0 V start, so the transmission gates stay.

Slow settling of the reference
   The loop from master to dummy supply to pump charge has positive feedback, and the gate filter sat inside it,
   so the reference took over 40 clocks to settle. The dummy supply now comes from the unfiltered master, the
   dummy diode is doubled, and the master is wider with 2.4 pF holding capacitors: about 25 clocks.

Hold offset
   With the gate switches at the supply side, the current sources' gate-source capacitance kept delivering charge
   after EN fell, and a half-window enable gave 0.54 of a full one. Moving the switches next to the inverter gives
   0.507.

Fast inverter pair in each stage
   A fast inverter pair inside each stage, tried to sharpen switching, locked the half-window ring at exactly four
   steps a clock, so the held phase was lost. It was removed; such a pair now only buffers the PH outputs.

Logic and timing
----------------

Slow sorting network
   Built from AND2 and OR2 cells, the sorter was twelve inverting stages deep, and the fb bus settled 1.34 ns
   after CLK fall against a window that opens at 1.64 ns. The layers now alternate polarity, so each comparator
   is one NAND2 and one NOR2, and the fb bus settles by 1.22 ns in the same stimulus.

Simulation cost
---------------

Forced time step
   The first whole-converter deck asked for a 20 ps print step, which ngspice also takes as its largest time
   step, and cost about 6 CPU-s a clock. A 0.2 ns step is faster. A 0.5 ns step was slower again, since more
   steps were rejected.

Stock ngspice in CI
   The development machines run a faster ngspice 45 build, and all early timing came from it. CI runs the
   stock build, which took more than three times as long on the same deck, so conv runs reached 15 minutes and
   were stopped. The bench limits were raised, the test-mode bench starts its clock after 0.6 us instead of
   1 us and discards 16 clocks instead of 32, the five test-mode levels of each corner run at once, and the
   gro bench takes a 0.1 ns largest step instead of 20 ps (K, hold ratio and reset edges unchanged at tt).
   Runs still exceed the 15 minutes aimed for (see the README).

Short conv discard
   With 16 clocks discarded instead of 32, every conv level at tt read 0.07 to 0.10 codes higher (2.442 at
   0.55 V, an error of 5.9 % of full scale). The cause was not isolated. A V_i that has not settled when the
   window begins, together with the fixed q_u of the charge correction, is the suspect. The discard is back at
   32 clocks, which gives 2.93 % FS at 0.55 V with the present window.

Loose tolerance
   reltol 1e-3 in the whole-converter decks nearly halved their cost, but 5 of 9 conv runs then stopped with
   "timestep too small" in a standard cell about 30 clocks in. The decks are back at the configuration's
   reltol 1e-4, and the conv window was shortened from 64 to 32 measured clocks to keep each run under
   15 minutes.
