# WOLTAM

WOLTAM is a second-order time-mode delta-sigma ADC macro for IHP SG13G2. It runs from one 1.2 V supply that is
shared with digital logic, converts a single-ended input of 0.45 to 0.85 V, and gives a 7-bit thermometer code
(0 to 7) at 40 MHz for a 1 MHz band. Its rejection of supply noise has not been measured. The input drives an
rppd resistor into a flipped voltage follower held at 0.25 V. The follower's current is integrated on a MIM
capacitor, read out as a time by a detector and a gated ring oscillator, and balanced each clock by a
seven-unit feedback current array with a cascode on each unit.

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
the clean-clone CI run of commit 6bd3f9a, in which the four drawn cells (woltam_bias, woltam_vtoi, woltam_idc,
woltam_fbarray) are simulated extracted (C only) in every bench and the other blocks from their schematics
with estimated wire loads, except where a row names another run. The `signoff sim` runs made while this state
was built read the same figures. Rows that are not met stand in `signoff/pending`, which CI prints.

| Figure | Specification or row | Result | Bench, netlist |
|---|---|---|---|
| DC code error at 0.55 / 0.65 / 0.75 V | 5 % FS at tt | 0.19 / 0.31 / 0.49 % FS | conv, extracted core |
| DC code error, untrimmed | 25 % FS | ss_cold 0.60 / 1.45 / 3.69, ff_hot 5.30 / 8.46 / 11.41 % FS | conv, extracted core |
| Code error at 0.45 / 0.85 V from reset | 25 % FS | tt 0.11 / 0.20, ss_cold 2.36 / 6.01, ff_hot 2.26 / 13.87 % FS | conv, extracted core |
| V_i change over 16 clocks at 0.45 / 0.85 V | 40 mV (project row) | tt 24.2 / 6.3, ss_cold 2.0 / 58.1 (pending), ff_hot 18.9 / 21.9 mV | conv, extracted core |
| Supply power at 0.65 V | 0.5 mW at tt | 487 uW (VDD alone, which carries IBIAS) | conv, extracted core |
| Late feedback bits | none | none in the 15 conv runs | conv, extracted core |
| Test-mode count, 64 clocks, 0.45 to 0.85 V | strict rise | no rise: 4 at every level at all three corners, so test mode does not count on the drawn detector (pending) | testmode, extracted core |
| Test-mode slope ratio to tt | 0.75 to 1.25 | no slope at tt (pending) | testmode, extracted core |
| VTC INL | 0.3 % FS | 0.0101 / 0.0066 / 0.0088 % FS | vtc, extracted core |
| Feedback array INL, worst of 20 samples | 0.3 % FS at every corner | 0.151 / 0.136 / 0.178 % FS (unit sigma, RMS of the samples: 0.094 / 0.128 / 0.095 %) | fbarray, 20 fixed seeds at each corner, extracted array |
| FVF phase margin | 45 deg | 80.4 / 81.0 / 79.7 deg | fvf, extracted core |
| Output cascode phase margin, both ends of the V_i swing | 45 deg | 59.5 / 59.4 / 59.9 deg | cascode, extracted core |
| Oscillator reference at the first measured clock | 1 % | 0.020 / 0.036 / 0.086 % | startup, schematic |
| Oscillator K, steps in one P2 window | 6.8 to 8.2 (project row) | 7.45 / 5.75 / 7.55 (pending) | gro, schematic |
| Most steps in one clock | | 6.7 / 4.9 / 6.9 | gro, schematic |
| Reference charge against C_ref x VDD | 0.99 to 1.01 (project row) | 0.999 / 0.990 / 1.005 | gro, schematic |
| Window delay t_f, margin from the last fb bit | 2.0 ns, 0.2 ns (project rows) | 1.412 / 1.971 / 1.124 ns, 0.475 / 0.469 / 0.464 ns | timing, extracted array |
| Unit charge change, V_i 0.45 to 0.65 V | 0.1 % (project row) | 2.21 / 1.17 / 3.09 % (pending; 10.9 / 5.0 / 16.4 % before the unit cascodes) | unitcharge, extracted array |
| Input-referred noise of V-to-I, bias and array, 1 MHz | 100 uV rms (project row) | 137.3 uV rms at tt, an estimate from `.noise` (pending) | noise, extracted core |
| Least V_DS - V_dsat of M1, M2, MM, MC | 30 mV (project row) | 61 / 79 / 34 mV | headroom, schematic |
| V-to-I charge at 0.65 V, 10 mismatch samples | 4.2 % FS (project row) | -1.17 to +0.68 % FS (see below) | offset, tt, extracted core |
| V_X | 0.25 V +-25 mV | 0.254 / 0.225 / 0.269 V (`signoff sim` runs of vtc on the extracted core) | vtc, extracted core |
| SNDR | 48 dB | not built (pending) | model |
| SFDR | 50 dB | not built in the model (pending); the transistors fail it: `make sine` at tt, extracted core, reads h2 at -41.9 dBc (run before the unit cascodes) | model |
| Model agreement | 1 % FS | not built (pending) | model and transistors |

