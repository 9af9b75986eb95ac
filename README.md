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

The table gives the state of each row, one corner a column (tt / ss_cold / ff_hot). Block figures come from
`signoff sim` runs of the schematic netlists (xschem leaf cells with estimated wire loads, SPICE standard-cell
blocks with estimated wire loads) made while this state was built, and the conv figures from the clean-clone
run of `.ci/run` of this change, whose conv runs all finished before the run was stopped (see the cost below).
`make sim` on a clean clone gave the same tt DC figures. The test-mode figures come from a `signoff sim` run of
the testmode bench at tt and ss_cold on this state and, at ff_hot, from the previous state. The core is drawn
and passes DRC and LVS, but the converter is still simulated from the schematics (see the drawn core below).
Rows that are not met stand in `signoff/pending`, which CI prints.

| Figure | Specification or row | Result | Bench, netlist |
|---|---|---|---|
| DC code error at 0.55 / 0.65 / 0.75 V | 5 % FS at tt | 1.18 / 1.67 / 1.45 % FS | conv, schematic |
| DC code error, untrimmed | 25 % FS | ss_cold 0.19 / 1.14 / 2.69, ff_hot 8.52 / 11.64 / 15.13 % FS | conv, schematic |
| Code error at 0.45 / 0.85 V from reset | 25 % FS (project row) | tt 1.10 / 1.48, ss_cold 1.79 / 4.06, ff_hot 4.89 / 18.22 % FS | conv, schematic |
| V_i change over 16 clocks at 0.45 / 0.85 V | 40 mV (project row) | tt 27.8 / 24.1, ss_cold 34.5 / 56.6 (pending), ff_hot 19.8 / 12.8 mV | conv, schematic |
| Supply power at 0.65 V | 0.5 mW at tt | 471 uW (VDD alone, which carries IBIAS) | conv, schematic |
| Late feedback bits | none | one at ss_cold and 0.65 V (pending), none in the 14 other conv runs | conv, schematic |
| Test-mode count, 64 clocks, 0.45 to 0.85 V | strict rise | tt 32, 46, 62, 77, 93; ss_cold 19, 29, 40, 51, 63; ff_hot 4, 32, 50, 66, 84 | testmode, schematic |
| Test-mode slope ratio to tt | 0.75 to 1.25 | ss_cold 0.72 (110 against 153 counts/V, pending), ff_hot 1.27 (194 counts/V, pending) | testmode, schematic |
| VTC INL | 0.3 % FS | 0.010 / 0.007 / 0.010 % FS | vtc, schematic (extracted: see the drawn core) |
| Feedback array INL, worst of 20 samples | 0.3 % FS | 0.261 % FS | fbarray, tt, 20 fixed seeds, schematic |
| FVF phase margin | 45 deg | 81.1 / 80.6 / 81.3 deg (extracted 80.4 / 81.0 / 79.7) | fvf, schematic |
| Output cascode phase margin, both ends of the V_i swing | 45 deg | 51.9 / 51.3 / 52.8 deg | cascode, schematic |
| Oscillator reference at the first measured clock | 1 % | 0.020 / 0.036 / 0.086 % | startup, schematic |
| Oscillator K, steps in one P2 window | 6.8 to 8.2 (project row) | 7.45 / 5.75 / 7.55 (pending) | gro, schematic |
| Most steps in one clock | | 6.7 / 4.9 / 6.9 | gro, schematic |
| Reference charge against C_ref x VDD | 0.99 to 1.01 (project row) | 0.999 / 0.990 / 1.005 | gro, schematic |
| Window delay t_f, margin from the last fb bit | 2.0 ns, 0.2 ns (project rows) | 1.39 / 1.95 / 1.11 ns, 0.49 / 0.48 / 0.48 ns | timing, schematic |
| Unit charge change, V_i 0.45 to 0.65 V | 0.1 % (project row) | 3.89 / 2.02 / 5.31 % (pending) | unitcharge, schematic |
| Input-referred noise of V-to-I, bias and array, 1 MHz | 100 uV rms (project row) | 138.8 / 139.5 / 136.5 uV rms, an estimate from `.noise` (pending) | noise, schematic |
| Least V_DS - V_dsat of M1, M2, MM, MC | 30 mV (project row) | 61 / 79 / 34 mV | headroom, schematic |
| V-to-I charge at 0.65 V, 10 mismatch samples | 4.2 % FS (project row) | -1.47 to +1.55 % FS | offset, tt, schematic |
| V_X | 0.25 V +-25 mV | 0.254 / 0.225 / 0.269 V (extracted within 0.07 mV) | vtc, schematic |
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

| Bench | Start | Clocks | CPU time a run | Per clock |
|---|---|---|---|---|
| conv, one level | clock stopped 0.4 us, 20 clocks in reset, 4 discarded | 40 | 543 to 563 s at tt with four other runs on the machine; 1,197 to 2,561 s in the clean-clone run with 20 or more | 14 CPU-s at tt on a quiet machine |
| testmode, one level | clock stopped 0.4 us, 20 clocks in reset | 84 | 1,865 to 1,991 s at tt with 10 to 16 runs on the machine | 23 CPU-s at tt under that load |
| whole `signoff run` of every configuration | | | not measured: the clean-clone run was stopped after 91 minutes (see below) | |

Every figure of the rows is taken at reltol 1e-4. reltol 1e-3 took a third of the time but counted 59 codes in
16 clocks against 49 and read q_u as 12.1 mV against 20.1 mV, so it was not adopted. KLU gave the same codes at
98 % of the time and is not used. The fbarray bench takes 20 ps as its largest step in place of 5 ps, which
moved its INL by 0.008 % FS (0.935 to 0.927 % FS on the extracted array at tt) and cut its time about four
times.

The whole run is over the 3 CPU-hours aimed for, mostly through the 15 test-mode runs of 84 clocks and the 15
conv runs of 40 clocks, about 10 CPU-hours together on a quiet machine. The time also grows with the load: the
testmode bench starts its five levels at once at each corner, so a whole run puts more than 20 simulations on
eight cores, and a conv run at tt then took 1,227 CPU-s against 563 s. The clean-clone run of this change
shared the machine with other work and was stopped after 91 minutes of wall time, before its test-mode runs
ended, to take those figures in a run of their own before the session ended. By then every conv run had given
its figures, and the startup, timing, vtc, fvf and cascode benches had run at the three corners. The gro,
unitcharge, offset, noise and fbarray benches and the analog configurations were run on their own while this
state was built. The time of each CI run is printed in the closing line of `.ci/run`.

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
