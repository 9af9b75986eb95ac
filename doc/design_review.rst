Design review
=============

The plan was reviewed before any circuit was built, by reviewers who saw only the requirements and the plan.
A second reading of the plan followed later. Each finding of those two reviews is a failing case worked step by
step through the plan, with nothing simulated. The first landing was then read and simulated block by block, and
its findings (L1 to L13) were each seen in a simulation. The last column names the test or run that now covers
each finding, or the later work that will.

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
     - ``make noise``: 109.7 uV rms for the V-to-I and its bias and 138.8 uV with the array at tt, an estimate
       from ``.noise`` (row input_noise, pending). The model's noise term comes later with the model.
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
     - ``conv``: reset presets V_i, four clocks are discarded, and the mean is charge corrected with the unit
       step taken from the same run.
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
     - ``testmode`` rows at three corners from a supply ramp and reset. The crossing runs (``make crossings``)
       hold block benches only, so no test-mode count has been taken at a crossing.
   * - D9
     - K follows 1/(C VDD), so the crossings move it outside 6.8 to 8.2.
     - blocks range at crossings
     - The ring is starved from a switched-MIM reference clocked by CLK.
     - Project row gro_k on the ``gro`` bench at every corner (``make gro`` prints it): 7.5 at tt, 7.6 at
       ff_hot, 5.6 at ss_cold, which is pending. ``make crossings`` ran the gro bench at the four crossings:
       5.7 at ss, 1.08 V and -40 C, 7.4 to 7.55 at the other three.
   * - D10
     - With a full-scale input the oscillator could start while feedback units still source.
     - costs margin at full scale
     - The oscillator gate is crossed AND P2 AND NOT window.
     - ``conv`` at 0.75 and 0.85 V at every corner (rows fb_settled, dc_code_full_scale and
       full_scale_settled) and the ``timing`` bench (window_delay, feedback_margin).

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
       is open, counts as a failure. One such bit was found at ss_cold and 0.65 V after this round's oscillator
       change: a ring phase moved inside the first flip-flop's setup time. SCLK now comes from CLK through an
       inverter of its own, and the ``timing`` margin grew from 0.28 to 0.48 ns at ss_cold; the same conv run
       then found no late bit, nor did any of the 15 conv runs of the clean-clone CI run (see the design
       notes).
   * - R3
     - A reference that delivers C_ref (VDD - V_GS) a clock cannot hold K within 6.8 to 8.2 over process and
       temperature.
     - blocks testmode slope goals
     - The mirror-side plate of C_ref starts and ends at the same V_GS while the other plate swings by VDD.
     - Project row gro_k. K no longer follows VDD, but ss_cold still reads 5.6 (pending), since the starved
       inverter conducts fully only past mid-rail at 1.08 V and -40 C.

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At ss_cold the feedback window opened 2.62 ns after CLK fall and K was 5.6, so the quantizer topped out
       near 4.4 steps a clock and the loop gain fell below 0.75.
     - blocks sndr, testmode
     - Sampling clock straight from the clock input, shorter window line: t_f 1.39, 1.94 and 1.11 ns. K is
       unchanged (see the design notes on the oscillator stages).
     - ``timing`` rows window_delay and feedback_margin; ``gro`` prints ``k`` and ``steps_max`` (row gro_k
       pending at ss_cold).
   * - L2
     - The switched-MIM reference delivers 0.92 of C_ref x VDD at ss_cold.
     - blocks gro_k
     - NMOS mirror devices four times wider put the master and dummy near 0.42 V at ss_cold, where the NMOS
       switch settles; wider switches and drivers, and a third dummy diode. 0.999, 0.990 and 1.005 at tt,
       ss_cold and ff_hot.
     - ``gro`` prints ``q_ref_ratio``, row reference_charge.
   * - L3
     - The feedback units' noise was left out of the estimate.
     - costs sndr
     - The estimate now holds the V-to-I, bias and array, and weights the gate line's share of the array by the
       duty squared. Bias mirrors at L = 8 um; a gate-line filter and L = 12 um were tried and dropped. 138.8 uV
       rms at tt, against 100 (see the design notes).
     - ``noise`` bench, an estimate from ``.noise``, row input_noise (pending).
   * - L4
     - At ff_hot and 0.45 V the follower device M1 leaves saturation.
     - costs vtc_inl
     - A PMOS level shift (MLS) between M1's drain and the drive, with M2 and MM at 40/8 and 0.3 pF across MLS
       for the FVF's phase margin. Least margin 61, 79 and 34 mV at tt, ss_cold and ff_hot.
     - ``headroom`` bench, row saturation_margin in its own schematic configuration.
   * - L5
     - The test-mode figures came from 16 clocks scaled by four after too short a start.
     - test-mode rows on a stand-in
     - 64 consecutive clocks, no scaling, after a start in which the reference and the unit gate line settle;
       the bench prints the counts of the first and last 16 clocks.
     - ``testmode`` rows at three corners: on the schematic monotonic at all three, with slope ratios of 0.72 at
       ss_cold and 1.27 at ff_hot (both goals pending); on the extracted core test mode does not count yet
       (4 at every level at tt and ss_cold in the signoff run of this state), so testmode_monotonic is pending
       too (see "Test mode on the drawn detector" in the design notes).
   * - L6
     - XSM1 clamped the I_m node at ss_cold, and the regulated cascode's loop had no bench.
     - costs dc_code; stability not shown
     - XSM1 and XSM2 are 4 um wide; the cascode got loop-break ports.
     - ``cascode`` bench, row cascode_phase_margin at both ends of the V_i swing.
   * - L7
     - conv counted the bias current twice in the power.
     - reporting
     - Power is the VDD current alone, which carries IBIAS.
     - ``conv`` row power.
   * - L8
     - conv took q_u as a constant and printed neither the correction nor V_i.
     - the mean may be right for the wrong reason
     - q_u is the slope of V_i's change a clock against that clock's code in the same run; the correction term
       and V_i at the first and last measured clock are printed.
     - ``conv`` figures ``q_u_mv``, ``correction``, ``vi_first``, ``vi_last``.
   * - L9
     - Block benches drove ideal loads, and the SPICE blocks had no wire loads.
     - block figures may not hold in the converter
     - fbarray takes IREF from woltam_bias, vtc loads the V-to-I with woltam_idc, timing loads the fb bus with
       woltam_fbarray, gro loads the ring with flip-flops. V_i, the loop's own node, is still driven by the vtc
       and fbarray benches, and each says so. clkgen, sampler and thermo carry wire loads.
     - ``vtc``, ``fbarray``, ``timing``, ``gro``.
   * - L10
     - ``make sim`` started three runs on one folder.
     - the main command failed
     - One ``signoff sim`` call with a sweep of three levels.
     - ``make sim`` on a clean clone.
   * - L11
     - Pending reasons and this table named runs that did not cover their findings.
     - records
     - Rows D6, D8, D9 and D10 above and the pending list now name what was run.
     - ``signoff/pending``, this table.
   * - L12
     - A clock cost about 17 CPU-s and CI about 6 CPU-h.
     - blocks the CI check
     - Shorter start (the clock stopped for 400 ns, not 1.8 us), fewer window-line stages. reltol 1e-3 moved the
       code sum by 10 in 16 clocks and was not adopted. The whole run still takes more than 3 CPU-h (README).
     - Cost table in the README; ``.ci/run`` prints its CPU and wall time.
   * - L13
     - Q_u falls as V_i rises, so the feedback charge carries a signal-dependent error.
     - costs sfdr
     - Partly mended: each unit now dumps into a PMOS of its own, so no dump level depends on the code, and
       the drawn array's INL from DUMP's coupling is gone (0.239 % FS worst of 20 at tt, extracted). Q_u
       still falls as V_i rises, more on the drawn array, whose drains carry about 100 fF each.
     - ``unitcharge`` prints ``q_u_low_fc``, ``q_u_high_fc`` and the size of the change, row unit_charge_swing
       (pending, 10.9 / 5.0 / 16.4 % extracted, signoff sim runs); ``fbarray`` row array_inl on the extracted
       array (pending at ss_cold and ff_hot); the model comes next.

