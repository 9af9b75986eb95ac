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

Slow corner, start-up and cost
------------------------------

The entries below were met while the loop was taken to the slow corner and the core was drawn. Figures come
from schematic block benches unless the run is named.

Window line at ss_cold
   The window opened 2.84 ns after CLK fall at ss_cold (2.09 ns at tt) in a stimulus that steps the code
   between 7 and 0, and the fb bus settled at 2.15 ns, so the line could not simply be shortened. Most of the
   fb path was the sampling delay cell, which put SCLK 0.86 ns after CLK fall while the oscillator gate closes
   at 0.37 ns. SCLK now comes from the input inverter through one buffer (0.42 ns at ss_cold), and the window
   line is four inverter and delay-cell pairs and two inverters. The ``timing`` bench reads t_f of 1.39, 1.94
   and 1.11 ns and 0.36, 0.28 and 0.38 ns from the last fb bit to the window at tt, ss_cold and ff_hot (the
   margin grew to about 0.48 ns when SCLK got its own inverter, see "Late feedback bit at ss_cold").

RC window line
   Two matched rppd and MIM stages were tried in place of the delay cells, since they switch fewer nodes (a
   third fewer time points in the timing stimulus). Their delay grew 1.6 times from tt to ss_cold, more than the
   fb path's 1.55, so no size met t_f of 2.0 ns at ss_cold with the 0.2 ns guard at tt. The delay cells grow
   1.33 times and were kept.

Clocks in reset
   A whole-converter clock with RST_N low cost as much as a converting one (about 18 CPU-s at tt), since the
   window line, the sampler's clock tree and the reference pump still switch. The benches now keep the clock
   stopped for the first 600 ns and run it for 12 clocks in reset, which the oscillator reference needs.

Looser tolerance on the charge-corrected mean
   With reltol 1e-3 a conv run at tt and 0.65 V took 162 s against 470 s, but it counted 59 codes in 16 clocks
   against 49, and the unit step read from the run fell from 20.1 to 12.1 mV, since V_i integrates every
   error of the integration. reltol 1e-3 with KLU stopped with "timestep too small" at RST_N. Both were
   dropped and the decks keep reltol 1e-4.

Late feedback bit at ss_cold
   After the oscillator and V-to-I changes of this round, conv at ss_cold and 0.65 V found one late bit, in
   the sixth measured clock. A rerun of the same deck with the ring, sampler and fb nodes saved (``signoff
   sim`` at ss_cold, same netlists) gave the same code sum and the same late bit and showed its cause: the ring
   still ran when the sampler clocked, since SCLK rose 0.46 ns after CLK fall and the oscillator gate EN fell
   only at 0.62 ns (CLKP at 0.36 ns, then the and4). PH6 rose 0.17 ns before SCLK, inside the flip-flop's
   setup time, and its first flip-flop answered in 0.67 ns instead of 0.33 ns, so fb2 rose 0.07 ns before the
   window opened instead of at least 0.2 ns before. A ring phase can land that close to SCLK in any clock,
   and the chance of a late bit falls with the time the flip-flop has left to resolve. Stopping the ring before
   the sample would take about 0.8 ns more of t_f (the gate and the phase buffers are slow at ss_cold), which
   the window_delay row does not allow, so SCLK now comes from CLK through one inverter of its own. The
   ``timing`` bench reads a margin of 0.49 / 0.48 / 0.48 ns at tt / ss_cold / ff_hot (was 0.36 / 0.28 /
   0.38 ns) with t_f unchanged. A step that the ring takes between the sample and the gate's closing is
   counted in the next clock, so no step is lost.
   With it, conv at ss_cold (``signoff sim``, schematic) finds no late bit at 0.45, 0.65 and 0.85 V, with code
   errors of 1.68 / 1.51 / 4.10 % FS and V_i changes of 34.1 / 35.4 / 37.8 mV over the 16 measured clocks.