The mean code is charge corrected: the unit step q_u is the slope of V_i's change over a clock (read at the end
of P2) against that clock's code in the same run, and the mean is (sum of codes - (V_i,last - V_i,first)/q_u)
over the 16 measured clocks. conv prints q_u, the correction and V_i at both ends.

The offset row's samples draw their mismatch device by device in the order in which the extracted netlist lists
the devices. The second substrate strip in woltam_vtoi (Drawn core) changed that order, so each sample's draws
fall on other devices: the same bench at tt on the layout before the strip (commit 87f413b, a `signoff sim` run
outside CI) reads -1.80 to +0.30 % FS with a sample sigma of 0.64 % FS, against 0.62 % FS now.

### Supply current by block

The supply current of each block at tt and 0.65 V, averaged over the 16 measured clocks, comes from one run of
the conv deck with a 0 V source in each block's supply (extracted core, outside CI), made on the state before
the array's cascodes, which add no current branch. That run read 490.9 uW, and the bench's own clock buffer
draws the rest.

| Block | Current | Share |
|---|---|---|
| woltam_gro, ring and reference pump | 135.8 uA | 33 % |
| woltam_fbarray, master and seven units | 118.8 uA | 29 % |
| woltam_idc, integrator and detector | 52.8 uA | 13 % |
| woltam_bias | 32.5 uA | 8 % |
| woltam_clkgen | 28.2 uA | 7 % |
| woltam_sampler | 17.2 uA | 4 % |
| IBIAS, from the bench | 10.0 uA | 2 % |
| woltam_vtoi | 8.0 uA | 2 % |
| woltam_thermo | 4.3 uA | 1 % |
| total | 407.6 uA, 489.1 uW | |

Supply power reads 487 uW at tt and 0.65 V on this state (`signoff sim` of conv), 13 uW under the
specification's 0.5 mW, so the repair still open on the drawn detector must return current from elsewhere. The largest users are the reference pump and the array's master,
which runs at 40 uA so that the units' gate line settles within the start.

### Drawn core

`layout/woltam_core.tcl` draws woltam_bias, woltam_vtoi, woltam_idc and woltam_fbarray with the kit's Magic
device generators (`make layout`, written to `build/layout/`). Every cell has zero DRC errors and an LVS match in
its own configuration of kind analog (`signoff/woltam_CELL.toml`), with one row on the cell alone.

Each MOS row has a substrate or well strip below it. The kit's latch-up rules LU.a and LU.b keep every part of a
device's active within 20 um of such a tie, so the script adds a second strip above any row whose devices reach
farther than 20 um from the first; only woltam_vtoi's NMOS row, with the 20 um fingers of M2 and MM, needs one.
The kit's deck as `signoff` runs it flags an active shape only when no part of it lies within 20 um of a tie, so
it cannot see a long finger that ends too far away. A KLayout run of LU.a and LU.b part by part, made once on
the four cells of this state outside CI and not kept in the project, found no part farther than 20 um.

