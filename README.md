# WOLTAM

WOLTAM is a second-order time-mode delta-sigma ADC macro for IHP SG13G2. It runs from one 1.2 V supply that is
shared with digital logic, converts a single-ended input of 0.45 to 0.85 V, and gives a 7-bit thermometer code
(0 to 7) at 40 MHz for a 1 MHz band. The input drives an rppd resistor into a flipped voltage follower held at
0.25 V. The follower's current is integrated on a MIM capacitor, read out as a time by a detector and a gated
ring oscillator, and balanced each clock by a seven-unit feedback current array.

```
        IBIAS
          |
      [ bias ] --- currents and bias voltages
          |
VIN --[ vtoi: rppd, FVF ]--I_m--> V_i --[ idc: ramp, detector ]--crossed--> [ gro: 7 gated stages ]--PH[6:0]
                                   ^                                                                  |
                                   |                                           [ sampler: 14 DFF, 7 XOR ]
                                   |                                                                  |
                                   +--- I_u x fb[6:0] in the window --[ fbarray ]<--[ thermo: sort ]--+--> CODE[6:0]
                                             [ clkgen: CLK buffer, sampling clock, window line, oscillator gate ]
```

## Results

The table gives the state of each row, one corner a column (tt / ss_cold / ff_hot). Every figure comes from
the `signoff run signoff/woltam.toml` of this state in the work tree (the run that set `signoff/pending`, before
the clean-clone CI run of the same state), in which the four drawn cells (woltam_bias, woltam_vtoi, woltam_idc,
woltam_fbarray) are simulated extracted (C only) in every bench and the other blocks from their schematics
with estimated wire loads, except where a row names a `signoff sim` run made while this state was built. That
run ended in SIGNOFF OPEN: every row that failed stands on the pending list. Rows that are not met stand in
`signoff/pending`, which CI prints.

| Figure | Specification or row | Result | Bench, netlist |
|---|---|---|---|
| DC code error at 0.55 / 0.65 / 0.75 V | 5 % FS at tt | 2.74 / 2.82 / 2.15 % FS | conv, extracted core |
| DC code error, untrimmed | 25 % FS | ss_cold 0.80 / 1.22 / 3.64, ff_hot 20.6 / 25.9 / 29.1 % FS (pending) | conv, extracted core |
| Code error at 0.45 / 0.85 V from reset | 25 % FS | tt 2.56 / 0.94, ss_cold 2.65 / 6.36, ff_hot 14.6 / 31.0 % FS (pending) | conv, extracted core |
| V_i change over 16 clocks at 0.45 / 0.85 V | 40 mV (project row) | tt 3.4 / 0.8, ss_cold 4.0 / 55.6 (pending), ff_hot 14.1 / 9.5 mV | conv, extracted core |
| Supply power at 0.65 V | 0.5 mW at tt | 491 uW (VDD alone, which carries IBIAS) | conv, extracted core |
| Late feedback bits | none | none in the 15 conv runs | conv, extracted core |
| Test-mode count, 64 clocks, 0.45 to 0.85 V | strict rise | no rise at tt or ss_cold (4 at every level, all in the first 16 clocks), 4 / 4 / 4 / 5 / 35 at ff_hot: test mode does not count on the drawn detector (pending) | testmode, extracted core |
| Test-mode slope ratio to tt | 0.75 to 1.25 | no slope at tt (pending) | testmode, extracted core |
| VTC INL | 0.3 % FS | 0.0101 / 0.0066 / 0.0088 % FS | vtc, extracted core |
| Feedback array INL, worst of 20 samples | 0.3 % FS | 0.221 % FS (ss_cold 0.319, ff_hot 0.678 in `signoff sim` runs with the corner forced, before the WIN driver changed) | fbarray, tt, 20 fixed seeds, extracted array |
| FVF phase margin | 45 deg | 80.4 / 81.0 / 79.7 deg | fvf, extracted core |
| Output cascode phase margin, both ends of the V_i swing | 45 deg | 59.4 / 59.3 / 59.8 deg | cascode, extracted core |
| Oscillator reference at the first measured clock | 1 % | 0.020 / 0.036 / 0.086 % | startup, schematic |
| Oscillator K, steps in one P2 window | 6.8 to 8.2 (project row) | 7.45 / 5.75 / 7.55 (pending) | gro, schematic |
| Most steps in one clock | | 6.7 / 4.9 / 6.9 | gro, schematic |
| Reference charge against C_ref x VDD | 0.99 to 1.01 (project row) | 0.999 / 0.990 / 1.005 | gro, schematic |
| Window delay t_f, margin from the last fb bit | 2.0 ns, 0.2 ns (project rows) | 1.413 / 1.973 / 1.125 ns, 0.480 / 0.476 / 0.468 ns | timing, extracted array |
| Unit charge change, V_i 0.45 to 0.65 V | 0.1 % (project row) | 10.9 / 5.0 / 16.4 % (pending) | unitcharge, extracted array |
| Input-referred noise of V-to-I, bias and array, 1 MHz | 100 uV rms (project row) | 138.6 uV rms at tt, an estimate from `.noise` (pending) | noise, extracted core |
| Least V_DS - V_dsat of M1, M2, MM, MC | 30 mV (project row) | 61 / 79 / 34 mV | headroom, schematic |
| V-to-I charge at 0.65 V, 10 mismatch samples | 4.2 % FS (project row) | -1.80 to +0.30 % FS | offset, tt, extracted core |
| V_X | 0.25 V +-25 mV | 0.254 / 0.225 / 0.269 V (`signoff sim` runs of vtc on the extracted core) | vtc, extracted core |
| SNDR, SFDR | 48 dB, 50 dB | not built (pending) | model |
| Model agreement | 1 % FS | not built (pending) | model and transistors |