V_i at the ends of full scale
   The project row full_scale_settled holds V_i's change between the first and last of the 16 measured clocks
   to 40 mV, two unit steps, at 0.45 and 0.85 V. Before the sampling clock moved, conv read 27.8 / 24.1 mV at
   tt, 34.5 / 56.6 mV at ss_cold and 19.8 / 12.8 mV at ff_hot (0.45 / 0.85 V, the previous state's clean-clone run); after it,
   ``signoff sim`` runs of the same deck read 7.5 / 44.8, 34.1 / 37.8 and 21.8 / 33.3 mV. A figure that moves
   by 20 mV when the sample comes 0.25 ns earlier follows the loop's idle pattern near codes 0 and 7, whose
   period is longer than the 16 measured clocks, rather than a slow settling after reset; the code error at
   both ends stays within its row at every corner. It has not been mended, and full_scale_settled is pending.
   With the drawn core in the converter, ``signoff sim`` runs read 21.5 / 0.07, 5.0 / 37.7 and 1.2 / 6.6 mV, and
   the clean-clone CI run of commit 8da6206, after small changes to the detector's drawing and the WIN driver,
   16.7 / 0.4, 3.9 / 72.9 and 3.2 / 8.9 mV; the row was taken off the pending list after the first set and
   failed CI at ss_cold and 0.85 V, so it is back on the list.

Test-mode slope at ff_hot
   On this state the testmode bench counts 32, 46, 62, 77 and 93 at tt (153 counts/V), 19, 29, 40, 51 and 63
   at ss_cold (110 counts/V, ratio 0.72) and 4, 32, 50, 66 and 84 at ff_hot (194 counts/V, ratio 1.27), from
   0.45 to 0.85 V (``signoff sim``, schematic; tt and ss_cold before the sampling-clock change, ff_hot after it;
   the clean-clone CI run after the change gave the same counts at all three corners). At ff_hot the count at 0.45 V is about 14 below the line through the other four,
   which give 172 counts/V (1.13) alone: the count clips near zero at the low end, with a step in only four of
   64 clocks. A ``signoff sim`` run of the test-mode deck at 0.45 V over its first 13 clocks, with V_i, CROSSED
   and EN saved, shows why: V_i starts P2 at 0.708 V at ff_hot against 0.671 V at tt and falls at about
   9 mV/ns, so at ff_hot the detector crosses about 0.2 ns after the clock source falls and the oscillator gate
   stays shut in clocks 4 to 11 of that run, while at tt it crosses 0.2 to 0.4 ns before and the ring runs for
   about 0.5 ns a clock. Even at tt the count at 0.45 V is half a step a clock, so the whole test-mode range
   sits at the low end of the oscillator's seven steps. A larger test-mode step (C7) would start V_i lower at every corner and move every count up; it has
   not been tried. The slope goals need the zero of the count below 0.45 V at ff_hot and K restored at ss_cold
   (gro_k). Both ratio goals are pending.

CPU time of the CI run
   The clean-clone ``.ci/run`` of this state ended green after 5,544 s of wall time but printed a CPU time of
   0 s: its exit trap piped ``times`` into awk, and ``times`` in a pipeline reports the fresh subshell's zeros.
   It now reads user and system time of the shell and its waited-for children from ``/proc``. The testmode
   driver started its five ngspice runs in the background and only watched for their status files, so no
   process waited for them and their CPU time would not have counted either; it now opens each run as a pipe
   and closes it, which waits for it. Both were checked on short stand-in runs (a child that spins for 3 s, a
   stand-in ngspice that spins for 1 s in each of the five levels: 5.0 s counted) and the driver with a
   ``signoff sim`` run of the testmode bench at tt (the same counts, 32 to 93, and 1,096 to 1,123 s a level
   with its five runs alone on the machine); the whole CI run was not repeated on them.

Steering switch of I_m
   The 1/0.13 NMOS that carries I_m into V_i held the output cascode's drain 60 to 110 mV below V_i at ss_cold.
   It is now 4 um wide, about 15 mV at ss_cold.

Bias start-up
   From a supply ramp the cascode gate VCN waits for the PMOS mirror, which waits for the NMOS cascodes. IBIAS
   rose to 3.2 to 3.9 V and the bias came up only about 350 ns into the ramp, with I_m 52 % low at 500 ns. A
   weak PMOS leak into VCN did not help and an NMOS follower overshot VCN to 0.97 V. MSU, a diode from IBIAS to
   VCN that is off once IBIAS sits below VCN, now starts the bias, and the VCN and VCP legs run at 2.5 uA.

IB1 filter
   The 2 pF filter from VDD to IB1 slewed at 2.5 uA and left I_m 0.6 % low at 500 ns even at 0.5 pF. It was
   removed, and with the faster bias I_m was within 0.02 % of its final value at 500 ns at every corner. With
   the longer bias mirrors and the wider M2 and MM of the noise and headroom fixes below it is 1.36, 0.79 and
   0.42 % off at 500 ns and within 0.0025 % at 1 us (tt, ss_cold, ff_hot, a scratch deck of bias, V-to-I and
   array from a 100 ns supply ramp), so the measured clocks, which start after 1 us, are not affected.

Feedback gate line
   The seven units and the master present about 32 pF to a master of gm 84 uS, a time constant near 390 ns.
   The master is now four units wide and fed 40 uA, which brings Q_u within 2.0 to 2.6 % at 500 ns and
   within 0.05 % by 1 us. Reaching 0.05 % by 500 ns needs about 0.6 mS on the line or units of a quarter of the
   gate area, which would raise the unit sigma to about 0.17 %. The benches start the clock at 600 ns and
   measure from 1 us.

Unit charge against V_i
   Q_u falls 3.9 % between V_i of 0.45 and 0.65 V at tt. A unit cascode (10/0.5, ideal bias) reduced it to
   2.2 %, and a dump node forced to V_i as well to +0.7 %, so the dump node's level is the main term and the
   switch's channel charge the rest. Neither is in the schematic yet (unit_charge_swing is pending).

   A fixed dump level does not help: DUMP held at 0.55 V by an ideal source read 3.90 % at tt, as the diode
   does. Every unit dumps before the window, and the loss comes from each drain jumping from DUMP to V_i when
   the window opens, which costs C_d (V_i - V_DUMP) of its charge. DUMP must follow V_i: an ideal follower
   gives 0.31 % at tt and 0.46 % at ff_hot.

   A follower was then tried in place of XMDUMP (ten devices, 16.6 uA at tt): an NMOS pair compares DUMP with
   V_i and drives MSINK (10/0.5), which sinks the dumped current, MKEEP keeps MSINK on at code 7, and 100 fF
   from SINKGATE to DUMP sets the loop's speed. The first version was still 60 mV low at the window's end at
   code 7, because DUMP recovered at the keep-alive current once MSINK had turned off. The final trial reads:

   .. list-table::
      :header-rows: 1

      * - Figure (tt / ss_cold / ff_hot, schematic)
        - Diode
        - Follower
      * - unitcharge q_u_change_pct
        - 3.889 / 2.015 / 5.307
        - 0.233 / 0.095 / 2.038
      * - fbarray INL, nominal (% FS)
        - 0.049 / 0.056 / 0.027
        - 0.010 / 0.015 / 0.018
      * - fbarray INL with 5 fF from DUMP to each drain (% FS)
        - 1.924 / 1.625 / 2.145
        - 0.080 / 0.040 / 0.565
      * - conv at tt and 0.65 V, code error (% FS)
        - 1.356
        - 2.389

   At ff_hot MSINK carries the keep-alive current with about 0.17 V on its gate, below the pair's tail, so
   the V_i-side device leaves saturation and DUMP sits 50 to 110 mV below V_i at codes 5 to 7. A narrower
   MSINK ran out of gate swing at ss_cold (1.99 %) and more keep-alive current did not help. The conv error
   rose, probably because the unit step fell 4.7 % (q_u 19.49 against 20.46 mV), which was not followed up.
   The follower was not adopted; the trial netlists are kept out of the product.

Sign of the unit charge change
   The ``unitcharge`` bench printed the signed change of Q_u against the row's maximum, so a fall of 3.9 % read
   as within 0.1 % at tt and ff_hot, and the row failed only because the bench found no operating point at
   ss_cold. The bench now prints the magnitude (``q_u_change_pct``) beside the signed value and raises its
   logic supply after the operating point, as the ``fbarray`` bench does. It reads 3.89 % at tt and 2.02 % at
   ss_cold.

Follower headroom
   V_DS of M2 equals V_X, and V_DS of M1 equals V_GS of M2 less V_X, so widening M2 starves M1. M2 and MM at
   24/8 with M1 24/1 left M1 128 mV short, M2 at 8/8 with M1 at 24 left M1 38 mV and M2 96 mV short, and M2 and
   MM at 8/12 with M1 at 32 left M2 172 mV short. M2 and MM need w/l of 5 (40/8) to stay saturated on V_X at
   22 uA, and V_GS of M2 then falls to 0.16 V at ff_hot and 0.45 V input. MLS, a PMOS with its gate on VSS, now
   sits between M1's drain and the drive, so M1's drain is one V_SG above ground. MLS carries 0.28 uA, which MNS
   sinks from the drive and MPS2 returns to M1's drain. The least margins are 61, 79 and 34 mV at tt, ss_cold
   and ff_hot (``headroom``), and since V_X no longer follows the input, vtc INL at ff_hot fell from 0.244 to
   0.010 % FS.

   Two other level shifts failed. An NMOS tap from the drive to X carried only 0.14 uA, because the drive sits
   15 mV above X once M2 is wide (-51 mV at tt). An rppd shift met the margins but needed a 0.86 mm resistor,
   and its sink added 49 uV rms. The source pole of MLS cut the FVF phase margin to 39, 30 and 48 deg, and a
   0.3 pF capacitor (CFF) from M1's drain to the drive restores about 81 deg. The FVF's unity gain fell from
   3.5 to 7.4 MHz to 2.1 to 3.7 MHz with the larger gates of M2 and MM.

Replica drain resistor
   With the level shift M1 runs at a V_DS of about 0.3 V, more than the replica can reach. RS was removed and
   M1R is diode-connected. V_X is 0.254, 0.225 and 0.269 V at tt, ss_cold and ff_hot (``vtc``).

Noise estimate of the gated array
   The noise bench passed every array term with the duty of the window. The gate line's noise lies below 2 MHz,
   far below the 40 MHz clock, so the window passes it with the square of the duty, and it adds coherently over
   the conducting units, while each unit's own channel noise is white and passes with the duty. The bench now
   weights the two shares apart (the line's from ``.noise`` of the gate line times the units' gm), and still
   prints the old weighting as ``array_flat_uvrms``, an upper bound. On the unchanged circuit the array then
   read 97 uV rms instead of 126, and the total 141 instead of 162 (tt).

Noise of the array and bias
   With the array included the estimate from ``.noise`` read 162 uV rms in 1 MHz at tt with every array term
   weighted by the duty (V-to-I 102, array 126). Three changes were tried:

   - A resistor between the master and the unit gates as a filter (ideal resistor, probe deck): 1 and 4 MOhm
     brought the array to 92 and 79 uV rms (old weighting), but the units' gate tunnelling of about 4 nA drops
     across it, and at 4 MOhm three units lost 15 % of their current. Not adopted.
   - The NMOS bias mirror at L = 12 um slowed the bias start, with the unit current 5.2 % off at 500 ns and
     0.067 % at 1 us. Not adopted.
   - Both bias mirrors at L = 8 um (MNB 1/8, MPB 2/8) were adopted. The PMOS mirror had sat in triode and is now
     saturated by 52 to 68 mV, and the unit current is within 0.014 % of final at 1 us at every corner.

   With the headroom fix the estimate reads 138.8, 139.5 and 136.5 uV rms at tt, ss_cold and ff_hot (V-to-I
   109.7, array 85.0 at tt). V_DS of M2 and MM is pinned at V_X, so their gm/I cannot fall (50 to 60 uV
   together), R_in adds 23 uV and the units' own noise about 57 uV, which already come to about 80 uV. The
   remaining terms are bias devices of 15 to 30 uV each. Reaching 100 uV needs a change of the V-to-I's
   topology, V_X or the unit current (input_noise is pending).

Reference charge at ss_cold
   The pump's switches sat near 0.57 V. At ss and -40 C both halves of each transmission gate were near
   threshold there, so the pump fell 41 mV short of the dummy and 26 mV short of the master and delivered
   0.920 of C_ref x VDD. Switches four times wider gave 0.890 and half as wide 0.871. NMOS mirror devices four
   times wider (8/2) now bring the master and dummy to about 0.42 V at ss_cold (0.36 V at tt, 0.30 V at
   ff_hot), where the NMOS switch (6 um) settles and the PMOS (12 um) mostly cancels its injected charge, with
   drivers four times wider. The dummy still ended its phase off the master (-6, +11 and +24 mV at ss_cold, tt
   and ff_hot), so a third dummy diode and a fourth source shorten its recovery. The ``gro`` bench reads
   0.999, 0.990 and 1.005 (0.996, 0.985 and 1.003 without the extra dummy devices). The oscillator draws about
   26 uA more at tt. Other trials at ss_cold: NMOS switches 12 um with the old mirror 0.953, the wider mirror
   alone 0.976, with PMOS holding capacitors 0.977, and with 9 um NMOS switches 0.982.

Oscillator stages at ss_cold
   Driving each starved pair from the buffered PH node gave K of 5.75 at ss_cold and 7.4 at tt. At 1.08 V and
   -40 C the two thresholds add up to nearly VDD, so any mid-rail detector on the slow stage ramp is weak, and
   the ratio to tt got worse. It was not adopted.

   At ss_cold each step waits 0.7 to 0.86 ns after its input crosses mid-rail before its output moves, against
   0.22 to 0.49 ns at tt, while the slew itself is alike. Wider inverter devices with the load reset for K at
   tt trade ss_cold against ff_hot (tt / ss_cold / ff_hot): 8/4 um with 20 fF gave 6.9 / 6.3 / 5.6, 4/2 um with
   32 fF 7.7 / 6.2 / 6.9, 4/1 um with 35 fF 7.7 / 6.0 / 7.2. Wider starving mirrors raise K at every corner
   alike (NMOS and PMOS copies wider: 9.9 / 7.4 / 10.0), so the ratio to tt stays near 0.75. The wider NMOS
   mirror of the reference fix raised K at tt to 8.6, and the stage loads went from 40 to 47 fF (7.45 / 5.75 /
   7.55). A different stage or gain reference is needed (gro_k is pending).

Reference settling
   After the clock starts the reference error falls about three times every 100 ns, and at the first measured
   clock it is 1.9, 1.2 and 2.7 % from its settled value at tt, ss_cold and ff_hot (``startup`` with 16 clocks
   before the first measured one). The slow pole has not been found. The benches now run 24 clocks before the
   first measured one, which leaves 0.25 % at tt and 0.40 % at ff_hot in the same bench.

Operating point of the gro bench
   With woltam_clkgen in the deck no operating point was found at ss_cold, and the bench now starts with
   ``uic``. The third ring then starts with seven edges instead of the three set by ``.ic``, and reset still
   leaves one.

Dynamic linearity
   ``make sine`` runs the converter at tt on a -6 dBFS sine at 312.5 kHz, coherent with 256 measured clocks,
   and prints the second and third harmonics from a least-squares fit with the in-band floor of that estimate.
   Its first run (schematic, the state of issue 7's first stop) took 72 minutes of one core. The transient
   finished, but ngspice then crashed in ``wrdata``: the code vector took the transient's time as its scale,
   and the file ran past the 256 codes. The deck now writes the codes from a plot of their own.

   The fit of the 256 codes of that run reads a carrier of 0.591 codes (the transfer is about 6 codes a volt,
   as in ``conv``), h2 at -38.2 dBc and h3 at -38.4 dBc, with an in-band floor of -38.0 dBc a bin. Neither
   harmonic stands above the floor, so the record cannot show whether one reaches -50 dBc. The floor is
   nearly flat from bin 1 (-37.1 dBc) to bin 12 (-35.1 dBc), where a second-order loop's quantization noise
   would rise about 40 dB a decade and lie far lower in band. The record starts four clocks after reset, while
   V_i still moves by 12 to 28 mV over 16 clocks in ``conv``, but that would raise the lowest bins only. The
   cause of the flat floor is not found, and it bears on the sndr row, which the model of the next issue
   judges.

   ``make sine`` now simulates the drawn core extracted, as CI does. Its run on this state (5,642 CPU-s, 116
   minutes of wall time on a machine shared with other runs) reads a carrier of 0.596 codes, h2 at -41.9 dBc
   and h3 at -45.4 dBc, with an in-band floor of -54.7 dBc a bin. The flat floor of the schematic record is
   gone, and both harmonics now stand above the floor. h2 at -41.9 dBc is 8 dB short of the specification's
   50 dB SFDR. The cause is not traced yet; the unit charge of the drawn array, which falls as V_i rises
   (unit_charge_swing), is the first candidate, and the model is to separate it from the VTC's share.

Crossings
   ``make crossings`` ran every block bench once at the four crossings (``crossings/``, schematic). The table
   gives the figures of its second run, on the state with the reference, V-to-I and sampling-clock changes of
   this round (issue 7, second stop), for the rows that judge them at the three corners.

   .. list-table::
      :header-rows: 1

      * - Figure
        - ss, 1.08 V, -40 C
        - ff, 1.08 V, 85 C
        - ss, bcs, 1.32 V
        - ff, wcs, 1.08 V
      * - gro K
        - 5.85
        - 7.6
        - 7.45
        - 7.4
      * - gro q_ref_ratio
        - 0.992
        - 1.001
        - 0.998
        - 0.999
      * - gro steps_max
        - 5.0
        - 6.75
        - 6.7
        - 6.65
      * - gro edges_after_reset
        - 1
        - 1
        - 1
        - 1
      * - startup error (%)
        - 0.003
        - 0.034
        - 0.072
        - 0.028
      * - timing t_f (ns)
        - 1.94
        - 1.49
        - 1.37
        - 1.41
      * - timing fb margin (ns)
        - 0.49
        - 0.58
        - 0.48
        - 0.50
      * - vtc INL (% FS)
        - 0.0066
        - 0.016
        - 0.0095
        - 0.0095
      * - vtc V_X (V)
        - 0.2248
        - 0.2643
        - 0.2592
        - 0.2438
      * - fvf phase margin (deg)
        - 79.9
        - 82.3
        - 80.6
        - 81.3
      * - cascode phase margin (deg)
        - 51.6
        - 53.0
        - 51.9
        - 52.0
      * - fbarray INL (% FS, nominal)
        - 0.076
        - 0.040
        - 0.059
        - 0.025

   K at ss and -40 C is 5.85, as low as at ss_cold, and misses the project row's 6.8 (gro_k is pending). V_X at
   the same crossing is 0.2248 V, 0.2 mV under the plan's 0.25 V less 25 mV (no row judges V_X; dc_code holds
   at ss_cold with V_X at 0.225 V). Every other figure holds its row's limit. The first run, on the state of
   issue 7's first stop, had read K of 5.7 and a reference charge of 0.928 / 0.986 / 0.994 / 0.987 (low at both
   1.08 V crossings), and its fbarray bench found no operating point at ss, 1.08 V, -40 C until the bench fix
   below. With K still low at ss and -40 C, the corners are not closed.

