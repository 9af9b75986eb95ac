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

The table gives the state of each row. Block figures come from `signoff sim` runs of the schematic netlists
(xschem leaf cells with estimated wire loads, SPICE standard-cell blocks with estimated wire loads) made while
this state was built, one corner a column (tt / ss_cold / ff_hot). Whole-converter figures come from the whole
`signoff run` of `.ci/run` on a clean clone of this change, made before it was submitted, and the tt DC figures also from `make sim` on a clean clone. The core is
drawn and passes DRC and LVS, but the converter is still simulated from the schematics (see the drawn core
below). Rows that are not met stand in `signoff/pending`, which CI prints.

| Figure | Specification or row | Result | Bench, netlist |
|---|---|---|---|
| DC code error at 0.55 / 0.65 / 0.75 V | 5 % FS at tt | 2.32 / 1.88 / 1.39 % FS | conv, schematic |
| DC code error, untrimmed | 25 % FS | ss_cold 1.19 / 0.11 / 2.06, ff_hot 8.31 / 10.77 / 13.35 % FS | conv, schematic |
| Code error at 0.45 / 0.85 V from reset | 25 % FS (project row) | tt 2.29 / 0.79, ss_cold 2.96 / 3.80, ff_hot 5.87 / 15.48 % FS | conv, schematic |
| V_i change over 16 clocks at 0.45 / 0.85 V | 40 mV (project row) | tt 22.1 / 38.5, ss_cold 6.5 / 54.5 (pending), ff_hot 9.9 / 32.5 mV | conv, schematic |
| Supply power at 0.65 V | 0.5 mW at tt | 442 uW (VDD alone, which carries IBIAS) | conv, schematic |
| Late feedback bits | none | none in any conv run | conv, schematic |
| Test-mode count, 64 clocks, 0.45 to 0.85 V | strict rise | tt 31, 44, 61, 76, 94; ss_cold 18, 28, 39, 50, 63; ff_hot 4, 28, 46, 63, 80 | testmode, schematic |
| Test-mode slope ratio to tt | 0.75 to 1.25 | ss_cold 0.71 (112 against 158 counts/V, pending), ff_hot 1.18 (187 counts/V) | testmode, schematic |
| VTC INL | 0.3 % FS | 0.008 / 0.048 / 0.244 % FS | vtc, schematic (extracted: see the drawn core) |
| Feedback array INL, worst of 20 samples | 0.3 % FS | 0.151 % FS | fbarray, tt, 20 fixed seeds, schematic |
| FVF phase margin | 45 deg | 84.8 / 84.0 / 86.0 deg | fvf, schematic |
| Output cascode phase margin, both ends of the V_i swing | 45 deg | 51.5 / 51.9 / 51.6 deg | cascode, schematic |
| Oscillator reference at the first measured clock | 1 % | 0.18 / 0.10 / 0.31 % | startup, schematic |
| Oscillator K, steps in one P2 window | 6.8 to 8.2 (project row) | 7.5 / 5.6 / 7.6 (pending) | gro, schematic |
| Most steps in one clock | | 6.75 / 4.85 / 7.0 | gro, schematic |
| Reference charge against C_ref x VDD | 0.99 to 1.01 (project row) | 0.990 / 0.920 / 0.999 (pending) | gro, schematic |
| Window delay t_f, margin from the last fb bit | 2.0 ns, 0.2 ns (project rows) | 1.39 / 1.94 / 1.11 ns, 0.36 / 0.28 / 0.38 ns | timing, schematic |
| Unit charge change, V_i 0.45 to 0.65 V | 0.1 % (project row) | 3.9 % at tt (pending) | unitcharge, schematic |
| Input-referred noise of V-to-I, bias and array, 1 MHz | 100 uV rms (project row) | 162 uV rms at tt, an estimate from `.noise` (pending) | noise, schematic |
| Least V_DS - V_dsat of M1, M2, MM, MC | 30 mV (project row) | -71 / -28 / -127 mV (pending) | headroom, schematic |
| V-to-I charge at 0.65 V, 10 mismatch samples | 4.2 % FS (project row) | -2.0 to +1.5 % FS | offset, tt, schematic |
| V_X | 0.25 V +-25 mV | 0.251 / 0.222 / 0.269 V | vtc, schematic |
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
| woltam_bias | 166.7 x 128.8 um | 21,464 um2 | 953 fF | mirror rows interleaved, dummies at the ends |
| woltam_vtoi | 138.5 x 75.8 um | 10,491 um2 | 360 fF | M2 and MM as M2 MM MM M2 between dummies, R_in with dummy bars |
| woltam_idc | 202.7 x 96.8 um | 19,631 um2 | 686 fF | C1 to C6 in one row, MR0 between MR1 to MR4 |
| woltam_fbarray | 297.5 x 124.1 um | 36,923 um2 | 2,331 fF | master and seven units in two mirrored rows on one centroid, dummies at both ends |

