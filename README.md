# ledger-farad

Characterises the input pin capacitance of ASAP7 combinational cells and writes Liberty that
OpenSTA and Yosys read, with every written number taken from the project's own ngspice runs of
the kit netlists. For a timing sign-off engineer who does not trust the shipped pin capacitances.

Release 1 (corner TT, 0.7 V, 25 C) characterises NAND2xp33, INVx1, AOI221xp5, XNOR2xp5, MAJIxp5 and
BUFx8 in the R, L and SL flavours: NLDM tables (cell_rise, cell_fall, rise_transition,
fall_transition, refined between grid points, one timing arc per state of the other inputs) and pin
capacitances by method 3, the delay-matched capacitance, which the Liberty carries. Each pin is
also measured by method 1 (small-signal C(V) from AC analysis) and method 2 (the charge over the
swing, per edge), switching and with every stage it drives held; these stay in the records.

## Method 3 and the written capacitance

Method 3 is the delay-matched capacitance. The flavour's INVx1 drives the pin of the cell under
test, in each state of the other inputs and with each output loaded, and its delay is measured. The
capacitor that gives the driver the same delay is then read off the driver's delay into a ladder of
27 plain capacitors from 0.244 aF to 8 fF, sampled once per slew and edge and shared by every pin and
cell. A monotone cubic inverts that curve, one run of the driver into the capacitor found confirms
it, and up to three secant steps mend a miss, else the run fails by name.

Method 3 is measured over a grid of driver slews (5, 20, 80 and 320 ps) and output loads: 0.5, 2
and 8 unit loads, and the first and last load of the cell's tables (0.25 fF and `load_max_ff`), so
that the grid spans every slew and load the written tables offer. At each grid point p, E(p) is the
largest value among the states in which the pin moves an output. The written `rise_capacitance`
and `fall_capacitance` are the value c that minimises the worst of abs(c - E(p)) / max(5 % of
E(p), 0.05 fF) over the grid. The `rise_capacitance_range` and `fall_capacitance_range` span every
state over the grid, and `capacitance` is the larger of rise and fall. The ranges hold the
sensitizing and the non-sensitizing states only: the held runs of methods 1 and 2 clamp nodes that
no input state holds, so they are measurement states, not circuit states, and stay out of the
ranges. OpenSTA loads a net with the range's upper end on max paths and with its lower end on min
paths, so the nominal value is the best single value and the late pessimism lives in the range.

Each cell's record (`lib/tt/cells/<cell>.json`) holds its tables, its method 3 values in every
state, E over the grid and the worst grid ratio of the written value, and is stamped with the
version of the written-value rule, of the Liberty writer and of methods 1 and 2. `make merge`
writes every cell's Liberty from its record through the current writer, with no simulation. It
refuses a cell that is not left out (`cells.toml`, `[[left_out]]`) while any of its written values
has a worst grid ratio above 1, and names the pin, the edge, the point and the ratio.

## Timing arcs

The tables of each arc are simulated over input transitions from 5 to 320 ps and output loads
from 0.25 fF to `load_max_ff`, each by factors of 2. The centre of every grid cell is simulated as
well, and where bilinear interpolation misses it by more than 1.5 % and 0.5 ps, that row or column
is added, up to 13 points an axis. Where a single state of the other inputs lets a pin move an
output, as on NAND2xp33, the pin has one timing group to that output. Where several states do, as
on AOI221xp5, XNOR2xp5 and MAJIxp5, it has one timing group per state, with that state's own tables
and `timing_sense` and its `when` and `sdf_cond`, such as `when : "(!A1 * !A2 * !B1 * B2)"` and
`sdf_cond : "~A1 & ~A2 & ~B1 & B2"`. The `when` is written as the kit's shipped Liberty writes it.
The `sdf_cond` lacks the kit's outer parentheses, since OpenSTA 3.1.0 reads back no SDF `COND`
whose parenthesised expression ends in a plain pin, as this one does, and leaves that arc
unannotated. No timing group without a condition stands beside them. The refinement holds for the
tables of every state. A gate held in a fast state is then timed by that state's tables, and not by
those of its slowest state, where `set_case_analysis` ties its side inputs and `set_disable_timing`
disables every arc that the ties disable. These are the arcs of the tied pins and the arcs whose
`when` the ties make false, whose slews OpenSTA 3.1.0 otherwise merges into the output (see
Benches). `sta/chain.tcl` disables each timing edge for which OpenSTA's `is_disabled_constant`
holds. With case analysis alone the side-state chains fail the 10 % (the chain bench with those
disables taken out of `sta/chain.tcl`, 2026-12-22 03:27 UTC).

## Methods 1 and 2, and the held states

Methods 1 and 2 measure each input pin of every characterised cell in each state of the other
inputs in which the pin moves an output. They are kept in the cell's record beside method 3
(`methods`: averages and extremes, never curves) and are not written into the Liberty.

A pin is measured switching or held. Switching, its outputs are free, each loaded by 2 unit loads.
Held, every output and every drain or source node of the devices that the pin gates, other than
the supplies and the ports, is clamped by an ideal source at its level before the edge, so that no
stage the pin drives can move (BUFx8's inner node, the stack nodes of NAND2xp33). The levels come
from one operating point with the pin low and one with it high (`decks/levels.sp`). The decks
reach the inner nodes through a copy of the cell's rewritten subcircuit, `<cell>_nodes`, that has
them as extra ports.

Method 1 is the small-signal capacitance C(V) = Im(I_pin) / (2 pi f V_ac), with 1 mV of AC on a DC
bias V of the pin (`decks/cv.sp`). The bias runs over 15 uniform points from 0 to VDD, and every
interval then gets its midpoint. An interval whose trapezoid and midpoint estimates of the integral
of C dV differ by more than 0.05 % of the swing average times VDD opens its two halves, and so on
round by round, down to a spacing of 10 uV between points and up to 400 points a curve. Where an
output passes its switching point with high gain, C(V) carries lobes about a millivolt wide. On
XNOR2xp5_R B with A = 1, Y follows B through two inversions and bootstraps the n-device NM7. C is
below zero from 0.3413 to 0.3428 V, down to -143 fF, and that stretch takes 0.076 fF off a swing
average of 0.7835 fF (its curve from `make lib` of 2026-12-20 18:17 UTC; the mechanism is that of
ledger-farad: architecture, section 5.6). A curve with an interval that still differs at the least
spacing or at the count limit is unresolved. Its record says so, and `make check-methods` fails
on it unless it stands on
`signoff/pending` by name with its last two swing averages. The record keeps the swing average (1
/ VDD times the trapezoid integral of C dV), the average before the last round, the least and
greatest C, the bias of the greatest and the count of points, with the outputs free (nothing on
them) and held before each edge. The curves are written to
`build/report/cv/<cell>_<pin>_<state>_<mode>.csv` and never committed. The state is the side
inputs' names and levels run together (`A21B10B20C0` for A2 = 1, B1 = 0, B2 = 0, C = 0; `none` for a
one-input cell), and the mode is `free`, `held_rise` or `held_fall`.