fbarray operating point
   At the ss, 1.08 V, -40 C crossing the ``fbarray`` bench found no operating point (gmin and source stepping
   failed, trouble at the clock tree), and the same deck also failed a nominal run at ss_cold, while in CI its 20
   mismatch samples had converged. The bench now raises the logic supply over the first 3 ns, after the operating
   point of the bias and array. At tt every figure is unchanged (INL 0.0519 % FS both ways), and the crossing
   reads 0.121 % FS.

Layout
------

rppd in Magic's GDS
   Magic writes rppd without the EXTBlock layer, so neither DRC nor LVS saw a resistor. The layout script has
   KLayout copy each bar's SalBlock onto EXTBlock after Magic writes the GDS.

Latch-up reach of long fingers
   woltam_vtoi's NMOS row had one substrate strip, below it, and the top 0.76 um of the 20 um fingers of M2, MM
   and their dummies lay more than 20 um from it, against the kit's LU.b. The kit's deck flags an N+ shape only
   when no part of it is within reach of a tie, so signoff's drc passed it; a full KLayout run of the rules
   found it (issue 22). A row whose devices reach more than 20 um from its strip now gets a second strip above,
   joined on Metal1 at its left end; a one-off KLayout run of LU.a and LU.b part by part outside the project
   finds no part beyond 20 um in the four cells.

