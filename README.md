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
the clean-clone run of `.ci/run` of this change (schematic netlists: xschem leaf cells and SPICE standard-cell
blocks, each with estimated wire loads), except where a row names a `signoff sim` run made while this state
was built. `make sim` on a clean clone gave the same tt DC figures. The core is drawn and passes DRC and LVS,
but the converter is still simulated from the schematics (see the drawn core below). Rows that are not met
stand in `signoff/pending`, which CI prints.

| Figure | Specification or row | Result | Bench, netlist |
|---|---|---|---|
| DC code error at 0.55 / 0.65 / 0.75 V | 5 % FS at tt | 1.18 / 1.31 / 1.62 % FS | conv, schematic |
| DC code error, untrimmed | 25 % FS | ss_cold 0.13 / 1.51 / 2.60, ff_hot 8.56 / 11.61 / 15.18 % FS | conv, schematic |
| Code error at 0.45 / 0.85 V from reset | 25 % FS (project row) | tt 1.13 / 1.40, ss_cold 1.68 / 4.10, ff_hot 4.69 / 18.08 % FS | conv, schematic |
| V_i change over 16 clocks at 0.45 / 0.85 V | 40 mV (project row) | tt 7.5 / 44.8 (pending), ss_cold 34.1 / 37.8, ff_hot 21.8 / 33.3 mV | conv, schematic |
| Supply power at 0.65 V | 0.5 mW at tt | 472 uW (VDD alone, which carries IBIAS) | conv, schematic |
| Late feedback bits | none | none in the 15 conv runs | conv, schematic |
| Test-mode count, 64 clocks, 0.45 to 0.85 V | strict rise | tt 32, 46, 62, 77, 93; ss_cold 19, 29, 40, 51, 63; ff_hot 4, 32, 50, 66, 84 | testmode, schematic |
| Test-mode slope ratio to tt | 0.75 to 1.25 | ss_cold 0.72 (110 against 153 counts/V, pending), ff_hot 1.27 (194 counts/V, pending) | testmode, schematic |
| VTC INL | 0.3 % FS | 0.010 / 0.007 / 0.010 % FS | vtc, schematic (extracted: see the drawn core) |
| Feedback array INL, worst of 20 samples | 0.3 % FS | 0.195 % FS | fbarray, tt, 20 fixed seeds, schematic |
| FVF phase margin | 45 deg | 81.1 / 80.6 / 81.3 deg (extracted, in `signoff sim` runs: 80.4 / 81.0 / 79.7) | fvf, schematic (extracted: see the drawn core) |
| Output cascode phase margin, both ends of the V_i swing | 45 deg | 51.9 / 51.3 / 52.8 deg | cascode, schematic |
| Oscillator reference at the first measured clock | 1 % | 0.020 / 0.036 / 0.086 % | startup, schematic |
| Oscillator K, steps in one P2 window | 6.8 to 8.2 (project row) | 7.45 / 5.75 / 7.55 (pending) | gro, schematic |
| Most steps in one clock | | 6.7 / 4.9 / 6.9 | gro, schematic |
| Reference charge against C_ref x VDD | 0.99 to 1.01 (project row) | 0.999 / 0.990 / 1.005 | gro, schematic |
| Window delay t_f, margin from the last fb bit | 2.0 ns, 0.2 ns (project rows) | 1.39 / 1.95 / 1.11 ns, 0.49 / 0.48 / 0.48 ns | timing, schematic |
| Unit charge change, V_i 0.45 to 0.65 V | 0.1 % (project row) | 3.89 / 2.02 / 5.31 % (pending) | unitcharge, schematic |
| Input-referred noise of V-to-I, bias and array, 1 MHz | 100 uV rms (project row) | 138.8 uV rms at tt (139.5 / 136.5 at ss_cold / ff_hot in `signoff sim` runs), an estimate from `.noise` (pending) | noise, schematic |
| Least V_DS - V_dsat of M1, M2, MM, MC | 30 mV (project row) | 61 / 79 / 34 mV | headroom, schematic |
| V-to-I charge at 0.65 V, 10 mismatch samples | 4.2 % FS (project row) | -1.47 to +1.55 % FS | offset, tt, schematic |
| V_X | 0.25 V +-25 mV | 0.254 / 0.225 / 0.269 V (extracted, in `signoff sim` runs: within 0.07 mV) | vtc, schematic (extracted: see the drawn core) |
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
| woltam_idc | 200.9 x 120.7 um | 24,249 um2 | 619 fF | C1 to C6 in one row, MR0 between MR1 to MR4, the detector in two short rows of its own |
| woltam_fbarray | 308.3 x 173.1 um | 53,370 um2 | 2,133 fF | master and seven units in two mirrored rows on one centroid, dummies at both ends, unit drains of equal length between VSS shields |