The mean code is charge corrected: the unit step q_u is the slope of V_i's change over a clock (read at the end
of P2) against that clock's code in the same run, and the mean is (sum of codes - (V_i,last - V_i,first)/q_u)
over the 16 measured clocks. conv prints q_u, the correction and V_i at both ends.

### Drawn core

`layout/woltam_core.tcl` draws woltam_bias, woltam_vtoi, woltam_idc and woltam_fbarray with the kit's Magic
device generators (`make layout`, written to `build/layout/`). Every cell has zero DRC errors and an LVS match in
its own configuration of kind analog (`signoff/woltam_CELL.toml`), with one row on the cell alone.

| Cell | Size | Area | Extracted wiring | Matching |
|---|---|---|---|---|
| woltam_bias | 161.9 x 139.9 um | 22,651 um2 | 1,244 fF | mirror rows symmetric about their middle, the NMOS mirror folded into two identical rows, dummies at the ends |
| woltam_vtoi | 140.9 x 102.3 um | 14,418 um2 | 663 fF | M2 and MM as M2 MM MM M2 between dummies, R_in with dummy bars, MLS in its own well |
| woltam_idc | 200.9 x 124.3 um | 24,972 um2 | 671 fF | C1 to C6 in one row, MR0 between MR1 to MR4, the detector in two short rows of its own, PREB kept from DI |
| woltam_fbarray | 308.3 x 166.5 um | 51,341 um2 | 2,234 fF | master and seven units in two mirrored rows on one centroid, dummies at both ends, unit drains of equal length between VSS shields, logic columns of 18.0 um (30 track pitches) with each unit's dump PMOS |

The converter's configuration (`signoff/woltam.toml`) gives the four cells their layout keys, so every bench
simulates them extracted. Two schematic changes made that work: the detector's first node DET is reset from
the rising clock edge until the window closes, which stopped the extracted loop's cycling, and each feedback
unit dumps into a PMOS of its own, so that no dump level follows the code; the array's logic columns are a
whole number of track pitches wide, so every unit's SEL and SELB spines sit alike about its drain. Three
things still fail on the drawn core (see the design notes and `signoff/pending`): test mode does not count,
since the detector's first node DET, with its drawn wiring, rises too slowly in P2 when DI is coupled to V_i
through C8; the drains' 100 fF lowers the unit charge at ff_hot, where dc_code reads up to 29.1 % FS; and the
unit charge moves 5 to 16 % with V_i. A planted fault in the layout script
(`tests/faults/layout_column_pitch.patch`, columns off the track pitch) must make array_inl fail on the
extracted array.

![drawn core](doc/woltam_core.png)

## Use

    make sim      # the converter at typical: mean code and supply power at three input levels
    make check    # the project's own Tcl tests, then signoff run on every configuration in signoff/

`make gro` prints the oscillator's K, its most steps a clock and its reference charge at the three corners, and
`make noise` prints the input-referred noise of the V-to-I, bias and array (an estimate from `.noise`, since
ngspice has no periodic noise analysis). `make layout` draws the core and `make plot` renders
`doc/woltam_core.png`. Two targets are too long for CI and are run by hand: `make crossings` runs the block
benches at the four crossings of the supply, temperature and passive corners (`crossings/`), and `make sine`
runs the converter at tt on a -6 dBFS sine over 256 clocks and prints its second and third harmonics from a
least-squares fit (`long/`). Their results, failures included, are in the design notes (Crossings, Dynamic
linearity).

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice, xschem,
Magic, netgen, KLayout's Python module (`$PYTHON_EXE`) and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