Small metal shapes
   The generators' Metal2 pads on 0.13 um gates and narrow drains are below the Metal2 minimum area, and the
   contact heads of multi-finger 0.13 um devices sit closer than the metal spacing. Every terminal gets a
   Metal2 tail, short-gate devices are drawn one finger a piece, and gate and source or drain vias are offset.

Wiring of the common-centroid rows
   The first wiring ran every net that crosses several channels to a spine at the far right of the cell, which
   gave 3.3 pF of wiring in woltam_fbarray. Spines now sit beside the rows they pass, nets that must match are
   drawn as groups of equal length, and local nets take the nearest free spine. The unit drains carry 95 to
   100 fF each against the 5 fF estimate, and V_i 165 fF in woltam_idc against 20 fF.

Repeatable GDS
   KLayout wrote time stamps into the GDS, so two runs differed. The script turns them off.

Loop on the extracted integrator
   With every drawn cell extracted, conv at tt and 0.65 V read codes up to 7 with V_i swinging over 0.42 to
   0.56 V in a four- to five-clock cycle (7.4 to 8.6 % FS mean error, 70 mV of V_i change). The same run with
   only woltam_idc from the schematic settled (codes up to 4, 5 mV), and with only woltam_fbarray from the
   schematic it did not, so the extracted integrator causes it. Its detector nodes carried 54 fF (DET) and
   108 fF (DI) of wiring against 2 fF estimated, and DET coupled 21 fF to the second stage. A detector four
   times wider (8/1 and 1.6/1) did not stop the cycle and was taken back, since it would also draw more crowbar
   current.

   With the wiring, the crossing came at V_i of 0.49 to 0.52 V instead of 0.547 V, and DET stayed high through
   P1 whenever V_i sat within about 30 mV above the threshold, so the next P2 started already crossed. The first
   inverter slews DET with less than 1 uA near its threshold, so DET's capacitance sets the recovery. The
   detector now has two small rows of its own: DET carries 11.3 fF and couples 1.6 fF to DET2, DI 68 fF with
   0.4 fF to DET2. A first redraw with the detector at the end of the shared rows (DET 31.8 fF) still cycled
   (codes up to 7, 4.98 % FS, 31.6 mV). With the final drawing conv at tt (extracted core) reads:

   .. list-table::
      :header-rows: 1

      * - Level
        - Code error (% FS)
        - V_i change (mV)
        - Highest code
      * - 0.55 V
        - 5.28
        - 15.1
        - 4
      * - 0.65 V
        - 5.97
        - 24.2
        - 6
      * - 0.75 V
        - 8.01
        - 16.9
        - 7

   0.55 V has settled, 0.65 V still jumps between codes and 0.75 V cycles (codes 6 0 6 3 3 7 1 3 7 0 ...).
   With every DET wiring capacitance deleted from the extracted netlist, 0.65 V held codes up to 5 (7.7 % FS,
   11.7 mV), so DET's 11 fF is the main remaining cause. About 3.3 % FS of the error comes from the extracted
   array's lower Q_u (122.2 against 125.5 fC). A detector stage that drives DET harder or resets it each
   clock is the next step, in the schematic.

Window skew and unit drains of the extracted array
   The extracted woltam_fbarray read 55 ps of window skew and an array INL of 0.93 % FS at tt without
   mismatch (unit charges up to 2.2 % apart), since each unit's driver and drain wiring had its own length in
   the track scheme. The drains are now one group of equal length, each between two VSS shields, and each
   unit's drivers sit in one column beside it, so SEL and SELB are short and alike. The skew fell to 12.4 ps,
   but the INL did not follow (1.36 % FS at tt, 1.24 % FS at ff_hot, nominal). Trials on the schematic array
   at tt showed why: 100 fF more on every drain moved INL to 0.017 % FS and 50 fF on SEL and SELB to 0.21 %,
   while deleting DUMP's wiring from the extracted array brought it from 1.74 to 0.196 %. DUMP swings with
   the code (0.59 V at code 0 down to 0.02 V at code 7, one diode carrying every dumped unit), and its
   coupling to each drain (3.7 to 5.4 fF, 3 fF of it inside the MD switch's own strips) turns that swing into
   charge, a long first unit step and a short last one. INL followed the coupling: 5.4 fF gave 1.91 %, 5.2 fF
   1.74 % and 3.7 fF 1.36 %. A DUMP node held at a level independent of the code is needed, in the schematic.

   .. list-table::
      :header-rows: 1

      * - Drawing of the array (tt, nominal)
        - INL (% FS)
        - Skew (ps)
      * - drains at 2.4 um pitch, SEL and SELB grouped
        - 1.42
        - 36.9
      * - VSS shields on the drains
        - 1.58
        - 34.5
      * - shields on SEL and SELB as well
        - 1.36
        - 24.2
      * - SEL and SELB local
        - 1.74
        - 11.6
      * - DUMP local
        - 1.91
        - 11.6
      * - V_i and DUMP tracks nearest the switches (kept)
        - 1.36
        - 12.4

Detector reset before the readout
   The cycling of the extracted loop (previous entry) is mended in the schematic: three NMOS in series (1/0.13
   each, gates CLKP, WIN and PREB) pull DET low from the rising clock edge until the window closes, so every
   P2 starts with the detector in its uncrossed state whatever the weak first stage left on DET in P1. The
   oscillator cannot run before the window closes, so a crossing in that interval was never counted earlier
   than the window's end anyway. PREB keeps the pull-down off in the preset, whose auto-zero shorts DET to
   DI. With only woltam_idc extracted (the others schematic, ``signoff sim`` of conv at tt, scratch
   configuration), 0.65 V read 0.134 % FS with V_i moving 8.8 mV over the measured clocks, and 0.75 V
   0.086 % FS with 0.6 mV, against 5.97 and 8.01 % FS (cycling) before.

Dump node of the array
   A shared DUMP node swings with the code (one diode carries every dumped unit), and the 3.7 fF from each
   drain to DUMP turned that swing into a code-dependent charge (previous entry). The trials below ran the
   fbarray bench at tt, 20 mismatch samples, on the extracted array with DUMP edited in the netlist
   (build/x scratch netlists; figures are worst of 20 and least of 20 INL in % FS, and the level of unit 0's
   dump node with its unit dumping):

   .. list-table::
      :header-rows: 1

      * - DUMP
        - INL least / worst
        - Dump level (V)
      * - shared diode 4/1 (as drawn then)
        - 1.20 / 1.50
        - 0.59
      * - tied to VSS (the switch MD becomes a follower)
        - 0.10 / 0.72
        - 0
      * - one NMOS diode a unit, 1/1.7, 2/2, 4/4
        - 0.10 / 0.49, 0.10 / 0.60, 0.11 / 0.61
        - 0.56, 0.49, 0.44
      * - one NMOS diode a unit, 2/3.4, 3/5, 1.5/4, 2/4.4, 3/6.6, 4/9
        - 0.10 / 0.47, 0.09 / 0.50, 0.04 / 0.35, 0.04 / 0.33, 0.06 / 0.36, 0.10 / 0.34
        - 0.53, 0.52, 0.61, 0.57, 0.55, 0.54
      * - one NMOS diode a unit, 1/6, 1.5/6, 2/8 (level above V_i)
        - 1.03 / 1.39, 0.41 / 0.78, 0.58 / 0.88
        - 0.78, 0.68, 0.66
      * - one PMOS a unit (gate and drain on VSS), 24/1, 12/1, 16/2
        - 0.08 / 0.43, 0.07 / 0.27, 0.06 / 0.30
        - 0.54, 0.58, 0.61

   A dump node of its own makes the charge that its coupling adds the same for every unit. Its level then
   varies from unit to unit with the dump device's mismatch, and each drain carries about 100 fF, so the
   dump device must be large and its level near V_i's mid-swing, where a drain barely moves at the window's
   edges; a level above V_i lets the units' unequal drain wiring show. Wider switches (12 and 16 um in the
   netlist) brought 2/4.4 to 0.306 and 0.313 worst, with the added switch capacitance not extracted.

   The NMOS diode needs a track in the channel below its row as well as one above, so its drawn dump node
   took a spine, which landed beside the next unit's drain (2.3 to 2.5 fF) and read 1.05 / 1.36. A PMOS with
   gate and drain on VSS (12/1, two fingers) sits in the switches' row and reaches its switch on one short
   track; it was adopted. Its first drawing read 1.25 / 1.58: the logic columns were no longer a whole number
   of track pitches, so the SEL and SELB spines landed in different places about each unit's drain, and the
   drain's coupling to SEL against SELB ranged from -2.4 to +2.8 fF. With 18.0 um columns the couplings are
   alike (SEL minus SELB -1.46 to -1.05 fF from unit 0 to 6), and the extracted array reads, worst of 20
   samples (``signoff sim`` of fbarray, extracted array):

   .. list-table::
      :header-rows: 1

      * - Corner
        - INL least / worst (% FS)
        - Unit sigma (%)
        - Skew (ps)
      * - tt
        - 0.051 / 0.239
        - 0.10 to 0.30
        - 9.0 to 20.3
      * - ss_cold
        - 0.110 / 0.319
        - 0.17 to 0.48
        - 13.4 to 36.2
      * - ff_hot
        - 0.394 / 0.678
        - 0.34 to 0.60
        - 10.3 to 20.1

   At ff_hot the unit charges rise with the unit's column (sample 1: -0.50, -0.67, -0.12, -0.08, +0.22, +0.46,
   +0.68 % from unit 0 to 6), a gradient that bows the transfer; a trial netlist of the earlier drawing shows it
   as well (0.24 to 0.57 % FS at ff_hot), and it has not been traced. The row array_inl is judged at tt
   alone, where the clean-clone CI run of commit 8da6206 reads 0.067 to 0.221 % FS over the 20 samples
   (extracted array, with the WIN driver of the next entry); the ss_cold and ff_hot figures above come from
   ``signoff sim`` runs with the corner forced, before that driver changed.