Size, area and extracted wiring are the figures area_um2 and wiring_fF of each cell's own configuration in the
clean-clone CI run of commit 6bd3f9a.

| Cell | Size | Area | Extracted wiring | Matching |
|---|---|---|---|---|
| woltam_bias | 161.9 x 139.9 um | 22,651 um2 | 1,244 fF | mirror rows symmetric about their middle, the NMOS mirror folded into two identical rows, dummies at the ends |
| woltam_vtoi | 140.9 x 103.7 um | 14,616 um2 | 666 fF | M2 and MM as M2 MM MM M2 between dummies, with substrate strips below and above, R_in with dummy bars, MLS in its own well |
| woltam_idc | 200.9 x 124.3 um | 24,972 um2 | 672 fF | C1 to C6 in one row, MR0 between MR1 to MR4, the detector in two short rows of its own, PREB kept from DI |
| woltam_fbarray | 309.5 x 149.3 um | 46,218 um2 | 2,382 fF | master and seven units in two mirrored rows on one centroid, dummies at both ends, unit drains of equal length between VSS shields; each unit's cascode, switch pair and dump PMOS in a row of their own turned upside down, in logic columns of 18.0 um (30 track pitches) |

The converter's configuration (`signoff/woltam.toml`) gives the four cells their layout keys, so every bench
simulates them extracted. Three schematic changes made that work. The detector's first node DET is reset from
the rising clock edge until the window closes, which stopped the extracted loop's cycling. Each feedback unit
dumps into a PMOS of its own, so that no dump level follows the code. Each unit has a PMOS cascode against its
switch pair, and the master a cascode of its own with RCAS setting the cascode gates, so the drawn drain of
about 100 fF stays still and only the cascode's drain of about 10 fF swings at the window edges. The switch
pairs sit in a row turned upside down, so that SEL and SELB reach them from below and never pass the drains.
Test mode still fails on the drawn core (see the design notes and `signoff/pending`): the detector's first node
DET, with its drawn wiring, rises too slowly in P2 when DI is coupled to V_i through C8.

Planted faults are run in copies of the project by `signoff run`. The layout fault
(`tests/faults/layout_dummy_gate.patch`, in the array's own configuration) ties the left dummy's gate to the
unit gate line, which LVS must find. The circuit fault (`tests/faults/gro_master_cap_width.patch`) enters the
second holding capacitor of the oscillator reference's master 100 um wide in place of 10 um, so the reference
settles late and reference_startup must fail (1.56 / 1.26 / 2.26 % against 1 %, `signoff sim` of startup at
each corner).

![drawn core](doc/woltam_core.png)

## Use

    make sim      # the converter at typical: mean code and supply power at three input levels
    make check    # the project's own Tcl tests, then signoff run on every configuration in signoff/

`make layout` stops with an error when Magic fails or a GDS is missing, and when `$PYTHON_EXE` (python3 by
default) has no KLayout module. signoff runs as many jobs as the machine has cores
(`SIGNOFF_JOBS`). The testmode bench runs one of its five levels on its own job and each other level on one
of `TESTMODE_SPARE` tokens (12 by default) that the three corners share, but only after two polls 2 s apart have
found fewer ngspice runs on the machine than it has cores. That holds the run to one simulation a core,
except where signoff starts a job in the moment after such a poll (see Simulation cost).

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

The whole converter has 1,256 PSP devices with the core extracted, 802 of them in standard cells. CI runs the
stock ngspice 45 build, one thread a run, with gear integration, reltol 1e-4 and, in the conv and testmode
decks, the KLU solver in place of the default Sparse 1.3. A clock costs as much in reset as converting, since
the window line, the clock tree, the sampler's flip-flops and the reference pump switch at every edge; the
clock generator alone sets 524 of the converter's 680 to 720 time points a clock.

| Bench, one level | Start | Clocks | CPU a run, 8 runs on 8 cores | CPU a clock | Start's share |
|---|---|---|---|---|---|
| conv, extracted core | clock stopped 0.4 us, 20 clocks in reset, 4 discarded | 40 | 588 to 625 / 608 to 678 / 595 to 648 s; 649 to 775 s in CI | about 14 to 16 CPU-s (16 to 19 in CI) | about half (stopped clock and reset) |
| testmode, extracted core | clock stopped 0.4 us, 20 clocks in reset | 84 | 1,271 to 1,397 s in CI | about 15 to 17 CPU-s | 24 % |

The conv figures are the ngspice analysis times of `signoff sim` runs of the conv bench at all 15 points (tt /
ss_cold / ff_hot), eight at a time on the eight cores with nothing else running, and of the clean-clone CI
run of commit 535a3f7, which held eight simulations on the eight cores; the test-mode figures come from that
CI run. The start's shares are those measured with Sparse (design notes, where a clock's time goes).

