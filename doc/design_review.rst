Design review
=============

The plan was reviewed before any circuit was built, by reviewers who saw only the requirements and the plan.
A second reading of the plan followed later. Each finding below is a failing case worked step by step through
the plan, with nothing simulated. The last column names the test or run that now covers it, or the later work
that will.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At ff_hot the rppd input resistor is 9 % low, and a V_X that tracks R_in or drifts by 25 mV pushes the
       untrimmed code error past 20 % of full scale.
     - blocks dc_code
     - DC levels at 0.55, 0.65 and 0.75 V. V_X comes from a replica follower on a level made from a PMOS source
       gate voltage less an NMOS gate voltage, never from IBIAS through an rppd and never from a supply divider.
     - ``conv`` rows dc_code and dc_code_typical; ``vtc`` prints ``v_x`` at each corner (0.251, 0.222 and
       0.269 V at tt, ss_cold and ff_hot, so ss_cold is 3 mV past the budget while dc_code holds).
   * - D2
     - With 0.2 % unit sigma the worst of 20 samples misses the array INL row about one time in four.
     - blocks array_inl
     - Long-L PMOS units near 500 um2 each, dummies at both row ends, one window line with identical drivers.
     - ``fbarray`` bench, row array_inl with 20 fixed-seed samples.
   * - D3
     - At R_in = 83 kOhm the thermal noise of the V-to-I reaches 125 to 154 uV rms in 1 MHz.
     - costs sndr margin
     - Impedance scaled down to R_in = 33 kOhm, I_u = 10 uA, I_b1 = 2.5 uA.
     - ``make noise``: 98 uV rms for the V-to-I and its bias, an estimate from ``.noise``. The units' noise
       and the model's noise term come later with the model.
   * - D4
     - A delay chain that passes the two window edges as opposite transitions stretches T_w by 80 to 145 ps.
     - blocks model_agreement
     - The window chain alternates inverters and delay cells in pairs, so either clock edge passes one rising
       and one falling transition in every cell. Q_u is measured through the real window line.
     - ``fbarray`` prints ``q_u_fc``; model_agreement comes with the model.
   * - D5
     - The whole-converter transient may cost several CPU-s a clock and pass the 30 minute run limit.
     - blocks CI
     - Runs timed first; one DC level a run; test-mode levels as parallel runs; charge-corrected means; only the
       needed nodes saved; the bias settles with the clock stopped; 16 measured clocks in each run.
     - CPU time per clock and CI wall time in the README. A clock costs about 17 CPU-s with the stock ngspice,
       mostly through the window line's 30 stages, so CI takes longer than 30 minutes (see the README).
   * - D6
     - Start-up leaves V_i far from its operating point, which biases a mean taken right after reset.
     - blocks dc_code_typical
     - Reset presets V_i to the detector threshold. The clock stays stopped for 1.8 us while the feedback
       units' gate line settles, then 16 clocks are discarded; the mean is charge corrected with V_i read at the
       end of P2.
     - ``conv``.
   * - D7
     - Forcing the sorter output in test mode also forces CODE, so the count is the same at every level.
     - blocks testmode rows
     - Only the fb bus is forced; CODE stays the unforced count.
     - ``testmode`` rows; ``tests/thermo.test.tcl`` checks the force gate by gate.
   * - D8
     - A test-mode preset below V_th folds the top levels at a fast crossing, and I_m in the readout bows the
       count.
     - blocks testmode rows
     - At the start of P1 a switched self-biased pair presets V_i near the detector threshold, and the detector
       is auto-zeroed on V_i through a MIM capacitor, driven by a switched five-copy replica so that it settles
       within the preset pulse. A fixed MIM step then centres the P1 excursion, and the four forced units lift
       V_i above the threshold for the rest of P1. In P2 the I_m output is steered to a dummy node, so the count
       is linear in I_m.
     - ``testmode`` rows; crossing runs come before the corners close.
   * - D9
     - K follows 1/(C VDD), so the crossings move it outside 6.8 to 8.2.
     - blocks range at crossings
     - The ring is starved from a switched-MIM reference clocked by CLK.
     - Project row gro_k on the ``gro`` bench at every corner (``make gro`` prints it): 7.5 at tt, 7.6 at
       ff_hot, 5.6 at ss_cold, which is pending. Crossing runs come before the corners close.
   * - D10
     - With a full-scale input the oscillator could start while feedback units still source.
     - costs margin at full scale
     - The oscillator gate is crossed AND P2 AND NOT window.
     - ``conv`` at 0.75 V; the agreement run at 0.85 V comes with the model.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The ring is never reset. 70 of the 128 power-up patterns hold three edges, which raise the loop gain above
       the stability limit while the mean code still looks right.
     - blocks sndr
     - RST_N closes the oscillator gate and forces the ring to the one-edge pattern 0101010.
     - Project row ring_reset on the ``gro`` bench: one edge after reset from a three-edge start, at every
       corner. No whole-converter run from a three-edge start was added, to keep CI within its time.
   * - R2
     - At ss_cold the feedback code can arrive after the window opens, and a late unit loses part of its charge
       at the unshaped input.
     - blocks sndr
     - The sorter became one gate a layer and the window line gained one more inverter and delay-cell group.
       In a digital stimulus the fb bus settles 1.22 ns after CLK fall and the window opens at 1.92 ns at tt
       (1.84 and 2.62 ns at ss_cold). With the shorter line, conv at ss_cold had found 1 and 2 late bits at
       0.55 and 0.65 V.
     - Project row fb_settled on ``conv``: a bit that changes within 0.2 ns before the window opens, or while it
       is open, counts as a failure.
   * - R3
     - A reference that delivers C_ref (VDD - V_GS) a clock cannot hold K within 6.8 to 8.2 over process and
       temperature.
     - blocks testmode slope goals
     - The mirror-side plate of C_ref starts and ends at the same V_GS while the other plate swings by VDD.
     - Project row gro_k. K no longer follows VDD, but ss_cold still reads 5.6 (pending), since the starved
       inverter conducts fully only past mid-rail at 1.08 V and -40 C.