The AC frequency is 1 MHz. At 100 MHz, the stack node of NAND2xp33 A (held by an n-device in
subthreshold) and the output near the switching point lag the pin and drop out of C. The frequency
check of `make check-methods` measures this on NAND2xp33_R A with B = 1.

### Operating points of method 1

Every bias point's operating point is checked. The cv deck keeps the operating point of each AC
analysis (`.options keepopinfo`) and writes its node voltages. A second deck (`decks/confirm.sp`)
then solves each point again from another start: a `.nodeset` of every node at its voltage at the
neighbouring bias, but the nodes that a source drives and the internal nodes of the OSDI devices,
which a `.nodeset` line cannot name. The neighbour is the point below in the uniform round (above,
for 0 V) and the lower end of the interval for a midpoint. Every node of the first solve must lie
within the rails, within 1 mV, and the second solve must agree with it within 1 mV at every node,
else the run fails naming the deck, the bias and the node. This confirming solve is the one
exception to the rule that a failed run is never run again with other settings. No point is judged
by its neighbours' trend: the lobes above are real, and refinement exists to resolve them. The
clamp levels of the held runs must lie within the rails too.

The check was written for NAND2xp33_R A with B = 1, outputs free, whose committed record of the
first methods read a least C of 0.034 fF among values above 0.265 fF. That value came from a pin
bias of 0.321875 V, at which ngspice's operating point held nodes of up to 3.8e41 V and the gate of
the A device at 0 V, with no warning. The deck then solved by dynamic gmin stepping and put a 0 F
capacitor on the unloaded output. Over 2,001 biases from 0.30 to 0.35 V, one operating point each,
two such points came with that capacitor (0.3066 and 0.321875 V) and none without it (runs of the
deck outside the project's code, 2026-12-20). An unloaded output now carries no element, and the cv
deck solves by source stepping (Solver options, below). The unit test
`nand2_at_0_321875_v_fails_by_name` holds the case: that operating point, as ngspice wrote it, fails
the rails check by name. `tests/methods_ac.rs` runs the cell with the 0 F capacitor on Y
(`tests/cases/methods/nand2-zero-load.sp`) at that bias through this version's decks, which solve
it within the rails and confirm it.

### Method 2

Method 2 is the large-signal charge. A ramp at the pin, at each slew of method 3's grid (5, 20, 80
and 320 ps, 10 to 90 %), runs in a transient whose waveform ngspice saves (`decks/charge.sp`). The
project's integrator (`methods::charge::integrate`) sums the current into the pin, less its final
value, by the trapezoid rule from the ramp's start until the pin and every output stay within 0.1 %
of VDD of their final values and the current stays within 0.1 % of its peak of its final value. C =
|Q| / VDD for each edge, switching and held. The final value is the current at the end of the
transient. The kit's models carry gate tunnelling (`igcmod = 1`), so a pin at rest draws a DC
current that is no capacitance, and it is taken off over the whole window.

The wait for the current matters on the fast ramps. The pin's own wiring inside the cell (the PM_
RC network) still carries charge when the pin and the outputs have settled, and with the voltages
alone deciding, the held values at 5 ps read up to 1.8 % below those at 320 ps (XNOR2xp5 B with A
= 1, rising edge, in the committed records of the first methods). The time step is the calibrated
one, and at most a fiftieth of the ramp. ngspice's first step after the ramp's corner
is short and carries the current of before the corner, so with the calibrated 1 ps step the 1 fF
capacitor read 0.9920 fF at 5 ps (the capacitor fixture of `make check-methods`, run while method
2 was written, 2026-12-20). A transient runs 100 ps, the cell's `settle_ps_per_ff` times the load
and half a ramp past its ramp. One that has not settled, with a quiet tail of at least a quarter
of its window, runs again with twice the room after the ramp, three times at most, and then fails
naming the cell, pin, state, mode, edge and slew.

