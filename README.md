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

Every figure below comes from the schematic netlists (xschem leaf cells and SPICE standard-cell blocks, all
transistors, with estimated wire loads) in one whole `signoff run signoff/woltam.toml` on a clean clone with
the stock ngspice. In that run the three ss_cold conv runs passed the 45-minute bench limit then in force and
gave no figure. They were run again on their own with `signoff sim` (the ss_cold conv figures below), and the
limit is now 100 minutes. Nothing is extracted yet. The whole-converter figures come from the `conv` and
`testmode` benches, one ngspice run for each corner and input level. Rows that are not met, or not built,
stand in `signoff/pending`, which CI prints.

| Figure | Specification | Result | Bench, corner, netlist |
|---|---|---|---|
| DC code error at 0.55 / 0.65 / 0.75 V | 5 % FS at tt | 2.49 / 2.77 / 3.29 % FS | conv, tt, schematic |
| DC code error, untrimmed | 25 % FS | ss_cold 3.71 / 4.34 / 3.60, ff_hot 9.44 / 13.2 / 15.0 % FS | conv, schematic |
| Supply power at 0.65 V | 0.5 mW at tt | 415 uW (VDD and the 10 uA IBIAS) | conv, tt, schematic |
| Late feedback bits | none | none at any corner or level | conv, schematic |
| Test-mode count over 0.45 to 0.85 V, 64 clocks (16 counted, times four) | strict rise | tt 128 to 180, ff_hot 112 to 172; ss_cold 172, 232, then 264 from 0.65 V up, not monotonic (pending) | testmode, schematic |
| Test-mode slope ratio to tt | 0.75 to 1.25 | ff_hot 1.12 (152 against 136 counts/V); ss_cold 1.59 (216 counts/V, pending) | testmode, schematic |
| VTC INL | 0.3 % FS | tt 0.023, ss_cold 0.117, ff_hot 0.240 % FS | vtc, schematic (the row is held to the extracted core, not drawn yet: pending) |
| Feedback array INL, worst of 20 samples | 0.3 % FS | 0.108 % FS | fbarray, tt, 20 fixed seeds, schematic (extracted core pending) |
| FVF phase margin | 45 deg | tt 84.9, ss_cold 84.1, ff_hot 86.1 deg | fvf, schematic |
| V_X | 0.25 V +-25 mV | tt 0.251, ss_cold 0.222, ff_hot 0.269 V | vtc, schematic |
| Oscillator K, steps in one P2 window | 6.8 to 8.2 | tt 7.5, ss_cold 5.6 (pending), ff_hot 7.6 | gro, schematic |
| Input-referred noise of the V-to-I, 1 MHz | 100 uV rms | 98 uV rms, an estimate from `.noise` (first session) | noise, tt, schematic |
| SNDR, SFDR | 48 dB, 50 dB | not built (pending) | model |
| Model agreement | 1 % FS | not built (pending) | model and transistors |

At tt every mean code reads 0.06 to 0.08 above the nominal transfer u = 2.9 + 6.0 (V_IN - 0.65 V). The unit
charge falls as V_i rises (125 fC at tt from the fbarray bench), and V_i sits near 0.5 V while the window is
open.

## Use

    make sim      # the converter at typical: mean code and supply power at three input levels
    make check    # the project's own Tcl tests, then signoff run on every configuration in signoff/

`make gro` prints the oscillator's K at the three corners, and `make noise` prints the input-referred noise of
the V-to-I (an estimate from `.noise`, since ngspice has no periodic noise analysis).

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice, xschem and
the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

## Simulation cost

The whole converter has about 1,300 PSP devices and 3,900 circuit equations. These machines and CI run the
stock ngspice 45 build, one thread a run, with gear integration and reltol 1e-4. A clock takes about 480 time
points and 2,700 Newton iterations at both tt and ss_cold, and most of the time points come from the window
line, whose 30 inverting stages switch one after another at both clock edges.

| Run | Clocks | Time | Per clock |
|---|---|---|---|
| tt, 1 us stopped-clock start, four other runs on the machine | 16 | 300 CPU-s | 17 CPU-s |
| ss_cold, 0.6 us start, eight or more runs sharing the eight cores | 24 | 757 s | 31 s of wall time |
| tt and ss_cold, faster ngspice build of the first development machines | 20 | 107 and 126 CPU-s | 4.9 and 5.7 CPU-s |

The conv bench keeps the clock stopped for 1.8 us while the feedback units' gate line settles (ngspice takes
few steps there), then discards 16 clocks and measures 16 with the charge-corrected mean. The test-mode bench
starts its clock at 0.6 us, discards 8 clocks and counts 16, and scales the count by four to the 64-clock window
of the test logic. Both are shorter than the 32 discarded and 64 measured clocks first planned, so that each run
stays near 15 minutes.

The previous CI run, with 64 measured conv clocks and 80 test-mode clocks, took 108 minutes. The local run of
this configuration on a clean clone took 82 minutes, with one to five other simulations on the machine. Its
conv and test-mode runs took 25 to 30 minutes at tt and over 45 minutes at ss_cold, since up to 23 runs share the
eight cores and an ngspice iteration then costs nearly twice as long. CI is therefore expected to take 60 to 90
minutes, over the 30 minutes aimed for, and single runs take longer than 15 minutes. The time of each CI run is
printed in the closing line of `.ci/run`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | analog leaf cells: woltam_bias, woltam_vtoi, woltam_idc, woltam_fbarray, woltam_gro |
| `spice/` | standard-cell blocks woltam_sampler, woltam_thermo, woltam_clkgen, and the top level woltam |
| `benches/` | ngspice decks and the test-mode driver |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | the project's own Tcl tests and planted faults |
| `doc/` | design review and design notes |
