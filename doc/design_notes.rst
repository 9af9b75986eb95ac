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

Auto-zero short of the threshold
   In a 2.5 ns preset pulse the detector, closed on itself through the auto-zero switch, settled 71 mV above
   its trip point at tt, 85 mV at ss_cold and 25 mV at ff_hot (block bench of woltam_idc). The 18 um test-mode
   step had in effect been sized to cancel that offset, so the count followed how far the auto-zero got at each
   corner. A switched replica of the detector (five copies, same L) now drives DI during the preset and brings
   the residue to 12, -5 and -8 mV. The step was cut to 12 um, about 40 mV, which puts the tt and ff_hot counts
   mid-range. At ss_cold V_i starts P2 at or below the threshold from 0.65 V up, the oscillator runs for the
   whole window and the count saturates at 264 (pending).

Start-up after reset
   After reset V_i sat near 0 V and took about 20 clocks to reach its operating point, while the output cascode
   of the V-to-I was out of saturation and the code read low. Reset now also raises the integrator preset, so
   V_i leaves reset at the detector threshold. The oscillator reference, which is pumped only by CLK, still
   needs about 12 clocks after a stopped clock. With 8 clocks discarded every conv level at tt read 1 to 1.7 %
   FS higher than with 32, so conv discards 16. The test-mode bench discards 8, since the reference error is
   then alike at every level.

Feedback array
--------------

Slow feedback bias
   The seven units and the master share one gate line of about 30 pF, charged by the 10 uA master alone, which
   settles with a time constant near 0.25 us. With the clock started 1 us into the supply ramp the line was
   still 16 mV from its final value at 1 us and 3.6 mV at 1.4 us, and conv read up to 0.1 code high. The conv
   bench now keeps the clock stopped for 1.8 us, by which the line has settled to 0.1 mV.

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
   The development machines first ran a faster ngspice 45 build, and early timing came from it. CI runs the
   stock build, which took more than three times as long on the same deck, and a whole CI run took 108 minutes.

Largest step during the stopped clock
   ngspice takes the print step as its largest step, so the 0.2 ns print step forces 5,000 steps through each
   microsecond of the stopped-clock start, in which nothing switches. A 1 ns print step cut that to about
   1,100 and saved about 60 CPU-s a microsecond, with V_i unchanged to 0.1 mV, but test-mode runs with it
   stopped with "timestep too small" at IBIAS and RST_N. The decks are back at 0.2 ns.

Trapezoidal integration and a looser trtol
   Trapezoidal integration took a quarter fewer steps, and trtol = 20 a third fewer, but both stopped runs with
   "timestep too small" within 40 clocks, at an internal node of the bench's reset buffer, at RST_N and at
   IBIAS. The decks keep gear and the default trtol, and the bench drives RST_N through 100 Ohm from its
   source instead of a buffer cell.

Window line sets the step count
   The window line alone takes about 370 time points a clock (clkgen on its own bench), of the roughly 480 of
   the whole converter: its 12 cells are 30 inverting stages that switch one after another at both clock
   edges. A clock costs about 2,700 Newton iterations, 17 CPU-s with four other runs on the machine and
   nearly twice as much time when eight or more runs share the machine's eight cores.

Short conv discard
   With 16 clocks discarded after a 1 us start, every conv level at tt read 0.07 to 0.10 codes high. The unit
   bias was still settling (see the feedback array). The bench now starts the clock at 1.8 us, discards 16
   clocks and measures 16.

Loose tolerance
   reltol 1e-3 in the whole-converter decks nearly halved their cost, but 5 of 9 conv runs then stopped with
   "timestep too small" in a standard cell about 30 clocks in. The decks are back at the configuration's
   reltol 1e-4, and the conv and testmode windows were shortened instead.