The extracted cells were simulated with `signoff sim` runs in which a scratch copy of the converter's
configuration held the four layout keys (figures tt / ss_cold / ff_hot). On the extracted bias and V-to-I the
vtc bench reads an INL of 0.0098 / 0.0066 / 0.0088 % FS and V_X within 0.07 mV of the schematic, and the fvf
bench a phase margin of 80.4 / 81.0 / 79.7 deg. Two cells still fail in the loop. With the extracted integrator
conv at tt reads 5.28 / 5.97 / 8.01 % FS at 0.55 / 0.65 / 0.75 V and 0.75 V still cycles, since the 11 fF on
the detector's first node slows its recovery (runs made before the V-to-I's headroom change). The extracted
array reads an INL of 1.36 % FS at tt without mismatch, because DUMP, whose level follows the code, couples
3.7 fF into each unit drain. Both need schematic changes (see the design notes), so the converter's
configuration still simulates the schematics and the extracted core stands in `signoff/pending`.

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
| conv, one level | clock stopped 0.4 us, 20 clocks in reset, 4 discarded | 40 | 866 to 1,744 s at tt, 1,955 to 2,415 s at ss_cold in the clean-clone CI run (17 to 20 runs on 8 cores) | 14 CPU-s at tt on a quiet machine (543 to 563 CPU-s a run) |
| testmode, one level | clock stopped 0.4 us, 20 clocks in reset | 84 | 3,298 to 3,454 s at tt, 4,213 to 4,300 s at ss_cold in the same run; 1,096 to 1,123 s at tt with only its own five runs on the machine (`signoff sim`) | about 13 CPU-s at tt |
| whole `signoff run` of every configuration | | 15 x 40 + 15 x 84 = 1,860 | 5,544 s for the whole `.ci/run` on a clean clone | about 10 CPU-hours (estimate, see below) |

Every figure of the rows is taken at reltol 1e-4. reltol 1e-3 took a third of the time but counted 59 codes in
16 clocks against 49 and read q_u as 12.1 mV against 20.1 mV, so it was not adopted. KLU gave the same codes at
98 % of the time and is not used. The fbarray bench takes 20 ps as its largest step in place of 5 ps, which
moved its INL by 0.008 % FS (0.935 to 0.927 % FS on the extracted array at tt) and cut its time about four
times.

The whole run is over the 3 CPU-hours aimed for, mostly through the 15 test-mode runs of 84 clocks and the 15
conv runs of 40 clocks. The clean-clone run of this change took 5,544 s of wall time on eight cores with nothing
else running for most of it (five test-mode runs of another check shared its first 15 minutes); its cores were
saturated for most of the run (load 17 to 20), which bounds its CPU time at 12.3 hours, and 1,860 clocks at 14
to 25 CPU-s give about 10. That run printed a CPU time of 0 s, because `times` ran in a subshell; `.ci/run` now
reads its children's time from `/proc`, and the testmode driver waits for its five ngspice runs, so that their
time counts. The time also grows with the load: the testmode bench starts its five levels at once at each
corner, so a whole run puts about 20 simulations on eight cores. The time of each CI run is printed in the
closing line of `.ci/run`.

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