## Simulation cost

The whole converter has about 1,300 PSP devices. CI runs the stock ngspice 45 build, one thread a run, with gear
integration and reltol 1e-4. Most of a clock's cost comes from the clock tree, the window line, the sampler's
flip-flops and the reference pump, which switch at every clock edge, so a clock in reset costs nearly as much
as a converting one.

| Bench | Start | Clocks | Run time of one run (wall) | CPU a clock |
|---|---|---|---|---|
| conv, one level | clock stopped 0.4 us, 20 clocks in reset, 4 discarded | 40 | 809 to 2,246 s at tt, 2,149 to 3,061 s at ss_cold, 915 to 2,324 s at ff_hot (ngspice's analysis time) in the work-tree `signoff run` of this state, extracted core (up to 35 runs on 8 cores) | 14 CPU-s at tt on a quiet machine (543 to 563 CPU-s a run), schematic core; not measured again on the extracted core |
| testmode, one level | clock stopped 0.4 us, 20 clocks in reset | 84 | 4,053 to 4,164 s at tt, 5,230 to 5,290 s at ss_cold, 3,949 to 4,063 s at ff_hot in the same run; 1,096 to 1,123 s at tt with only its own five runs on the machine (`signoff sim`, schematic core) | about 13 CPU-s at tt, schematic core; not measured again on the extracted core |
| whole `.ci/run` | | 15 x 40 + 15 x 84 = 1,860 | 6,206 s for the clean-clone `.ci/run` of commit 14500a4 (SIGNOFF OPEN for the converter, SIGNOFF PASS for the five cell configurations, exit 0); 6,717 s for `signoff run signoff/woltam.toml` alone in the work tree before it | 47,409 CPU-s (13.2 hours) for that `.ci/run`, as it printed it; 51,853 CPU-s (14.4 hours) for the work-tree `signoff run`, from `/usr/bin/time` |

Every figure of the rows is taken at reltol 1e-4. reltol 1e-3 took a third of the time but counted 59 codes in
16 clocks against 49 and read q_u as 12.1 mV against 20.1 mV, so it was not adopted. KLU gave the same codes at
98 % of the time and is not used. The fbarray bench takes 20 ps as its largest step in place of 5 ps, which
moved its INL by 0.008 % FS (0.935 to 0.927 % FS on the extracted array at tt) and cut its time about four
times.

The whole run is over the 3 CPU-hours aimed for, mostly through the 15 test-mode runs of 84 clocks and the 15
conv runs of 40 clocks. The work-tree `signoff run` of the converter's configuration on this state took
6,717 s of wall time and 51,853 CPU-s on eight cores, with a single-thread trace of the test-mode deck sharing its
last 20 minutes. The clean-clone run of commit 8da6206, the first with the extracted core in every bench, took
6,079 s of wall time and 45,355 CPU-s (12.6 hours, read from `/proc` by `.ci/run`) on eight cores, with a
`make sim` of another clone sharing its last 25 minutes; it ended after the converter's configuration, whose
verdict was SIGNOFF FAIL, so the cell configurations did not run in it. The clean-clone `.ci/run` of commit
14500a4 took 6,206 s and 47,409 CPU-s and ended green. `make sim` on a clean clone of the same commit took
664 s with one single-thread trial run beside it (1,092 s for commit 8da6206) and printed the tt DC figures of the
table. The time grows with the load: the testmode bench starts its five levels at once at each corner, so a
whole run puts about 20 simulations on eight cores. The time of each CI run is printed in the closing line of
`.ci/run`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | analog leaf cells: woltam_bias, woltam_vtoi, woltam_idc, woltam_fbarray, woltam_gro |
| `spice/` | standard-cell blocks woltam_sampler, woltam_thermo, woltam_clkgen, and the top level woltam |
| `layout/` | the Magic Tcl script of the drawn core and its plot |
| `benches/` | ngspice decks and the test-mode driver |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/`, `long/` | configurations of the crossing runs and of the sine record, outside CI |
| `scripts/` | `make sim`, the sine driver and its harmonic fit |
| `tests/` | the project's own Tcl tests and planted faults |
| `doc/` | design review, design notes and the layout plot |
