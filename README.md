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
transistors, with estimated wire loads). Nothing is extracted yet. The whole-converter figures come from a
whole `signoff run signoff/woltam.toml` with the `conv` and `testmode` benches, one ngspice run for each corner
and input level, made before the window line gained its last delay group (the window then opened 1.64 ns after
CLK fall, now 1.92 ns) and with 32 test-mode discard clocks (now 24). conv at ss_cold was run again after the
window moved: 1.77 and 0.19 % FS at 0.55 and 0.65 V, with no late feedback bit. Rows that are not met, or not
built, stand in `signoff/pending`, which CI prints.

| Figure | Specification | Result | Bench, corner, netlist |
|---|---|---|---|
| DC code error at 0.55 / 0.65 / 0.75 V | 5 % FS at tt | 2.94 / 2.89 / 2.59 % FS | conv, tt, schematic |
| DC code error, untrimmed | 25 % FS | ss_cold 1.78 / 0.11 / 2.00, ff_hot 10.5 / 13.8 / 16.5 % FS | conv, schematic |
| Supply power at 0.65 V | 0.5 mW at tt | 412 uW (VDD and the 10 uA IBIAS) | conv, tt, schematic |
| Test-mode count over 0.45 to 0.85 V, 64 clocks | strict rise | tt 128 to 166, ff_hot 256 to 314; ss_cold 0 to 1, not monotonic (pending) | testmode, schematic |
| Test-mode slope ratio to tt | 0.75 to 1.25 | ss_cold 0.02, ff_hot 1.46 (pending) | testmode, schematic |
| VTC INL | 0.3 % FS | tt 0.023, ss_cold 0.117, ff_hot 0.240 % FS | vtc, schematic (the row is held to the extracted core, not drawn yet: pending) |
| Feedback array INL, worst of 20 samples | 0.3 % FS | 0.162 % FS | fbarray, tt, 20 fixed seeds, schematic (extracted core pending) |
| FVF phase margin | 45 deg | tt 84.9, ss_cold 84.1, ff_hot 86.1 deg | fvf, schematic |
| V_X | 0.25 V +-25 mV | tt 0.251, ss_cold 0.222, ff_hot 0.269 V | vtc, schematic |
| Oscillator K, steps in one P2 window | 6.8 to 8.2 | tt 7.5, ss_cold 5.6 (pending), ff_hot 7.6 | gro, schematic |
| Input-referred noise of the V-to-I, 1 MHz | 100 uV rms | 98 uV rms, an estimate from `.noise` | noise, tt, schematic |
| SNDR, SFDR | 48 dB, 50 dB | not built (pending) | model |
| Model agreement | 1 % FS | not built (pending) | model and transistors |

At tt every mean code reads about 0.07 above the nominal transfer u = 2.9 + 6.0 (V_IN - 0.65 V). The unit charge
falls as V_i rises (125 fC at 0.55 V, 118 fC at 0.75 V, from the fbarray bench), and V_i sits near 0.6 V
while the window is open.

## Use

    make sim      # the converter at typical: mean code and supply power at three input levels
    make check    # the project's own Tcl tests, then signoff run on every configuration in signoff/

`make gro` prints the oscillator's K at the three corners, and `make noise` prints the input-referred noise of
the V-to-I (an estimate from `.noise`, since ngspice has no periodic noise analysis).

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice, xschem and
the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

## Simulation cost

The whole converter has about 1,300 PSP devices. A 20-clock run on one thread took 107 CPU-s at tt (4.9 CPU-s a
clock, supply at 1.2 V from the start) and 126 CPU-s at ss_cold (5.7 CPU-s a clock, supply ramped from zero,
since an operating point at full supply fails there), both with gear integration, reltol 1e-4 and a 0.2 ns
largest step. These times were taken with the faster ngspice 45 build of the development machines. CI runs
the stock ngspice 45 build, which took more than three times as long on the same deck (50 s against over
150 s for 12 clocks after the 1 us start), so a CI clock costs about 15 CPU-s.

The conv bench discards 32 clocks after reset and measures 32 with the charge-corrected mean. The test-mode
bench starts its clock 0.6 us into the supply ramp, discards 16 clocks and counts 64. With the stock build a
48-clock conv run took about 15 minutes at tt on a core of its own and over 23 minutes at ss_cold, so the
64-clock conv runs and the 80-clock test-mode runs take 20 to 40 minutes, over the 15 minutes aimed for. A
whole `signoff run` is expected to take 80 to 100 minutes on 8 cores rather than 30. The time of each CI run
is printed in the closing line of `.ci/run`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | analog leaf cells: woltam_bias, woltam_vtoi, woltam_idc, woltam_fbarray, woltam_gro |
| `spice/` | standard-cell blocks woltam_sampler, woltam_thermo, woltam_clkgen, and the top level woltam |
| `benches/` | ngspice decks and the test-mode driver |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | the project's own Tcl tests and planted faults |
| `doc/` | design description, design review and design notes |