Review of the drawn core
------------------------

The drawn core was read netlist by netlist, run through the CI check on a clean clone and driven by records
that the project does not run. Its findings were each seen in a run or in the files.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - Each drawn unit drain carries 95 to 100 fF, whose charge C_d (V_i - V_dump) leaves with the unit when
       the window closes. Q_u moves 10.9 / 5.0 / 16.4 % between V_i of 0.45 and 0.65 V, and dc_code reads
       20.6 to 29.1 % FS at ff_hot.
     - blocks dc_code at ff_hot, unit_charge_swing, and through the model sfdr and sndr
     - A cascode on each unit against its switch pair, with the array redrawn (X8), leaves about 10 fF
       swinging: Q_u moves 2.21 / 1.17 / 3.09 % and dc_code reads 5.3 to 11.4 % FS at ff_hot. A dump level
       that follows V_i is not built.
     - ``unitcharge`` and ``conv`` at three corners on the extracted array (unit_charge_swing pending, figures
       from ``signoff sim`` runs in the README).
   * - X2
     - With the core extracted, test mode counts 4 at every level at tt and ss_cold. The detector's first
       stage slews DET with under 1 uA near its trip, DET carries 15 fF of wiring and DI follows V_i late.
     - blocks testmode_monotonic and the slope goals
     - Not repaired yet. Three attempts are recorded in the design notes (PREB's driver sized for its load,
       C7 larger, a detector four times as wide, DET's wiring removed in copies of the extracted netlist).
       The next trial is an auto-zero placed after P1 with DET's tracks shortened, after the model, the test
       logic and the datasheet.
     - ``testmode`` at three corners on the extracted core (rows pending); the trace of DI and DET at tt in the
       design notes. On the schematic core the same deck counts 86 to 154 at tt on this state (design notes,
       solvers in test mode).
   * - X3
     - CI took 6,800 s of its 7,200 s, 47,409 CPU-s for the clean-clone run of 14500a4, with up to twenty
       ngspice runs on eight cores.
     - blocks every landing that adds a bench
     - Measured: a clock costs 19 to 21 CPU-s at tt with eight runs on eight cores (about 25 in CI), and the start
       takes about half of each conv run. Three levers were tried and none met its acceptance: a shorter conv
       start left V_i drifting 17 to 46 mV over the measured clocks and moved the code error by 0.65 % FS at
       tt and 0.75 V; reltol 1e-3 in test mode counted 5 to 7 high and stopped one run. Two were adopted
       later: KLU in the conv and testmode decks, which halves a clock's CPU at ss_cold, and one simulation
       a core, since twice as many cost 17 % more CPU (design notes, CI within its time). The whole run
       stays over 3 CPU-h (see the README).
     - CPU-s a clock and a run of every whole-converter bench in the README; ``.ci/run`` prints its CPU and
       wall time.
   * - X4
     - The project had no circuit fault.
     - the fault list incomplete
     - ``tests/faults/gro_master_cap_width.patch`` enters the oscillator reference master's second holding
       capacitor 100 um wide in place of 10 um. The reference then settles late and startup reads 1.56 /
       1.26 / 2.26 % against 1 % (0.020 / 0.036 / 0.086 % clean, ``signoff sim`` at each corner). The fault
       that moves a figure of the model and the logic fault stand in signoff/pending.
     - ``[[fault]]`` on reference_startup.
   * - X5
     - With PYTHON_EXE unset, Magic stopped in the layout script and ``make layout`` still exited 0.
     - a failed step passed as done
     - The target checks that PYTHON_EXE has KLayout's module, deletes the old GDS, feeds Magic ``exit 1`` on
       its standard input (which Magic reads only after a script error) and checks that every GDS was
       written. The Makefile exports PYTHON_EXE with python3 as its default.
     - ``make layout`` with PYTHON_EXE unset (passes, python3 has the module here), with a python that lacks
       it (stops and names it), with Magic off the PATH and with an error planted in a copy of the layout
       script (fails, no GDS).
   * - X6
     - ``make sine`` simulated the schematic array while every CI bench simulated the drawn one.
     - the dynamic record missed the drawn core
     - long/woltam_long.toml gives the four drawn cells their layout keys, as the converter's configuration
       does. The model that traces the record's floor comes next.
     - ``make sine`` on the extracted core (design notes, dynamic linearity).
   * - X7
     - Supply power read 491 uW against 500 uW with no breakdown by block.
     - power row at risk
     - The supply current of each block at tt is in the README, from a run of the conv deck with a 0 V source
       in each block's supply. The repairs of X1 and X2 must fit in the 9 uW left.
     - ``conv`` row power; the breakdown in the README.
   * - X8
     - Array INL read 0.349 % FS at ss_cold and 0.48 at ff_hot, worst of 20.
     - blocks array_inl
     - Switch pairs in a flipped row of their own; a cascode on each unit.
     - ``fbarray`` at three corners: 0.151 / 0.136 / 0.178 % FS.
   * - X9
     - The README called SFDR unbuilt although the extracted core's sine record fails it, and invited a shared
       digital supply whose noise was never measured.
     - misleads a user
     - Both stated in the README and the pending list.
     - Documents only.

Budget review of the cost cut
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - A cost cut done at 4 CPU-h leaves no room for the model and logic inside one 3 CPU-h budget.
     - blocks the model and logic landing
     - One budget of 3 CPU-h for the whole run. Not reached: the test-mode window alone is 960 clocks, about
       14,000 CPU-s at the present cost of a clock.
     - CI's printed wall and CPU time; the README's cost table.
   * - Y2
     - Test mode holds two thirds of the clocks, reltol 1e-3 is ruled out for conv, and twenty runs share
       eight cores.
     - the bar cannot be met by the levers first named
     - Each lever measured in order (design notes, cost on the drawn core): eight runs on eight cores cost 19
       to 21 CPU-s a clock at tt; reltol 1e-3 in test mode counted 5 to 7 high on the schematic core and
       stopped one run; the test-mode start was not shortened. signoff now runs as many jobs as cores and the
       test-mode driver starts a level beyond its own job only on an idle core, and KLU in the conv and
       testmode decks makes a clock at ss_cold cost about what it costs at tt.
     - CPU-s a clock of each whole-converter bench in the README.
   * - Y3
     - About 460 clocks of start in conv read no figure.
     - cost
     - Tried: the clock started 4 clocks before reset ends at every level but 0.65 V. The mean code moved by
       up to 0.65 % FS at tt and V_i drifted 17 to 46 mV over the measured clocks, since the oscillator's
       gain sets V_i's level in the loop, so the full start was kept.
     - The shift of each conv figure, in the design notes.
   * - Y4
     - The agreement sweep and the test count's shift-out were not budgeted.
     - pushes CI over its limit
     - The locked rows name the sweep's figures on two benches (conv.code_error_pct and agreement.error_pct),
       and benches share no results, so one bench cannot print both as the plan asks. The agreement's cost
       stays to be budgeted with the model.
     - The tool notes' budget of the model and logic; CI time.
   * - Y5
     - conv and testmode run with ``minutes = 100``, over the 30-minute aim.
     - a loose gate
     - Partly met. conv has 30 minutes, for runs of 10 to 13 minutes with one simulation a core. The testmode
       command runs its five levels one after another on its own job while no core is idle, 21 to 23 minutes
       each in CI, so it keeps 150 minutes, and gro keeps 90, since it was not timed again. Test-mode options
       were judged on the schematic core, where test mode counts.
     - ``minutes`` in signoff/woltam.toml.