The Miller part is C(switching) - C(held). It can be below zero where an output moves with the pin,
so that clamping it puts charge on the pin that switching never does. On XNOR2xp5 B with A = 1, Y
follows B: held, Y stays at VDD while B falls, so NM7 inverts and draws its channel charge, which
it never draws switching, where Y falls with B (ledger-farad: architecture, section 5.7, from decks
written apart from the project's code). The falling edge's Miller part there is below zero at every
slew, and the rising edge's above.

### Solver options

The levels and charge decks set `noopiter` and `rshunt`. Without them, ngspice's first Newton solve
of INVx1_R at a bias of 0.45 V gave an output of 3e14 V with no warning (a sweep of the cv deck
over 141 biases, 2026-12-20). With `noopiter` alone, gmin stepping met a singular matrix on an
AOI221xp5_R gate node, which fails the run (`make lib`, 2026-12-20 11:38 UTC). Both together ran
clean on that deck and over 281 biases of INVx1_R, where `rshunt` moved C by 9 parts per million
at most (runs of the decks outside the project's code, 2026-12-20).

The arc and match decks set `rshunt` alone. ngspice-45 finds their operating points without it as
well, and it moved measured times by 2.3 parts per million at most in an XNOR2xp5_R arc deck and an
INVx1_SL capacitor deck, each run with and without it outside the project's code (2026-12-20). It
stays so that the committed records keep the values they were characterised with. The fan-out deck
sets it too, and it moved the R fan-out's measured times by 0.0003 ps at most. The chain deck leaves
it out, since 1 Tohm from every node to ground moved the R chain's falling-input path from
52.0531 ps to 52.0467 ps (both decks run with and without it outside the project's code, with the
project's TT set-up, 2026-12-20).

The cv deck solves each operating point by source stepping (`noopiter gminsteps=0`), and the
confirm deck by Newton's iteration from the neighbour's `.nodeset` with `reltol` at 1e-4, a tenth of
the default. The project's method 1 over all eighteen cells (315 curves), run with other options
in the two decks on 2026-12-20, gave these failures, each of which stops `make lib`:

| cv deck | confirm deck | failures |
|---|---|---|
| gmin stepping | gmin stepping | a singular matrix in gmin stepping (AOI221xp5_R A1), and the two solves of AOI221xp5_L A1 at 0.365625 V 1.6 mV apart at Y |
| source stepping | source stepping | source stepping from the nodeset failed (XNOR2xp5_SL A) |
| source stepping | gmin stepping | a gate node of AOI221xp5_R tied to VDD solved to 0.6953 V (A2 at 0.34375 V) |
| source stepping | Newton | the two solves of AOI221xp5_L C at 0.315625 V 1.09 mV apart at a node of NM0 near 0.61 V |
| source stepping, `reltol` 1e-4 | Newton, `reltol` 1e-4 | source stepping failed (AOI221xp5_R C, XNOR2xp5_R B) |
| source stepping | Newton, `reltol` 1e-4 | none |

### Checks of the methods

`make check-methods` (`ledger-farad check-methods`) runs these checks and prints one line for each,
with its figure and limit.

| check | compares | limit |
|---|---|---|
| method 2 capacitor | a 1 fF capacitor, both edges at 5 and 320 ps | 0.5 % |
| method 2 leaky capacitor | a 1 fF capacitor in parallel with 1 Gohm, both edges at 5 and 320 ps, each with 200 ps and with 2 ns of room after the ramp | 0.5 % |
| method 2 junction | a reverse-biased diode, whose charge over the swing follows from the closed form of the junction averaging form K_eq, both edges at 5 and 320 ps | 0.5 % |
| method 2 edges | C1 to ground and C2 to a node that steps from VDD to 0 only on the pin's rising edge: rise C1 + 2 C2, fall C1 + C2, at 20 ps | 2 % |
| method 2 Miller | C from the pin to a node driven inverted: switching 2C, held C, Miller C, both edges at 20 ps | 2 % |
| method 1 capacitor | a 1 fF capacitor at every bias point | 0.5 % |
| junction K_eq | K_eq = 1 / (V2 - V1) times the integral of C_j0 / (1 - V / phi0)^m dV, closed form against Simpson's rule at four junctions | 0.1 % |
| cv frequency | NAND2xp33_R A with B = 1, outputs free: C at 1 MHz against C at 100 kHz, at every bias and in the swing average; the move from 10 MHz to 1 GHz is printed | 1 % |
| quasi-static | NAND2xp33 and INVx1 in R, L and SL, each pin and edge: method 2 switching at 320 ps against method 1's swing average with the outputs free | 2 % |
| Miller above zero | BUFx8 in R, L and SL: the least Miller part over both edges and the four slews | above 0 |
| inverter pair | two INVx1_R in a row (`tests/cases/methods/invpair.sp`) at 20 ps, both edges: switching against the lone inverter switching, held (Y and the inner node clamped) against the lone inverter held | 1 % |
| inverter pair held at Y alone | the same pair with Y alone clamped, against the pair switching, since its first stage still switches | 1 % |
| cv resolved | each curve of method 1 in every committed record, free and held before each edge | resolved |

The fixtures are the subcircuits of `tests/cases/methods/` and `tests/cases/method3/edges.sp`. The
command reads the committed record of every characterised cell through the merge's reader, so a
record of another methods version stops it, and so does a record without methods 1 and 2 for each
sensitizing state of every input pin. The
command also prints the worked example of the junction capacitance in the lecture notes (EE222
Lecture 3, the junction capacitance derivation), recomputed from its own formulas beside its
printed figures. That example gates nothing.

A check that misses fails the command unless its own row stands on `signoff/pending`, keyed
`methods:` and the check's name with its words joined by `/`. A row under a check that passes
fails the command too, so that the row goes once the check passes.

## Records and the merge

`ledger-farad lib` writes three files per cell into `build/lib/tt/cells/`: the record, the cell's
Liberty and a manifest (`<cell>.manifest.json`). The manifest holds the hash of every input the
record depends on (the rewritten netlists of the cell and its driver, the model, the OSDI
library, the deck templates, `decks/steps.toml`, the cell's entry in `cells.toml`, the shipped
header's thresholds, VDD and temperature, the LEF area, the ngspice version and both stamps), the
ngspice slots of the run and the cache key of every deck that made the record.

`make merge` takes a record from `build/` only when it is current. Every input hash must equal
the one computed now, and the cell made again from the cache alone, by a pool that refuses to run
any deck, must give the same deck keys and the same record. A deck that the current code writes
differently has another key, so a change of the code that writes decks makes the record stale as
well as a change of an input. Otherwise the merge takes the committed record in `lib/tt/cells/`.
It prints one line per cell, naming the file it took and why:

    merge: INVx1_ASAP7_75t_R from build/lib/tt/cells/INVx1_ASAP7_75t_R.json (current)
    merge: BUFx8_ASAP7_75t_R from lib/tt/cells/BUFx8_ASAP7_75t_R.json (build/lib/tt/cells/BUFx8_ASAP7_75t_R.json does not exist)

A committed record stamped with another written-value rule, or with methods 1 and 2 of another
version (`methods_version`), stops the merge with the file and both versions: run `make lib`.
The merge also applies the rule to each record's method 3 rows and compares every stored written
value, range, worst grid ratio and its point, and the heaviest state at each grid point with what
the rule gives, to the last bit. A record edited after it was written, in a row or in a written
value, stops the merge with the cell, pin, edge, field and both values. Records are read with
serde_json's `float_roundtrip`, since without it some numbers read back one unit in the last place
off.
With all eighteen built records current, `make merge` took 39 s on this machine, nearly all of
it making the cells again from the cache (2026-12-20, after a full `ledger-farad lib --flavour
all`).

## Runs, slots and interruptions

Each ngspice run takes one of `JOBS` slots, flock'd files in the system temp folder's
`ledger-farad-slots/` that every checkout on the machine shares. A slot's holder writes its pid
and project folder into the slot file. A pool that finds every slot taken says so once and names
the holder of the slot it waits for:

    ledger-farad: all 2 ngspice slots in /tmp/ledger-farad-slots are taken; waiting for slot 0 (pid 1234, /work/other)

Every deck runs in a folder of its own under `build/runs/<pid>-<n>/`, removed when the run ends
well. SIGINT or SIGTERM passes the signal on to the ngspice runs under way, prints that the run
was interrupted and exits with 128 plus the signal's number (130 for SIGINT). The next run
removes the run folders of processes that have ended and says how many it removed and of which
pids. Deck results enter the cache through a temporary name and a rename, so an interrupted run
never leaves a half entry that a later run reads.

## Function check

Before its arcs, each cell is checked against its function in `cells.toml`. One DC deck
(`decks/function.sp`) sets every combination of the inputs and reads every output. An output above
90 % of VDD reads 1, below 10 % reads 0, and a level in between, or one that differs from the
function, stops the run with a message that names `cells.toml`, the cell, the output, the
function, the input combination and both levels.

A cell is written into the merged library only if its model meets every accuracy row and its
written values meet E over the whole grid. Today that is NAND2xp33, INVx1, AOI221xp5, XNOR2xp5
and BUFx8 in R, NAND2xp33, INVx1, AOI221xp5 and BUFx8 in L, and NAND2xp33 and BUFx8 in SL. The
other seven are kept in `lib/tt/cells/` and stand on `signoff/pending` with their measured error
(`cells.toml`, `[[left_out]]`): their method 3 value moves with the driver's slew and the output
load by more than max(5 %, 0.05 fF) on either side of the best single value. The other cells,
methods, corners and faults of the plan stand on `signoff/pending` too, with their reasons.

## Set-up on a fresh machine

Two commands, from the project root:

    make lib        # the main job: characterise every built cell in R, L and SL, commit-ready
    make test       # the tests (cargo test --release --locked)

A long run shows one progress bar on stderr for the whole job: cells done, decks done of decks
planned so far and cache hits. The bar is drawn only when stderr is a terminal.

The kit is read in place from `$PDK_ROOT` (models, cell netlists) and `$FLOW_HOME` (the shipped
Liberty, for its header and reference pin capacitances; the LEF, for area). A missing variable,
file or tool stops with its name. `bash .ci/run` is what CI runs: it installs what it uses,
builds, runs `make test`, `make sample` (the six sample cells from an empty cache, then the
merge), `make check-methods`, `make report` (it fails when the report it writes differs from the
committed one), `signoff run signoff/ledger-farad.toml` whole, and prints `signoff/pending`.

## Tools the project needs

ngspice 45 (with the kit's BSIM-CMG OSDI library), OpenSTA (`sta`), Yosys, Rust (cargo), and
`signoff`, the machine's sign-off command. `signoff run signoff/ledger-farad.toml` simulates the
written libraries again and runs the project's benches; its last line is the verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands on
`signoff/pending`; that is not a sign-off, and no release is made while the list holds a row.

## Commands

| command | what |
|---|---|
| `make lib [CELLS=K,K] [FLAVOUR=R\|L\|SL\|R,L]` | characterise the built cells of `cells.toml` (or the kinds named) into records in `build/lib/tt/cells/`, merge, copy records and Liberty to `lib/tt/cells/` (committed, generated) |
| `make sample` | the CI sample: removes `build/cache` and `build/lib/tt/cells`, then characterises NAND2xp33 and INVx1 in every flavour and merges (the other built kinds from `lib/tt/cells/`) |
| `make caps CELLS=K FLAVOUR=F` | the pin capacitances alone of a built cell, tables kept from its committed record, then the merge |
| `make merge` | every characterised cell's Liberty from its record (the one in `build/` when current, else the committed one), and `build/lib/tt/ledger_farad_<fl>_tt.lib` per flavour |
| `make check-netlist` | rewrite every cell of `cells.toml` in every flavour and compare each device with the kit line |
| `make check-methods` | the checks of methods 1 and 2 (closed forms, fixtures, frequency, quasi-static agreement on NAND2xp33 and INVx1, BUFx8's Miller part, the committed records' curves of method 1 resolved) |
| `make report` | `reports/pin-capacitance-tt.md` and its two figures, from the committed records, the shipped Liberty and the driver runs of its part 3 |
| `make calibrate` | the time step per slew; overwrites `decks/steps.toml` and prints it |
| `make test` | `cargo test --release --locked` |
| `make` | this list of targets; it runs nothing |
| `make signoff` | `signoff run signoff/ledger-farad.toml` |

`JOBS=N` sets the ngspice slots, which are shared machine-wide (default 2). `FLAVOUR` takes R, L,
SL, a list such as R,L, or all (the default), and `CELLS` a list of kinds. Only `make lib` and `make
caps` take them; every other target refuses them rather than run on all cells. Run the tool from
the project root, the folder that holds `cells.toml`; elsewhere it stops and says so.

## Layout

| path | what |
|---|---|
| `cells.toml` | the cell kinds, their pins and functions, and the cells left out |
| `decks/` | SPICE deck templates: `arc.sp` and `arc-point.sp` (tables), `match.sp` and `match-point.sp` (method 3), `cv.sp` and `cv-point.sp` (method 1), `confirm.sp` and `confirm-point.sp` (method 1's confirming solves), `charge.sp` and `charge-point.sp` (method 2), `levels.sp` (the held levels), `function.sp` (function check), `chain.sp` and `fanout.sp` (benches); `steps.toml`, the time step per slew |
| `src/main.rs`, `src/commands/` | the command line, and one module a command: `characterise.rs` (`lib`), `merge.rs`, `check_methods.rs`, `calibrate.rs` |
| `src/report.rs`, `src/report/` | `ledger-farad report`: the records and shipped pins read and checked, the comparisons of methods 1, 2 and 3 (`study.rs`), the driver runs of part 3 (`delays.rs`), the Markdown (`text.rs`) and the histograms (`figures.rs`) |
| `src/records.rs` | records' manifests, staleness, the checks a record passes before the merge takes it, and a record's Liberty |
| `src/project.rs` | the project's set-up: kit, corner, shipped header and thresholds, the flavour's netlist and LEF, the merged cells |
| `src/build.rs` | one cell's tables in each side state, slowest states, refinement and written capacitance; the record |
| `src/methods/delay_match.rs` | method 3 |
| `src/methods/ac.rs`, `charge.rs`, `held.rs`, `pins.rs` | method 1, method 2 and its integrator, the held nodes and levels, both methods over a cell's pins |
| `src/methods/junction.rs`, `fixtures.rs`, `checks.rs`, `findings.rs` | the junction averaging form and the lecture example, the fixture checks, the other checks of `make check-methods`, and a check's finding against `signoff/pending` |
| `src/function.rs` | the function check |
| `src/sim.rs`, `src/deck.rs`, `src/measure.rs` | deck filling, set-up and the checks of ngspice's results |
| `src/pool.rs`, `src/cache.rs`, `src/progress.rs`, `src/signals.rs` | the ngspice pool, its content-keyed cache, the progress bar, and the ending on SIGINT or SIGTERM |
| `src/tolerance.rs`, `src/files.rs` | the specification's tolerances, read by characterisation and benches alike; file writing |
| `src/netlist/mod.rs`, `src/netlist/check.rs` | the kit netlist rewriter, and the check of its rewrite against the kit lines |
| `src/liberty/` | the Liberty reader, writer, merge and the shipped header |
| `src/bench/` | the signoff benches: `unseen.rs`, `kit_median.rs`, `chain.rs`, `fanout.rs`, `map.rs`, with the OpenSTA runner and report parsers (`sta.rs`), the stage code that the chain and fan-out share (`stage.rs`), the signoff environment (`env.rs`) and the written pins of a library (`library.rs`) |
| `sta/`, `synth/` | Tcl for OpenSTA, the Yosys scripts, techmap and design of the map bench |
| `signoff/` | configuration, the locked limits' copy, the pending list |
| `lib/tt/cells/` | committed Liberty and records, generated by `make lib` |
| `reports/` | the pin capacitance report and its SVG figures, generated by `make report` |
| `tests/cases/`, `tests/faults/` | inputs the project writes, and deliberate test bugs as patches |
| `docs/design-review.md` | the findings of the design review and the test or run that covers each |

## Benches

`signoff run` calls four benches of `ledger-farad bench`. Each reads only the merged libraries in
`build/lib/$SIGNOFF_CORNER/`. The simulating ones take the cells from `$SIGNOFF_NETLIST` and the
models from `$SIGNOFF_HEADER`, never the project's rewriter, and share the project's cache.

The unseen bench measures method 3 again in every state at three points off the grid (10 ps and 1
unit load, 40 ps and 3, 200 ps and 5) and at the four corners of the cell's tables (5 and 320 ps,
each at 0.25 fF and at `load_max_ff`), and the range ends over the whole grid, and compares them
with the written values. The corners are grid points as well, so there the bench measures again,
on signoff's netlist, what the merge's rule judged from the record. The kit bench compares each
written capacitance with the shipped one.

The chain bench times, per flavour, INVx1, NAND2xp33, INVx1, NAND2xp33 and INVx1 in a chain, driven
by an ideal ramp of 20 ps. Each stage drives the next stage alone, and the last drives 2 fF, so the
chain's figures hold at a fan-out of 1. OpenSTA times it on the merged library (`sta/chain.tcl`,
late and early analysis) and ngspice with `decks/chain.sp`. OpenSTA loads a net with the upper end
of each pin's capacitance range on a max path and with the lower end on a min path. Both are
compared with the one SPICE chain, whose side inputs hold NAND2xp33's one sensitizing state. Each
stage names its cell kind, the pin the path enters, the output it leaves by and the value of every
side input, which `set_case_analysis` ties in OpenSTA and a source ties in SPICE. OpenSTA also
writes the chain's delays as SDF and a second run reads them back. Every timing arc must be
annotated with no warning, and the arrivals with and without the SDF must agree within 0.01 ps.
Beside the chain, one INVx1 drives 16 INVx1 input pins in each flavour (`sta/fanout.tcl`,
`decks/fanout.sp`), and these figures gate nothing.

The side-state chains time every state of each written cell with more than one input, in each
flavour whose library holds INVx1. For each input pin and each state of the other inputs in which
the pin moves the output, INVx1 drives the pin, the cell drives an INVx1, and that INVx1 drives one
more INVx1, the receiver, whose output carries 1 fF. Where the flavour's library holds BUFx8, each
such chain is timed again with BUFx8 between the cell and that INVx1, since BUFx8's delay follows
its input transition more closely than INVx1's. The path ends at the receiver's input, so each
figure holds at a fan-out of 1. The ramp, the ties, the max and min paths and the SDF read back are
those of the chain. The rows `chain_side` and `chain_side_min` take the worst over every pin,
state, edge and flavour, with and without BUFx8. A figure such as `side_R_XNOR2xp5_A_B0_fall_pct`
names one chain and edge, and `side_R_XNOR2xp5_A_B0_BUFx8_fall_pct` its copy with BUFx8.

The chain through every kind runs, in each flavour whose library holds INVx1, through INVx1, each
written cell of more than one input by its first pin, BUFx8, INVx1, each of those cells by its last
pin, INVx1 and the receiving INVx1 with 1 fF, each stage driving the next alone. In R that is INVx1,
NAND2xp33 A, XNOR2xp5 A, BUFx8, INVx1, NAND2xp33 B, XNOR2xp5 B and INVx1. Each cell stands in the
first sensitizing state of its side inputs in the order of the side-state chains, such as B = 0 for
XNOR2xp5 A and A1 = A2 = B1 = B2 = 0 for AOI221xp5 C. Where the flavour writes more than one cell of
more than one input, the same chain is timed again without each of them in turn, such as
`kinds_R_without_XNOR2xp5`. The rows `chain_kinds` and `chain_kinds_min` take the worst over these
chains, both edges and every flavour, and `kinds_R_fall_min_pct` names one chain, edge and path
delay.

`sta/chain.tcl` also disables, with `set_disable_timing`, each timing arc that the constants
disable, as `report_edges` shows it: the arcs of every pin that case analysis ties, and the arcs
whose `when` the ties make false. OpenSTA 3.1.0, the version on this machine, merges the slews of
those arcs into the output that they drive. For the arcs of a tied pin this is a fault fixed
upstream in OpenSTA pull request 401. Through the arcs of the other states, a min path would take
the output slew of the fastest state.

The map bench has Yosys map `synth/adder_maj.v`, a 4-bit ripple adder with carry in and out and a
3-input majority, onto every merged library, and OpenSTA reports the mapped netlist's paths
(`sta/read.tcl`) with no warning. A library of three cell kinds or more is mapped with `abc
-liberty` and ABC's classic mapper, the script `+strash;dch,-f;map,-a;topo` (`synth/map.ys`),
since Yosys's default `abc -liberty` script stops with "ABC failed with status B" on an SL library
of NAND2xp33, AOI221xp5 and BUFx8, which holds no inverter, where the classic script maps the
design on 36 NAND2xp33 (Yosys 0.69 on the Liberty of those three records, 2026-12-21). ABC's
`read_lib` refuses a library of fewer kinds ("The current library is not available"), so such a
library is mapped by Yosys alone (`synth/map-nand.ys`). `abc -g NAND` maps the design onto Yosys's
own NAND and NOT gates, and a techmap (`synth/nand-cells.v`) puts NAND2xp33 in place of each NAND,
NAND2xp33 with both inputs on one net in place of each NOT, and BUFx8 in place of a buffer. A
library of fewer than three kinds without NAND2xp33 is not mapped. The row `map_unmapped` counts
the libraries not mapped, max 0, and `map_foreign_cells` the mapped instances of a cell that is not
in the library, max 0.

## The pin capacitance report

`make report` (`ledger-farad report`) sets methods 1, 2 and 3 and the shipped values side by side
for every pin-edge of every characterised cell, written or left out, in
`reports/pin-capacitance-tt.md`, with two histograms in `reports/figures/`. It reads the committed
records, the shipped Liberty of each flavour, `cells.toml` (the left-out cells and the run that
measured each), `signoff/pending` (the misses of `make check-methods`) and the specification's
kit_median bound in `signoff/ledger-farad.toml`. Every number in it is computed, and it names the
versions and run of each record and the record's blake3 hash.

Its part 3 is the one that simulates. At driver slews of 20 and 80 ps, with 2 unit loads on the
pin's outputs and the pin in its heaviest state there, the flavour's INVx1 drives plain capacitors
equal to the pin's method 1 average, its method 2 switching value at that slew, the shipped value
and the written value, and its delay into each is set against its delay into the pin. The delays
into the pin are method 3's own decks over the whole grid, so a cache filled by `make lib` answers
them. Each delay into a capacitor is read off method 3's shared delay curve of the flavour, slew
and edge and confirmed by one run, and the tables give the run. The confirming decks are split by
count and never by the slots, so the report is the same for any `JOBS`.

The report refuses what the merge refuses (a record of another rule or methods version, or one
edited after it was written), a garbled or missing record, a record without methods 1 and 2 for a
pin, and a cell or an edge's capacitance missing from the shipped Liberty, each by the cell's
name. It holds no clock time and iterates in the order of `cells.toml`, so CI writes it again
after `make check-methods` and fails when the report or a figure differs from the committed one.

## Results

Figures of `signoff run signoff/ledger-farad.toml` on eight cores (2026-12-22, 04:24 to 04:28 UTC),
on the sources and library of the commit that wrote this section. The unseen rows are ratios to
their tolerance, max 1, and the point of each worst unseen_cap is named by its driver slew and load.

| flavour | cells written | worst unseen_cap | mapped cells |
|---|---|---|---|
| R | NAND2xp33, INVx1, XNOR2xp5, BUFx8 | 0.82 (XNOR2xp5 B fall, 320 ps and 32 fF) | 40 |
| L | NAND2xp33, INVx1, AOI221xp5, BUFx8 | 0.85 (INVx1 A rise, 320 ps and 0.25 fF) | 51 |
| SL | NAND2xp33, BUFx8 | 0.97 (NAND2xp33 A rise, 320 ps and 0.25 fF) | 54, all NAND2xp33 |

Over all written pins, unseen_delay is at most 0.40, unseen_range 0 and range_ends below 1e-5.
kit_median is 20.7 % over the 18 written pins.

The chain rows are abs(OpenSTA - SPICE) / SPICE, max 10 %. The side-state rows take the worst over
every written cell of more than one input, pin, state and edge of the flavour, with INVx1 or BUFx8
after the cell.

| chain | flavour | max paths | min paths |
|---|---|---|---|
| INVx1 and NAND2xp33 | R | 4.24 % | 7.18 % |
| INVx1 and NAND2xp33 | L | 0.28 % | 6.12 % |
| side-state | R | 5.39 % (NAND2xp33 B, A = 1, BUFx8, rise) | 8.01 % (NAND2xp33 B, A = 1, rise) |
| side-state | L | 3.54 % (NAND2xp33 A, B = 1, fall) | 8.07 % (NAND2xp33 B, A = 1, rise) |
| through every kind | R | 4.83 % (without XNOR2xp5, rise) | 7.73 % (fall) |
| through every kind | L | 2.16 % (without AOI221xp5, rise) | 9.78 % (fall) |

The chain figures hold for NAND2xp33 in its one sensitizing state. The side-state figures hold for
every sensitizing state of every pin of NAND2xp33 and XNOR2xp5 in R and of NAND2xp33 and AOI221xp5
in L, each gate between two INVx1 and again with BUFx8 after it. AOI221xp5_R is left out. In the R
chain through every kind without XNOR2xp5, which then holds AOI221xp5, OpenSTA's min path for a
falling input came out 10.70 % short of SPICE, with AOI221xp5's output transition into BUFx8
25.50 ps against 31.27 ps (ledger-farad --jobs 7 bench chain on signoff's header and netlist,
2026-12-22 04:21 UTC). SL is not timed because INVx1_SL is left out, and its library of two cell
kinds is mapped through Yosys's NAND mapping, whose longest path is 155.78 ps (SIGNOFF_CORNER=tt
ledger-farad bench map, 2026-12-22 01:02 UTC). All chain figures are for each stage driving only the
next and for an input ramp of 20 ps. With a 5 ps ramp, min paths fail the 10 %, through NAND2xp33_R
B alone between two INVx1 and in the L chain through every kind (the chain bench with its ramp set
to 5 ps in a local build, 2026-12-22 03:26 UTC). With further receivers on each stage, OpenSTA's
path delay fell short of SPICE by more than 10 %, on min paths from a fan-out of 2 and on max paths
at a fan-out of 4, in runs outside the project's benches on the library written before the grid held
the tables' end loads. No bench has repeated them on this library. The cause is that of
`review2:case2-fanout-transition` on `signoff/pending`: the written capacitance does not carry the
charge of the 10-90 % swing, so OpenSTA's transitions come out short. The fan-out rows (stretch,
gating nothing) stay open: OpenSTA's driver transition at a fan-out of 16 INVx1 pins is up to 30.1 %
short of SPICE.

### The pin capacitance report

`reports/pin-capacitance-tt.md` holds every pin-edge; its two figures are
`reports/figures/error-against-shipped.svg` and `reports/figures/error-against-method3.svg`. The
figures below are from that report, which `ledger-farad --jobs 4 report` wrote on 2026-12-22
(00:22 UTC) from the committed records: those of AOI221xp5, XNOR2xp5 and MAJIxp5 from `ledger-farad
--jobs 8 lib --cells AOI221xp5,XNOR2xp5,MAJIxp5` (2026-12-21, 23:49 to 23:59 UTC), the others from
`ledger-farad --jobs 8 lib` (18:52 to 19:24 UTC). The report names each record's run and hash.

| value | median abs error against shipped, 84 pin-edges | points of part 3 within max(5 %, 2 ps) of the delay into the pin | median abs delay error |
|---|---|---|---|
| method 1, free average | 1.3 % | 162 of 168 | 8.7 % |
| method 2, switching at 320 ps | 1.5 % | 163 of 168 | 8.7 % |
| shipped | | 159 of 168 | 9.2 % |
| written (method 3) | 20.7 % | 168 of 168 | 0.6 % |

Methods 1 and 2 measure the charge over the swing and lie close to the shipped values. Each of
them, and the shipped value, makes the driver's delay into the capacitor longer than its delay
into the pin, since the pin draws part of that charge only after the 50 % point. The written value, matched to that point, gives the delay a timer needs. No pair
of methods 1 and 2 disagrees beyond max(5 %, 0.05 fF) in any of the 420 pairs compared. XNOR2xp5
B fall stands apart: methods 1 and 2 lie 14.1 to 16.6 % below the shipped value there in every
flavour.

### Methods 1, 2 and 3 beside the shipped values

Pin A of NAND2xp33 (B = 1) and of INVx1, in fF, from the committed records, which `ledger-farad
--jobs 8 lib` made on 2026-12-21 (18:52 to 19:24 UTC, one process per flavour). Its tables and
methods 1 and 2 came out equal to those of `make lib JOBS=7` of 2026-12-20 (18:17 to 18:41 UTC)
in every record. Each pair is rise / fall. Method 2 spans the four
slews of the grid, and method 3 is the written value. The shipped values are the kit's TT Liberty.

| cell, pin (state) | method 1, free | method 1, held | method 2, switching | method 2, held | method 3 | shipped |
|---|---|---|---|---|---|---|
| NAND2xp33 R A (B=1) | 0.3321 | 0.2579 / 0.2632 | 0.3322 to 0.3325 / 0.3236 to 0.3258 | 0.2578 to 0.2581 / 0.2631 to 0.2635 | 0.2412 / 0.2778 | 0.3367 / 0.3283 |
| NAND2xp33 L A (B=1) | 0.3447 | 0.2691 / 0.2741 | 0.3444 to 0.3447 / 0.3385 to 0.3409 | 0.2690 to 0.2694 / 0.2740 to 0.2744 | 0.2797 / 0.2895 | 0.3495 / 0.3435 |
| NAND2xp33 SL A (B=1) | 0.3562 | 0.2808 / 0.2848 | 0.3560 to 0.3563 / 0.3529 to 0.3549 | 0.2807 to 0.2810 / 0.2847 to 0.2851 | 0.3090 / 0.3049 | 0.3616 / 0.3578 |
| INVx1 R A (-) | 0.6154 | 0.4498 / 0.4481 | 0.6149 to 0.6155 / 0.6149 to 0.6155 | 0.4497 to 0.4500 / 0.4479 to 0.4482 | 0.4416 / 0.4443 | 0.6199 / 0.6196 |
| INVx1 L A (-) | 0.6381 | 0.4721 / 0.4686 | 0.6379 to 0.6385 / 0.6379 to 0.6385 | 0.4720 to 0.4723 / 0.4684 to 0.4687 | 0.4858 / 0.4800 | 0.6429 / 0.6432 |
| INVx1 SL A (-) | 0.6615 | 0.4954 / 0.4891 | 0.6609 to 0.6615 / 0.6609 to 0.6615 | 0.4953 to 0.4956 / 0.4890 to 0.4892 | 0.5554 / 0.5290 | 0.6670 / 0.6674 |

Method 2 switching lies 0.67 to 1.56 % below the shipped value on these pins, and keeps its
rise-above-fall order on NAND2xp33. Its Miller part (switching less held) is 0.06 to 0.08 fF on
NAND2xp33 A and 0.17 fF on INVx1 A. The held values of methods 1 and 2 agree within 0.11 %.

`make check-methods` (18:42 UTC, after that run) passed all 346 of its checks, 315 of them the
curves of method 1 in the records, every one resolved. Quasi-static agreement, method 2 at 320 ps
against method 1's swing average, in %:

| cell | A rise | A fall | B rise | B fall |
|---|---|---|---|---|
| NAND2xp33 R | 0.02 | 1.94 | 0.08 | 0.05 |
| NAND2xp33 L | 0.09 | 1.15 | 0.09 | 0.07 |
| NAND2xp33 SL | 0.06 | 0.43 | 0.09 | 0.07 |
| INVx1 R | 0.06 | 0.06 | | |
| INVx1 L | 0.02 | 0.01 | | |
| INVx1 SL | 0.08 | 0.07 | | |

NAND2xp33_R A fall comes closest to the 2 %: after the falling edge the stack node between the
n-devices is still rising in subthreshold when the pin and Y have settled, so method 2 holds less
of its charge than method 1's DC path. The inverter pair matches the lone inverter within 0.15 %,
switching and held, and held at Y alone it draws what it draws switching within 0.02 %. Before the
window waited for the pin current, the pair held at Y alone drew up to 7.67 % less, since the
integration ended before its inner node had finished its swing.

The records of the other cells allow the same comparison, which no check makes. It is above 2 %
on MAJIxp5_R B and C (2.44 to 2.72 %), XNOR2xp5_SL B with A = 0 (2.24 %) and XNOR2xp5_L B with A =
0 (2.03 %). XNOR2xp5_R B with A = 1, at 4.84 % with the first methods, is at 1.70 %: 64 points
had missed most of its lobe, and its method 1 average of 0.8305 fF was 6.0 % above this version's
0.7835 fF. On XNOR2xp5 B with A = 1 the
falling edge's Miller part is below zero at all four slews in every flavour, from -0.0109 to
-0.0092 fF in R, -0.0226 to -0.0213 fF in L and -0.0361 to -0.0340 fF in SL, for the reason given
under Method 2, and the rising edge's is above zero.

The fixtures met their closed forms within 0.04 %, and BUFx8's least Miller part is 0.222 fF in
R, 0.223 fF in L and 0.223 fF in SL. On NAND2xp33_R A with B = 1, method 1 at 1 MHz is within
0.65 % of 100 kHz at every bias. Between 10 MHz and 1 GHz, C moves by up to 36.6 % at single biases
near the switching point and by 6.0 % in the swing average.

The lecture notes' junction example, recomputed from its formulas, gives phi0 = 0.9713 V (printed
0.97 V), C_j0 = 2.813e-7 F/cm^2 with q in the formula (printed 2.3e-2 F/cm^2), K_eq = 0.8249 for
m = 1/2 from 0 to -1 V (printed 0.97, and 0.82 in the next line) and C_jf = 232 fF for 100 um^2
(printed 230 F).

## Budget

Minutes per CI stage, as `.ci/run` printed them in the clean-clone run named below: a fresh clone,
two cores, an empty HOME and a cold cargo registry. The plan's estimates are beside them.

| stage | minutes | plan |
|---|---|---|
| cargo build from a cold registry | 1.2 | 5 |
| make test (cargo test; the method 1, 2 and 3, pool, interrupt, function and report delay tests run ngspice) | 1.2 | 1 |
| make sample, cold cache (six cells with methods 1 and 2, 2 slots) | 2.5 | 8-12 |
| make check-methods (fixtures, BUFx8 and the inverter pair from a cold cache, the sample cells from make sample's, the committed records) | 0.4 | under 1 |
| make report (the pin runs of the twelve cells outside the sample from a cold cache) | 2.1 | none given |
| signoff run whole (spec benches 656 s, faults 259 s, logic 251 s, arcs 253 s, each other check under 60 s) | 15.3 | 16-20 |
| whole `.ci/run` | 22.8 | 60 at most |

These are the minutes of the clean-clone run of the sources of e21d157 (2026-12-22, 02:57 to 03:20
UTC). The run of f87527a (00:23 to 00:40 UTC) took 16.4 minutes in all, 9.9 of them in signoff, with
spec benches of 338 s and every other check under 60 s. In the later run AOI221xp5_R was written, so
the unseen bench and signoff's logic and arcs checks judged it, and the chain bench had gained the
side-state chains with BUFx8 and the chain through every kind. Which of these took the added minutes
was not measured. AOI221xp5_R has been left out again since. In the run of f87527a every stage
before signoff took about half the minutes of the run of 4d4e899 (2026-12-21, 19:43 to 20:27 UTC,
43.2 minutes in all, spec benches 1216 s) for about the same simulations, on the same two cores. The
cause was not measured. The spec benches took a quarter, with AOI221xp5_R left out of the unseen
bench as well. The run of 4d4e899 had the same method 3 grid of 20 points a state, where the run of
84b2f34 (01:22 to 02:07 UTC) had 12: make sample took 4.5 minutes against 3.0 and make report 4.1
against 2.3. The spec benches took less than its 1457 s, since the unseen bench's count of pin
analyses is about the same with two cells fewer written (below). Those runs' times also move with
the machine: the run of 84b2f34 took 44.8 minutes in all, and the runs of e156145, c023714 and
9a62666 took 35.7, 38.1 and 33.1 minutes with the 12-point grid. A NAND2xp33_R deck of method 3 with
12 analyses ran in 1.59 and 1.91 s on one core (2026-12-20, 19:31 UTC), 0.13 to 0.16 s an analysis,
against 0.058 s an analysis in the table of deck kinds below.

The run of 4f97245 did the same simulations in 21.3 minutes (spec benches 812 s, faults 257 s).
The difference is the machine's: the binaries of 3aeb4c3 and b35a4c6 characterised NAND2xp33_R
and INVx1_R from an empty cache, one after the other on the same two cores, in 75.7 s and
65.5 s (2026-12-20, 10:00 UTC).

The unseen bench is most of the spec benches' time: AOI221xp5 has 16 side states a pin, and
range_ends measures method 3 again over the whole grid in every state. Before the eighteen cells
were judged, the bench was estimated from its deck count and the seconds of each deck kind, timed
one at a time on this machine:

| deck kind | analyses | seconds a deck |
|---|---|---|
| pin, NAND2xp33_R | 15 | 0.87 |
| pin, INVx1_R | 15 | 0.61 |
| pin, AOI221xp5_R | 15 | 2.48 |
| pin, BUFx8_R | 15 | 3.23 |
| capacitor curve | 27 | 0.85 |
| capacitor confirmation | 48 | 0.88 |

XNOR2xp5 and MAJIxp5 had no bench decks yet; their pin decks were taken as 1.3 times their
characterisation decks. With all eighteen cells the bench holds 612 pin decks, 42 curve decks and
about 190 confirmation decks: 1,673 slot-seconds, 14 minutes on two slots, against 13.2 minutes
measured (signoff run --only spec, 2026-12-20 04:48 UTC). The same seconds give 12.7 minutes for
the thirteen written cells of CI, which measured 13.5 in that run and 9.1 in the run of fe3c1c0
(06:02 UTC, 14.9 minutes in all), with the same count of analyses.

The unseen bench was run from an empty cache with each way of solving method 3, on the cells
written before this rule (NAND2xp33, INVx1, AOI221xp5 and BUFx8 in R, BUFx8 in L), with the same
library, on two slots.

| method 3 | unseen bench | analyses | values | analyses a value | run |
|---|---|---|---|---|---|
| 15-halving bisection | 11.9 min | 25,442 | 2,610 | 9.7 | signoff run --only spec, 04:19 UTC |
| inverted delay curve | 4.1 min | 6,282 | 2,610 | 2.4 | the bench alone, same header and netlist, 04:38 UTC |

The pF fault rebuilds the six sample cells in its copy (`make sample`); the doubled-L fault runs
`make check-netlist` only. The end-to-end doubled-L fault runs only with `--release`: it took 3.2
minutes in the release run of 05:13 UTC, nearly all of it `make caps` in its copy. The unseen
bench shares the project's cache, keyed by content, so in the copy every method 3 analysis came
from the cache and the row ran in 2 seconds; it caught the fault with unseen_cap 1.46 (AOI221xp5_R
A1 fall at 10 ps / 1 fF, written 0.4146 fF, method 3 0.3414 fF).

`make lib` prints the time of each cell it characterises, and its decks stay cached in
build/cache for the next run. All eighteen cells from a cache that held none of their decks took
27 minutes on six slots (`ledger-farad --jobs 6 lib --flavour all`, 2026-12-20 08:35 to 09:03
UTC, for part of that time beside a CI run on two other cores). With methods 1 and 2 added, the
same command took 32 minutes (11:41 to 12:13 UTC). In that run every deck ran again but those of
NAND2xp33_R and INVx1_R and the driver's capacitor curves, which the cache held, and the
committed Liberty files came out byte-identical.

With this version's methods 1 and 2, `make lib JOBS=7` took 23.8 minutes on seven slots
(2026-12-20 18:17 to 18:41 UTC). The cache then held the tables and method 3 of NAND2xp33,
INVx1, AOI221xp5, XNOR2xp5 and MAJIxp5 in R, and every other deck ran. The committed Liberty files
came out byte-identical again.

Method 3's grid now holds the first and last load of the tables, 20 points a state against 12.
`ledger-farad --jobs 8 lib`, one process per flavour on eight shared slots, made all eighteen
cells from an empty cache in 31.5 minutes (2026-12-21 18:52 to 19:24 UTC), for 24 of them beside
the unseen bench. AOI221xp5 took 18 minutes in each flavour. Every table and methods 1 and 2 came
out equal to the committed ones. Before CI ran, the unseen bench was estimated by its count of pin
analyses: with the eleven written cells it holds 362 state decks of 23 points (20 on the grid and
3 unseen), 8,326 analyses, against 546 decks of 15 points, 8,190 analyses, with the thirteen cells
written before, so it was expected to take about as long as before.