Unit charge of the drawn array at ff_hot
   With the drawn core in the converter (``signoff sim`` runs of conv on the extracted core), the mean code
   at 0.65 V reads 2.96 at tt (2.54 % FS, q_u 19.25 mV a unit step on V_i) and 3.52 at ff_hot (26.0 % FS,
   q_u 17.80 mV), against 11.61 % FS on the schematic at ff_hot; at 0.85 V ff_hot reads 31.4 % FS. Each drawn
   drain carries about 100 fF, and the charge it holds when its unit leaves the window, C_d (V_i - V_dump),
   is lost to the dump node. V_i runs at the detector's trip point, which rises with VDD (the P2 ramp ends
   near 0.455 V at tt and 0.530 V at ff_hot), while the dump PMOS's level falls at ff_hot (0.58 V at tt,
   0.54 V at ff_hot), so the loss is near zero at tt and about 10 % of Q_u at ff_hot. A dump level that
   follows the detector's trip point, or drains with less wiring, would remove it; neither is built, and
   dc_code and dc_code_full_scale stand in signoff/pending at ff_hot.
   The unit cascodes of the next section keep the drains still, and conv at ff_hot now reads 5.30 / 8.46 /
   11.41 % FS at 0.55 / 0.65 / 0.75 V.

Test mode on the drawn detector
   With the core extracted, the testmode bench counts 3 at every level at ff_hot (``signoff sim`` run), so
   test mode does not work on the drawn woltam_idc. A 13-clock run of the test-mode deck at tt and 0.65 V
   (scratch deck, nodes saved) shows why: when the preset opens, DI rises about 60 mV while V_i rises 20 mV,
   so DI starts P2 some 60 mV above its auto-zeroed trip and the 89 mV fall of V_i in P2 never brings it
   back; on the schematic DI moves with V_i and the detector crosses 11 ns into P2. The step of C7, which
   should take V_i down about 40 mV as the preset opens, does not show on V_i in the extracted run. The
   reset devices of DET first sat in the detector's own rows, which put CLKP, WIN and PREB tracks beside DI
   (15.3 fF to PREB, 6.5 fF to CLKP); they now sit in the shared row and the track order keeps PREB away
   from DI (4.4 fF to PREB, 1.8 fF to PRE), which did not restore the count.

   A trace of the same deck (reset released at 500 ns, DI, STEP, DET and PREB saved) then showed that STEP
   reached only 0.18 V during the 2 ns preset pulse, against 1.04 V on the schematic, so C7's step never
   happened, and DET reached 0.30 V in P2 against 0.93 V. PREB was driven by a 1/0.5 um inverter, sized for
   the schematic's gates alone; it carries about 30 um of gate (MZS, MRZS, MSTP, MSTN, MAZP) and in the
   drawing about 18 fF to VDD, 15 fF to VSS and 15 fF to PRE, so it could not fall within the pulse. The
   inverter is now 4/2 um. A 20-clock trace of the test-mode deck at tt and 0.65 V (scratch deck on the
   extracted core) then shows STEP swinging from 0 to 1.16 V, V_i stepping down 30 mV as the preset opens
   and DI leaving the auto-zero within 3 mV of its trip point (0.582 V in the pulse, 0.585 V after it).

   Test mode still does not count: the signoff run of this state counts 4 at every level at tt and ss_cold,
   all in the first 16 clocks, and 4, 4, 4, 5 and 35 at ff_hot. In the trace, the four forced units lift V_i
   by 34 mV in P1 and DI, coupled through C8, by 22 mV, so DI starts P2 23 mV above its trip; in P2 V_i falls
   89 mV and DI 55 mV (C8 against the gates and wiring on DI, estimated at about 130 fF), so DI crosses its
   trip about 6 ns into P2 and ends P2 32 mV below it. DET rises from 0.01 to only 0.53 V by the end of P2,
   short of the threshold of the inverter it drives. The drawing puts about 15 fF of wiring on DET (2 fF estimated in the schematic), 3.8 fF
   of it to DI, which the detector's gain multiplies. Two trials on copies of the extracted netlist (12 clocks
   after reset, tt, 0.65 V) tell them apart: without the 3.8 fF from DET to DI, DET reaches 0.54 V at the end
   of P2; without the rest of DET's wiring, it reaches 0.65 V and CROSSED rises 0.5 to 1.5 ns after P2 has
   ended, too late to gate the oscillator. DET's wiring is most of the slowing, but even without it the
   detector only crosses at the end of P2, because DI starts P2 above its trip and crosses it late. A third
   trial on a copy of the extracted netlist, C7 at 15 x 15 um in place of 12 x 12 um, moved little: STEP
   then swings only to 1.03 V through its 2/1 um driver, DI starts P2 at 0.601 V against 0.605 V, and DET
   still ends P2 at 0.57 V with no crossing. A detector four times as wide (8/1 and 1.6/1 um, the trip ratio
   kept) loads DI more, so DI falls only 39 mV in P2, and DET ends P2 at 0.61 V; with DET's wiring also
   removed, CROSSED rises at the very end of P2 and the oscillator gate stays shut. Neither the step nor the
   detector's strength restores the count. What is left is the DI waveform itself: the next trial is an
   auto-zero placed after P1, so that the four forced units no longer lift DI above its trip before P2, with
   DET's tracks shortened. The test-mode rows stand in signoff/pending.