That CI run (empty HOME, `.ci/run` of a fresh clone) ended with exit 0 after 5,838 s of wall time and 39,302
CPU-s (10.92 hours, as `.ci/run` printed them): SIGNOFF OPEN for the converter, every failed row on the
pending list, and SIGNOFF PASS for the five cell configurations. The test-mode levels were dispatched 22
minutes into the run, after the array's samples and the first conv runs, and the last level at ss_cold ended
at 95 minutes. Its first five minutes shared the machine with a run of the project's Tcl tests, and 12 minutes
of its last 22 with `make sim`. The landing before, at commit d68e442, took 6,962 s, and the run of commit b54064e
7,800 s.
The clean-clone CI run of commit 6bd3f9a, whose only change to the circuit is woltam_vtoi's second substrate
strip, ended with exit 0 after 6,301 s and 42,521 CPU-s (11.81 hours), with conv runs of 702 to 802 s and
test-mode levels of 1,332 to 1,649 s of analysis time; nothing but a few seconds of `duplicates` shared the
machine with it.

Two levers cut the cost, each measured on the CI decks (design notes, CI within its time). Sparse 1.3 spent
about half of each clock's CPU at ss_cold on the same Newton iterations, and KLU takes it back: a conv run
costs about the same at every corner, and no conv figure moved by more than 0.0066 % FS in code error or 0.034
mV in V_i's change, against a tenth of the rows' limits of 0.5 % FS and 4 mV; and test mode on the schematic
core counted the same at fourteen of its fifteen points and one more at the fifteenth. KLU breaks `.noise`, so
the other benches keep Sparse. And twice as many runs as cores cost 17 % more CPU for the same iterations,
while the clean-clone CI run of commit b54064e put up to 27 simulations on the eight cores and took 7,800 s of
wall time and 60,064 CPU-s, 600 s over CI's limit of 7,200 s: signoff now runs as many jobs as cores and the
test-mode levels beyond a driver's own job wait for an idle core (Use).

The whole run stays over the 3 CPU-hours aimed for: the test-mode window alone is 15 levels of 64 clocks,
about 14,000 CPU-s at the present cost of a clock. Two levers were measured before and not adopted
(design notes, cost on the drawn core): conv with 16 fewer clocks in reset left V_i drifting 17 to 46 mV and
moved the code error by up to 0.65 % FS at tt; reltol 1e-3 in test mode counted 5 to 7 high and stopped one
run. The next lever is the cost of a clock itself, three quarters of whose time points come from the window
line, or a test-mode start whose shift is within one count. The fbarray bench takes 20 ps as its largest
step in place of 5 ps, which moved its INL by 0.008 % FS and cut its time about four times; 50 ps moved single
samples by up to 0.046 % FS and was not taken. The array INL row runs its 20 samples at each of the three
corners (design notes, feedback array at every corner).

`make sim` on a clean clone of commit 535a3f7, with an empty HOME, took 748 s of wall time and 2,197 CPU-s and
printed the tt DC figures of the table (0.19 / 0.31 / 0.49 % FS, 486.9 uW at 0.65 V); it ran beside the last
four simulations of the CI run, seven on the eight cores.
On a clean clone of commit b6b1be6, alone on the machine, it took 856 s of wall time and 2,481 CPU-s and printed
the same three figures.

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
