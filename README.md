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

Figures from `signoff run signoff/woltam.toml` and `signoff sim` on the schematic netlists (xschem leaf cells,
SPICE standard-cell blocks, all transistors). Nothing is extracted yet. Figures marked pending are on the
pending list that CI prints (`signoff/pending`).

| Figure | Specification | Result | Bench, corner, netlist |
|---|---|---|---|
| DC code error, 0.55 / 0.65 / 0.75 V | 5 % FS at tt | RESULTS_DC_TT | conv, tt, schematic |
| DC code error, untrimmed | 25 % FS | RESULTS_DC | conv, three corners, schematic |
| Supply power | 0.5 mW at tt | RESULTS_POWER | conv at 0.65 V, tt, schematic |
| Test-mode count monotonic, 64 clocks | strict rise | RESULTS_TM | testmode, three corners, schematic |
| Test-mode slope ratio to tt | 0.75 to 1.25 | RESULTS_SLOPE | testmode, schematic |
| VTC INL | 0.3 % FS | RESULTS_VTC | vtc, three corners, schematic (the row is for the extracted core: pending) |
| Feedback array INL, worst of 20 | 0.3 % FS | RESULTS_ARRAY | fbarray, tt, 20 samples, schematic (the row is for the extracted core: pending) |
| FVF phase margin | 45 deg | RESULTS_PM | fvf, three corners, schematic |
| SNDR, SFDR | 48 dB, 50 dB | pending | model, not built yet |
| Model agreement | 1 % FS | pending | model, not built yet |

## Use

    make sim      # the converter at typical: mean code and supply power at three input levels
    make check    # the project's own Tcl tests, then signoff run on every configuration in signoff/

`make gro` prints the oscillator's K at the three corners, and `make noise` prints the input-referred noise of
the V-to-I (an estimate from `.noise`, since ngspice has no periodic noise analysis).

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice, xschem and
the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

## Simulation cost

RESULTS_CPU

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | analog leaf cells: woltam_bias, woltam_vtoi, woltam_idc, woltam_fbarray, woltam_gro |
| `spice/` | standard-cell blocks woltam_sampler, woltam_thermo, woltam_clkgen, and the top level woltam |
| `benches/` | ngspice decks and the test-mode driver |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | the project's own Tcl tests and planted faults |
| `doc/` | design description, design review and design notes |