Window delay on the drawn array
   The drawn array puts about 80 fF of wiring and gates on WIN (20 fF estimated), and the timing bench then
   read t_f = 2.000 ns at ss_cold against the 2.0 ns of window_delay. WIN is now driven by an inv_8 through an
   inv_4 (inv_4 and inv_2 before): 1.413 / 1.973 / 1.125 ns with a margin from the last feedback bit of
   0.480 / 0.476 / 0.468 ns (clean-clone CI run of commit 8da6206, extracted core).

V_X of the extracted bias
   The vtc bench on the extracted bias and V-to-I read V_X of 0.239, 0.208 and 0.257 V against 0.251, 0.222
   and 0.269 V on the schematics. M1 was drawn as two 4 um fingers, while the schematic and the replica M1R
   have one 8 um finger, and the narrow-width effect of the model raised M1's V_GS (0.2383 V with only M1
   split in the schematic). LVS merges the two fingers, so it could not catch this. M1 is now one finger, and
   the extracted V_X reads 0.252, 0.223 and 0.269 V with a VTC INL of 0.066, 0.087 and 0.094 % FS (before
   the headroom change of the V-to-I). With the level shift drawn, RS gone and M2 and MM in 20 um fingers
   (interleaved M2 MM MM M2), the extracted V_X lies within 0.07 mV of the schematic at every corner (0.2536,
   0.2248 and 0.2690 V) and the VTC INL reads 0.0098, 0.0066 and 0.0088 % FS. The FVF's unity gain falls from
   2.75 to 2.23 MHz at tt with the 142 fF of wiring on GATE (5 fF estimated), and its phase margin stays at 80
   to 81 deg.

Width of the bias mirror
   At L = 8 um the NMOS mirror of the bias, drawn as one row of 30 fingers, made the cell 288 um wide with
   1.39 pF of wiring. It is folded into two identical rows, each symmetric about its middle with MN5 on the
   diagonal, which gives 161.9 x 139.9 um and 1.24 pF with the same VTC figures.

Largest step of the fbarray bench
   The array bench ran with a 5 ps largest step. At 20 ps its figures moved by 0.008 % FS in INL (0.935 to
   0.927 % FS, extracted array at tt), 0.03 fC in Q_u and 0.7 ps in skew, and it runs about four times faster,
   so 20 ps is used.

Cost on the drawn core
----------------------

The runs below were made outside CI on copies of the conv and testmode decks, with ``stop`` and ``rusage``
added at the end of the stopped clock, at the end of reset and at the first counted clock. Eight simulations
shared the machine's eight cores (one thread each), so each figure is the cost of a clock on a loaded
machine without more runs than cores.

Where a clock's time goes
   conv at 0.65 V on the extracted core took 845, 1,297 and 828 CPU-s at tt, ss_cold and ff_hot
   (``/usr/bin/time``). ngspice's own ``rusage`` time, which is wall time and ran 6 to 11 % above the CPU
   time, splits each run: the 400 ns with the clock stopped took 39, 68 and 37 s (about 2,050 time points),
   the 20 clocks in reset 451, 601 and 336 s, the four discarded clocks 105, 150 and 101 s and the 16
   measured clocks 350, 555 and 369 s. Scaled to CPU, a clock costs about 19 to 21 CPU-s at tt, 28 to 32 at
   ss_cold and 16 to 22 at ff_hot, in reset as much as converting, so the start took about half of each run.
   A measured clock takes 680 to 720 time points and 2,580 to 2,710 Newton iterations at the three corners,
   so ss_cold costs more per iteration, not more iterations. The clock generator alone, driven by the same
   clock with CROSSED low, takes 524 time points a clock, so the window line and clock tree set three
   quarters of the converter's steps. The standard cells hold 802 of the converter's 1,234 MOS devices
   (sampler 518, thermo 210, clkgen 74); the extracted core has 303 against 160 in the schematics, since
   every finger and dummy is a device of its own. The test-mode deck on the schematic core took 1,375 to
   1,414 CPU-s a level at tt, about 15 CPU-s a counted clock with 678 time points and 2,500 iterations.

Test mode at reltol 1e-3
   In test mode V_i is preset every clock, so an integration error cannot build up from clock to clock as it
   did in conv. The test-mode deck on the schematic core at tt with reltol 1e-3 and the clock started at
   700 ns (8 clocks in reset) took 0.48 of the CPU time (289 time points and 1,170 iterations a clock), but
   counted 94, 110, 127, 140 and 159 against 87, 104, 122, 137 and 154 at reltol 1e-4 with the full start,
   5 to 7 counts high, and the 0.75 V run stopped at 2.26 us with "timestep too small" at IBIAS. It was not
   adopted, and the counts at the other corners were not run with it. IBIAS, the bench's ideal 10 uA source
   into the bias cell's cascoded diode, is also where trapezoidal integration and trtol = 20 stopped earlier.

Short conv start
   The mean code is set by charge balance, so the clock was started 4 clocks before reset ends (at 800 ns)
   at every level but 0.65 V, which keeps the full start for the power row. At tt the extracted core then read
   code errors of 2.26, 2.62 and 1.50 % FS at 0.45, 0.55 and 0.75 V against 2.56, 2.74 and 2.15 with the full
   start, and V_i changed 17.1, 40.1 and 46.0 mV over the 16 measured clocks (3.4 mV at 0.45 V with the full
   start). The oscillator reference is then still 17 % low at reset and settles through the measured clocks,
   and since the oscillator's gain sets V_i's level in the loop, V_i drifts and the charge correction grows.
   The shift of 0.65 % FS at 0.75 V is over a tenth of dc_code_typical's 5 % FS and the 13.7 mV at 0.45 V over
   a tenth of full_scale_settled's 40 mV, so the full start was kept. The runs at ss_cold and ff_hot were
   stopped once the tt figures had ruled it out. A run took 570 CPU-s at tt against 845 with the full start,
   with ten to twelve runs on the eight cores.

Schematic test-mode counts
   The baseline runs of the tolerance trial give the test-mode counts of this state on the schematic core
   (test-mode deck, reltol 1e-4, full start): 87, 104, 122, 137 and 154 at tt (167 counts/V) and 44, 56, 66,
   80 and 91 at ss_cold (118 counts/V, ratio 0.71, following K at ss_cold). Both rise strictly. ff_hot was not
   run.

Test-mode levels and the machine's cores
   The testmode command starts five ngspice runs inside one signoff job, so with signoff's eight jobs up to
   twenty runs shared eight cores, and a clock cost about 25 CPU-s against 19 to 21 with eight runs. The driver
   now runs one level on its own core and more only on spare cores, tokens in a folder shared by the three
   corners' drivers (``WOLTAM_SPARE_CORES``). Holding the whole run to eight simulations means signoff's
   ``-j`` plus the spares at eight. A list schedule of the run, with the measured run times (conv 843 to 1,374
   CPU-s, a test-mode level about 1,750 to 2,750 CPU-s from conv's cost a clock, the block benches from
   ``signoff sim`` runs), gives 134 minutes at five jobs and three spares, the best such split, and 114
   minutes with every level at once, which the CI run of 14500a4 (103 minutes) puts about 10 % high. The test
   levels start late in the run, after the rows listed before them, and five levels at ss_cold of about 45
   minutes each then make the longest chain. CI therefore still starts every level at once
   (``TESTMODE_SPARE`` of 12 in the Makefile), and the rule of no more runs than cores is not met.