The extracted cells were simulated with `signoff sim` runs of this change in which the converter's configuration
held the four layout keys. The vtc bench on the extracted bias, V-to-I and integrator read an INL of 0.055,
0.113 and 0.036 % FS and V_X of 0.239, 0.208 and 0.257 V (tt, ss_cold, ff_hot), so the VTC holds extracted, but
V_X sits 12 to 14 mV below its schematic value. The wiring scheme (one track a net in each channel, a spine
beside the rows) is too long for two cells: with the extracted woltam_idc the loop limit-cycles (conv at tt and
0.65 V), and the extracted woltam_fbarray has 55 ps of window skew and an array INL of 0.93 % FS at tt without
mismatch (fbarray). The converter's configuration therefore still simulates the schematics, and the extracted
core stands in `signoff/pending`.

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
least-squares fit (`long/`).

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice, xschem,
Magic, netgen, KLayout's Python module (`$PYTHON_EXE`) and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

## Simulation cost

The whole converter has about 1,300 PSP devices. CI runs the stock ngspice 45 build, one thread a run, with gear
integration and reltol 1e-4. Most of a clock's cost comes from the clock tree, the window line, the sampler's
flip-flops and the reference pump, which switch at every clock edge, so a clock in reset costs nearly as much
as a converting one.

| Bench | Start | Clocks | Time a run | Per clock |
|---|---|---|---|---|
| conv, one level | clock stopped 0.4 us, 20 clocks in reset, 4 discarded | 40 | 712 s at tt, five runs on the machine | about 17 CPU-s |
| testmode, one level | clock stopped 0.4 us, 20 clocks in reset | 84 | about 1,400 CPU-s at tt and 2,300 at ss_cold, 15 runs on the machine | about 17 CPU-s at tt |
| whole `signoff run` of every configuration | | | over 63 min of wall time on eight cores, stopped before its end (see below) | |

The conv time comes from a run of this start at tt and 0.65 V with the extracted core (the schematic costs the
same). Every figure of the rows is taken at reltol 1e-4. reltol 1e-3 took a third of the time but counted 59
codes in 16 clocks against 49 and read q_u as 12.1 mV against 20.1 mV, so it was not adopted. KLU gave the same
codes at 98 % of the time and is not used. The fbarray bench takes 20 ps as its largest step in place of 5 ps,
which moved its INL by 0.008 % FS (0.935 to 0.927 % FS on the extracted array at tt) and cut its time about
four times.

The whole run is over the 3 CPU-hours aimed for, mostly through the 15 test-mode runs of 84 clocks: the
whole-converter runs alone come to about 10 CPU-hours. The clean-clone run of this change shared the machine
with other simulations for its first hour and was stopped after 63 minutes, once its test-mode and conv runs had
given their figures. The block benches it had not reached (timing, gro, noise, offset, unitcharge) were run
on their own in this session, and the four analog configurations and the headroom configuration were run whole
(PASS, and OPEN on saturation_margin). No complete CI time of this state was measured. The time of
each CI run is printed in the closing line of `.ci/run`.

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