V_i at ss_cold and 0.85 V
   A run of the conv deck at ss_cold and 0.85 V with V_i printed at the end of every P2 (extracted core,
   outside CI, the deck of the CI run with ``stop`` and ``print`` added) read the same figures as the signoff
   run (55.6 mV, 6.36 % FS). V_i falls in a staircase from 323.8 to 268.3 mV over the 16 measured clocks:
   each clock with code 4 raises it by 0.4 to 1.8 mV and each of the four clocks with code 3 lowers it by
   about 17 mV, where about one code 3 in 25 clocks would hold it level. So at this end of full scale V_i is
   still walking down from where reset left it, about 3.5 mV a clock, and the earlier reading of the figure as
   an idle pattern does not hold here. A longer start, or a reset level nearer the settled V_i, has not been
   tried; full_scale_settled stays pending.

Time limits in the shared run
   The clean-clone CI run of commit 2c33e2a took 7,410 s and 54,499 CPU-s and failed: the gro bench at tt
   ran past its default 30 minutes, since it shared the cores with the fifteen test-mode levels (about 14
   minutes alone). The test-mode levels at ss_cold ran 95 minutes against a 100-minute limit, and they were
   dispatched 18 minutes into the run, when the first conv runs had freed a job. gro now has 90 minutes,
   testmode 150, and signoff runs twelve jobs so that the test-mode levels start with the first conv runs.
   The sine record and two trial runs shared the machine for the first 40 minutes of that run.


Feedback array at every corner
------------------------------

The specification's array INL row names no corner, so its 20 mismatch samples now run at tt, ss_cold and
ff_hot. The drawn array met it at tt alone: the worst of 20 samples read 0.221 % FS at tt, 0.349 at ss_cold
and 0.681 at ff_hot. Figures below come from ``signoff sim`` runs of the ``fbarray`` bench on the extracted
array, and from copies of its extracted netlist where a trial says so.

Feedback bus racing the window in the bench
   The bench switched the fb bits 1.0 ns after CLK fell, and the window opens 1.125 ns after it at ff_hot, so
   at ff_hot the bits and the opening edge raced: 0.551 % FS without mismatch, against 0.250 % FS with the
   bits settled first. In the converter the sorter's bus settles at least 0.47 ns before the window (the
   ``timing`` bench). The bench and the ``unitcharge`` bench now switch the bits 0.5 ns after CLK falls, and
   the fbarray bench prints the lead of the last bit over the window (``fb_lead_ns``, 0.76 / 1.23 / 0.52 ns
   at tt / ss_cold / ff_hot).

Column gradient of the drawn array
   Without mismatch and with the bits settled, the unit charges at ff_hot ran from -0.27 % of the mean for
   unit 0 to +0.34 % for unit 6. Each unit's SEL and SELB spines ran beside its drain's straps down to the
   drain's track, and the tracks of the seven drains stand one above the other, so each strap was 2.4 um
   shorter than the last: the drain's coupling fell from 1.04 to 0.53 fF to SEL and from 2.50 to 1.57 fF to
   SELB between unit 0 and unit 6. The two switch edges then left (C_SEL - C_SELB) V_DD of charge on V_i in
   every window, 0.54 fC more for unit 6 than for unit 0. With those capacitances deleted from a copy of the
   extracted netlist the INL at ff_hot fell from 0.250 to 0.091 % FS, and with every drain capacitance deleted
   to 0.035 % FS. Moving the logic columns had kept the couplings alike from unit to unit but not equal.

   The switch pairs and dump devices now sit in a row of their own above the logic, turned upside down, so
   that SEL and SELB reach the switch gates from below and the drains leave upwards towards the array; the
   local nets of the seven units share one track level each, so that every unit's column is drawn alike; and
   the drain spines have VSS shield spines between them. The drain's coupling to SEL and SELB is then 0.064 and
   0.065 fF for every unit, the drains couple 0.25 to 0.27 fF to each other (3.35 fF between neighbours before
   the shield spines), and the INL without mismatch reads 0.088 / 0.099 / 0.053 % FS. The row still failed at
   ss_cold: 0.322 % FS worst of 20, with a unit sigma of 0.277 % (RMS over the samples).

Unit matching at ss_cold
   At ss_cold and V_i of 0.55 V the switch to V_i has a V_SG of only 0.65 V and drops 98 mV (44 mV at tt,
   23 mV at ff_hot), so it runs near saturation and its threshold largely sets the drain's level. Its 2.5 mV
   sigma, on a drain of about 100 fF, is about 0.2 % of Q_u. Trials on copies of the extracted netlist at
   ss_cold agree: with mismatch on the switches alone the unit sigma read 0.24 % (6 samples), on the unit
   sources alone 0.14 % and on the dump devices alone 0.11 %, against 0.09 % without mismatch; with the
   drains' wiring deleted the worst of 20 read 0.182 % FS against 0.347; and switches twice as wide (12 um)
   did not help (0.30 % over 4 samples), since the wider switch still runs near saturation at that drive.

   Each unit now has a PMOS cascode (10/0.5 um, two fingers) against its switch pair, so the long drain from
   the two array rows is the cascode's source and only the cascode's drain, about 10 fF of wiring, swings at
   the window edges. The master has a cascode of its own (40/0.5 um) in its diode loop, with RCAS (rppd,
   3.77 kOhm at tt) between the unit gate line GATE and the input IREF, whose 0.15 V at 40 uA sets the cascode
   gates: master and units see one drain voltage, and the long drains move by under 1 mV between the two
   switch states. At ss_cold the units keep 0.21 V across them and the cascodes 0.23 V at V_i of 0.55 V
   (prototype on a copy of the extracted netlist). No current is added. The extracted array then reads:

   .. list-table::
      :header-rows: 1

      * - Corner
        - INL without mismatch (% FS)
        - INL worst of 20 (% FS)
        - Unit sigma, RMS of 20 (%)
      * - tt
        - 0.015
        - 0.151
        - 0.094
      * - ss_cold
        - 0.050
        - 0.136
        - 0.128
      * - ff_hot
        - 0.016
        - 0.178
        - 0.095

   The noise bench injects its test current at IREF, which reaches the gate line through RCAS, and reads the
   line itself (``xfb.gate``): 137.3 uV rms at tt (138.6 before), an estimate from ``.noise``.

   The cascodes mend most of review finding X1 too (``signoff sim`` runs of this state, extracted core). The
   unit charge moves 2.21 / 1.17 / 3.09 % between V_i of 0.45 and 0.65 V (10.9 / 5.0 / 16.4 % before
   them), since the cascode's drain and switch pair, about 10 fF, still jump between the dump
   level and V_i. conv reads code errors of 0.11 / 0.20 / 0.31 / 0.49 / 0.20 % FS at tt from 0.45 to 0.85 V
   (2.56 / 2.74 / 2.82 / 2.15 / 0.94 before), 2.36 / 0.60 / 1.45 / 3.69 / 6.00 at ss_cold and 2.26 / 5.30 /
   8.46 / 11.41 / 13.87 at ff_hot (14.6 / 20.6 / 25.9 / 29.1 / 31.0 before), with q_u 19.3 mV at tt and
   20.5 mV at ff_hot at 0.65 V, no late feedback bit, and 487 uW at tt and 0.65 V (491 before). V_i still moves
   58.2 mV over the measured clocks at ss_cold and 0.85 V (full_scale_settled, pending). The window delay
   reads 1.412 / 1.971 / 1.124 ns with 0.475 / 0.469 / 0.464 ns from the last fb bit (``timing``).

Unit gate line beside an fb port
   In the first drawing with the cascodes, the new unit gate line GATE took its spine last, beside the FB6
   port's spine, and coupled 10 fF to it (extracted array); a 1.2 V step on FB6 would move the 30 pF line by
   about 0.4 mV, a code-dependent change of every unit's current. GATE and MT now come before the ports in the
   track order, so their spines sit among the drains, IREF and VSS, and GATE couples to no fb bit.

Crossings of the cascoded array
   The ``fbarray`` bench on the schematic array with its cascodes (``make crossings`` configuration, one run
   each, without mismatch) reads an INL of 0.037 / 0.029 / 0.024 / 0.035 % FS and a unit current of 9.96 /
   10.02 / 9.99 / 10.01 uA at ss and -40 C, ff and 85 C at 1.08 V, ss at bcs and 1.32 V, and ff at wcs and
   1.08 V, so the cascodes keep their headroom at the low-supply crossings.

Planted layout fault of the array
   The planted fault that set the logic columns off the track pitch no longer moves the drains' couplings
   (to within 0.001 fF in a copy of the layout script), since SEL and SELB no longer pass the drains, so it was
   retired with the drawing it tested. The slip that the new drawing must catch is the switch row entered
   without its flip: LVS and DRC pass, and the INL at tt without mismatch reads 0.419 % FS (one run outside
   CI). It is not a planted fault in CI, because a fault reruns all 60 array samples and CI has no room for
   them; the LVS fault on the array's dummy gate stays.

Cost of the array's samples
   The row's 60 samples at three corners cost about 3,600 CPU-s more than its 20 at tt, in a CI run that had
   240 s left. A larger largest step for the fbarray bench was tried on the same seeds: 50 ps took 44.5 CPU-s
   a run at ff_hot against 66.9 at 20 ps, but moved the INL of single samples by -0.037 to +0.046 % FS over
   all 60 (worst of 20: 0.137 / 0.168 / 0.150 % FS against 0.151 / 0.136 / 0.178), and 100 ps by up to
   +0.027 % FS over six samples at ss_cold; both are more than a tenth of the row's 0.3 % FS, so the bench
   keeps 20 ps. The ``unitcharge`` bench at 20 ps in place of 5 ps took 76 against 272 CPU-s at tt, but
   moved q_u_change_pct by -0.005 / -0.017 / +0.004 % at tt / ss_cold / ff_hot, over a tenth of its row's
   0.1 %, so it keeps 5 ps too. The retired layout fault takes its 20 array runs out of CI, so the row's
   samples add about 1,800 CPU-s to CI, and the cascodes add 22 devices to the converter's 1,234. The
   clean-clone CI run of commit b54064e then took 7,800 s and 60,064 CPU-s, 600 s over CI's 7,200 s; the
   five test-mode levels at ss_cold, which share the cores with every other run, ended last.


CI within its time
------------------

The clean-clone CI run of commit b54064e took 7,800 s, 600 s over CI's limit, with up to 27 simulations on the
machine's eight cores. The runs below were made outside CI; each names its deck and core.

Runs beyond the cores
   Copies of the conv deck of that CI run, cut to the stopped clock and 12 clocks (tt, 0.65 V, extracted core,
   ``/usr/bin/time``), took 197 to 210 CPU-s each with eight copies on the eight cores and 236 to 241 CPU-s
   with sixteen, on the same 28,130 Newton iterations: twice as many runs as cores cost 17 % more CPU for the
   same work. The CI run spent about 60,000 CPU-s on 4.22 million whole-converter iterations, about a quarter
   more an iteration than eight runs on eight cores, so signoff now runs as many jobs as cores and the
   test-mode driver starts a level beyond its own job only on an idle core (README, Use).

Sparse solver at ss_cold
   A clock at ss_cold cost about half as much again as at tt on the same number of iterations. The cut conv
   deck at ss_cold took 351 to 366 CPU-s with ngspice's default Sparse 1.3 solver and 185 to 192 CPU-s with
   ``.option klu`` (29,336 against 29,270 iterations, four copies of each on the eight cores); at tt it took
   237 to 241 against 211 to 233 CPU-s. So the extra cost at ss_cold was the solver's, not the devices'.
   The conv bench with KLU (``signoff sim`` at all 15 points, extracted core) moved no figure by more than
   0.00015 code in the mean, 0.0066 % FS in the code error, 0.034 mV in V_i's change, 0.27 uW in power and
   no late fb bit, against the clean-clone CI run of b54064e on the same deck and extracted netlists; a tenth
   of each row's limit is 0.5 % FS (dc_code_typical), 4 mV (full_scale_settled) and 50 uW (power). A conv run
   then took 588 to 678 s with eight runs on the eight cores at every corner, about 14 to 16 CPU-s a clock,
   against 845 / 1,297 / 828 CPU-s with Sparse before the cascodes (where a clock's time goes). KLU breaks
   ``.noise``, so only the conv and testmode decks carry it.

Solvers in test mode
   The test-mode deck on the schematic core, where test mode counts, ran with Sparse and with KLU at all
   fifteen points (``signoff sim --schematic``, this state, eight to eleven runs on the eight cores). KLU
   counted 86 / 102 / 121 / 136 / 154 at tt, 42 / 54 / 65 / 78 / 90 at ss_cold and 106 / 128 / 142 / 161 /
   180 at ff_hot. Sparse gave the same counts at fourteen points and 64 at ss_cold and 0.65 V, one count
   fewer, within the one count allowed, and no run stopped. The slopes read 170 / 120 / 181 counts/V with
   KLU, and every corner rises strictly. A level took 1,048 to 1,540 s of analysis time with KLU and
   1,172 to 2,299 s with Sparse, the most at ss_cold. The extracted core's test-mode levels were not run
   with KLU outside CI; they count 4 at every level with Sparse (testmode_monotonic in signoff/pending).

CI run with both levers
   The clean-clone CI run of commit 535a3f7 took 5,838 s of wall time and 39,302 CPU-s, against 7,800 s and
   60,064 CPU-s for commit b54064e. Its conv figures equal those of the KLU trial above to every printed
   digit, the extracted core's test mode counts 4 at every level at all three corners with a drift of -4 as
   with Sparse, and no other figure changed. A conv run took 649 to 775 s and a test-mode level 1,271 to
   1,397 s of analysis time. The test-mode levels started 22 minutes into the run, behind the array's
   samples and the first conv runs, and the driver's idle-core rule gave the first spare cores to tt and
   ff_hot, so the last levels at ss_cold started late and ended at 95 minutes.

Core count under signoff
   The first test-mode driver that waited for idle cores never started a second level under ``signoff sim``:
   signoff sets OMP_NUM_THREADS to 1 for its runs, and coreutils' ``nproc`` prints that in place of the
   processors, so the driver saw a machine of one core that its own run kept busy. The driver and the
   Makefile now call ``nproc`` with OMP_NUM_THREADS and OMP_THREAD_LIMIT removed, and a Tcl test checks that
   the count does not follow OMP_NUM_THREADS.

Environment of the driver tests
   The old driver test set its settings in Tcl's ``env`` array and put the saved copy back with ``array unset``
   and ``array set``, which leaves ``env`` a plain array no longer tied to the process environment. A second
   driver test after it then started its drivers with the first test's run folders, and they failed on each
   other's status files. The tests now pass each driver its settings through ``env`` on the command line.

Turn of one run folder
   Six drivers started from six ``signoff sim`` folders at once put eleven runs on the eight cores: the turn
   that lets one driver count and start at a time was a file in the run folder, so each folder had its own.
   The turn is now one file in TMPDIR (or /tmp) for the whole machine, taken back from a stopped driver after
   ten seconds. Two runs of the Tcl tests at once then failed the two driver tests in one of them, since both
   suites' drivers shared that file; each test now gives its drivers a TMPDIR of its own.
