# reflop

reflop characterises sky130_fd_sc_hd sequential cells in ngspice and writes Liberty for them. The aim is to predict Liberty for resized variants of the flops, latches and the clock gate without simulating each one. This release characterises seven unmodified cells at tt_025C_1v80 directly: the flops dfxtp_1, dfrtp_4 (asynchronous reset), sdfxtp_2 (scan) and edfxtp_1 (enable), the latch dlxtp_1, the clock gate dlclkp_2, and inv_2, which the ring check will need. Each gets delay and transition tables for every arc of the kit cell, pin capacitance, leakage in every state and internal energy. The rest of the flow (variants, models, prediction) is listed in `signoff/pending`.

## Running it

On a fresh machine, from the repository root:

    make demo     # extracts the seven cells, characterises them, writes their Liberty
    make mapping  # maps a divide-by-8 counter onto the written dfrtp_4 and dlclkp_2, times it in OpenSTA
    make check    # the test command: virtual environment, pytest, the flow, mapping, signoff

`make demo` leaves one Liberty file per cell in `build/lib/characterised/tt_025C_1v80/` (for example `sky130_fd_sc_hd__dfrtp_4.lib`) and the netlists that were simulated in `build/netlists/tt_025C_1v80/`. One cell can be run as

    .venv/bin/reflop characterise --cells dfrtp_4 --corner tt_025C_1v80

`reflop report --cells dfxtp_1,dfrtp_4 --out reports/tt_025C_1v80/characterised.md` writes a short report of the stored results and of the last `signoff run`: grid sizes, the points added to the grid and why, the worst share of the bound in each arc's quarter-step check, pin capacitances, the side states screened, job and transient counts and the kit median. It fails when signoff's `build/signoff/characterised/report.json` is missing, lacks a section it reads, or judged a Liberty other than the one now on disk. `--no-signoff` writes the report without it and says so.

Results of every ngspice job are cached under `build/cache/` by a hash of the deck, the bytes of every file it includes and the ngspice version, so a second run only rereads them. A deck that fails (an ngspice error, a missing or non-finite measure) is cached as failed with its reason, and its deck and log are kept in `build/failed/KEY/`. An ngspice process killed by a signal says nothing about its deck, so it is run again (twice at most) and never cached. `make clean` removes `build/`.

`reflop characterise --no-refine` keeps the kit grid. Its Liberty goes to `build/lib/unchecked/` with an UNCHECKED line at its head, because the between-points check was not made, and any checked Liberty of the same cell is removed so that signoff cannot read a stale one.

## Tools it needs

| Tool | Used for |
|---|---|
| Python 3.11 | the package; `make` builds `.venv` from `pyproject.toml` and `constraints.txt` |
| ngspice | every measurement (sky130 models from `$PDK_ROOT/sky130A/libs.tech/combined`) |
| magic | extraction of the kit layout, with the kit's magicrc |
| yosys, sta | `reflop map`: the counter mapped onto the written cells, proved against its RTL, timed with SDF written and read back |
| `signoff` | the project's sign-off: OpenSTA and Yosys reading, fresh ngspice runs of the tables, the kit median |

Sign-off is `signoff run signoff/characterised.toml`, and `make check` runs it whole. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which `make check` prints first. The specification's part of the configuration (`signoff/*.limits.toml`) is a locked copy and is never edited here.

numpy 2.5 needs Python 3.12, so numpy is pinned to 2.4.6 and scipy to 1.17.1, the newest served for Python 3.11.

## How a cell is characterised

The kit layout is extracted with Magic (capacitance only, flattened, in the kit netlist's port order) into `build/extracted/`. Every deck and `signoff` simulate that same netlist.

Each deck includes the corner's section of the kit's `libs.tech/combined/sky130.lib.spice` through a file that reflop writes to `build/spice/sky130_SECTION.spice`. It names the same kit files, less the legacy discrete models of `corners/all.spice` and the corner's `legacy`, `nonfet` and `rf` files, which hold no device of a standard cell. ngspice read the whole section in about 9.4 s and this one in about 0.3 s (a deck of one resistor timed on this machine before 64179af), and a dfxtp_1 arc point measures the same through both (`tests/test_models.py`). A netlist device that the kept files do not define fails the run. Each run folder also gets the kit's `.spiceinit` lines for sky130, which signoff's decks use too.

The arcs, their `timing_type`, `timing_sense` and `when`, the pin functions and the `ff`, `latch` or `statetable` group come from the structure of the kit cell's Liberty, and the grid from its index. No value of a kit table is read. The stimulus follows the arc:

| timing_type | Cells | One transient |
|---|---|---|
| rising_edge | the four flops (CLK to Q), dlxtp_1 (GATE to Q) | a clock pulse stores Q = 0, then the data takes the side state and Q goes up on one measured clock edge and down on the next |
| combinational | dlxtp_1 (D to Q, GATE held high), dlclkp_2 (CLK to GCLK, GATE held high), inv_2 | the related pin goes one way at ta and back at tb |
| clear | dfrtp_4 (RESET_B to Q) | a clock pulse stores Q = 1, the clock then takes its side level and the data follow, and RESET_B falls at tb; only cell_fall and fall_transition are measured |

The driver is a straight ramp whose 20 to 80% time is the index slew times `slew_derate_from_library`. Thresholds come from the kit header. The output must sit within 1% of its rail before each edge and at the end, otherwise the job fails. The clock pulse that stores a value is 0.8 ns wide, because edfxtp_1 kept the value of its operating point after a 0.3 ns pulse (its leakage job before f89ab61).

A side state is a level of every input other than the related pin that lets the arc happen, and where the kit gives no `when`, the table must hold the slowest of them. sdfxtp_2 has four per edge, and dfrtp_4's clear arc four (CLK and D). Every side state is run at two grid points (the third slew at the lightest load, and the grid's middle) and at the four corners of the grid. For each edge the side state that falls least short of the slowest at any of those six points, as a share of the bound, is run on the grid. Another side state that is slower than it somewhere by more than a quarter of the bound gets its own grid as well. With interpolation's quarter of the bound and the step's tenth, a table then stays within 0.6 of the bound of the slowest side state. The table then takes, point by point, the largest delay over the side states that ran, and the transitions of the chosen one. A transition taken from whichever side state is slower would jump where two of them trade places, and the largest transition would bend there: dfrtp_4's clear arc falls in 65 ps with CLK high against 95 ps with CLK low at a 1.5 ns slew, while the two delays lie within 2 ps (`arcs.measure` of each side state alone, before 6dae230). signoff accepts a transition anywhere within the range of the side states.

The largest time step of each transient is a tenth of the smaller of the input slew and the output transition, and at most a third of the fastest internal edge. That edge is measured in the same transient on every internal net that drives a gate (the clock nets, the storage nodes and the logic between them, but not the series nodes inside a stack). It is the 20 to 80% time of a ramp at the net's steepest slope after each measured edge. The window after the first edge ends two steps before the clock's 10 ps release, because that edge kicks the clock nets by 0.15 V through their coupling. A point's first step comes from the edges measured around it: the grid's corners run first at a low guess, then every other point starts at 0.9 of what its neighbours' edges allow. A point whose measured edges ask for a finer step than the one it ran with is run again at 0.9 of what they allow, twice at most, and the characterisation fails if the rule is still not met. The settling time after each edge grows with the load over the width of the devices that drive the output, so a x4 output gets a quarter of the time a x1 output needs.

The internal edge matters at the slow corners. There the storage nodes next to the output switch in about 50 ps while the output takes 600 ps or more, so the pin edges alone allowed a step of about 60 ps. The table below is dfxtp_1's CLK to Q at 1.5 ns and 162 fF, where Q falls on the clock edge at tb, with the step that the pin edges allowed halved four times (one-point decks of `arcs.arc_deck` at 1f70399, with the internal nets written out by `wrdata`). The error of the delay builds up along the slave latch, from a_891_413# to a_1059_315# (which drives Q's inverter), while the clock nets a_27_47# and a_193_47# cross their midpoint within 2 ps of the finest run.

| Step (ps) | cell_fall (ps) | Off the 3.9 ps run, share of the bound | a_891_413# fall (ps) | a_1059_315# rise (ps) | a_193_47# rise (ps) | Q fall (ps) |
|---|---|---|---|---|---|---|
| 62.5 | 1047.28 | 0.277 | 96.8 | 78.8 | 120.6 | 693.1 |
| 31.2 | 1034.31 | 0.026 | 80.1 | 64.9 | 112.4 | 692.5 |
| 15.6 | 1033.59 | 0.012 | 72.8 | 60.3 | 109.5 | 692.2 |
| 7.8 | 1033.11 | 0.002 | 71.0 | 60.0 | 108.4 | 692.1 |
| 3.9 | 1032.99 | 0 | 70.7 | 59.7 | 108.3 | 692.1 |

The edges are 20 to 80% times after tb. At the slowest corner of every arc of the six sequential cells the fastest internal edge is 46 to 73 ps. Against a run at a 3 ps step, a tenth of the output transition left the worst table of each side state 0.03 to 0.24 of the bound off, and a third of the internal edge 0.003 to 0.013 (one-point runs of every side state at d3feccd).

Every side state that runs on the grid is run once more at the four corners of the grid at a quarter of the step that it used there. These runs share the pool of the grid's first pass. The characterisation fails where a table's value differs by more than a tenth of the bound from the quarter-step run, and the error names the arc, the corner, the table and both figures. The figures of the check are stored with the arc's tables, and `reflop characterise` and `reflop report` print the worst share of each arc.

Wherever linear interpolation between grid points is off by more than a quarter of the bound (5% or 2 ps) at a midpoint or a cell centre, the midpoint is added to the grid and simulated, for up to four rounds. A grid that still misses after the fourth round is written for inspection to `build/lib/unchecked/`, and `reflop characterise` exits non-zero.

Input capacitance is the charge drawn from an ideal ramp (at the 0.0531329 ns index slew) over the swing, in every state where the pin moves without moving an output or the stored value. That includes states with the reset asserted (dfrtp_4) and the latch closed (dlxtp_1's D with GATE low, dlclkp_2's GATE with CLK high). The largest value over those states is written. After the preamble the clock takes its level first and the other pins follow 0.3 ns later, so that a clock ending at its active level stores the preamble's value again. The job fails when an output moves by more than 5% of the supply or sits off the level of the stored state.

Leakage is measured in every state of the inputs and the stored value that the cell can hold, as the kit lists them: 8 on dfxtp_1, 12 on dfrtp_4 (with the reset asserted only Q = 0), 32 on sdfxtp_2, 16 on edfxtp_1, 6 on dlxtp_1 (with GATE high Q follows D), 6 on dlclkp_2 (with CLK low M0 follows GATE) and 2 on inv_2. One transient stores the state through the cell's own pins, a clock pulse first and then the final input levels, and holds it for 1 ms. Leakage power is the supply voltage times the mean current drawn from the power and n-well supplies between 0.5 and 1 ms. A window a few ns after the last edge does not work, because floating stack nodes charge through pA of leakage for hundreds of microseconds. The deck integrates with Gear, because trapezoidal ringing leaves tens of pA in a mean supply current. The job fails when the two halves of the window differ by more than 1%, when the supply and ground currents differ by more than 2%, when an output is more than 1% of the supply off the level that the state gives it, or when a storage loop is unresolved. A storage loop is a pair of internal nets that drive each other, found on the netlist graph. The loop nearest the output must also follow the stored value from state to state.

Internal energy is the energy drawn from the supplies over a window, less the leakage over the window and, when the output rises, the load's C V^2. It is measured on the grids of the kit cell's `internal_power` tables. An input pin's toggle runs at a tenth of the slower of the cell's fastest output transition and a tenth of the pin's own slew, because a slow input ramp switches nothing inside the cell fast. At 1.5 ns a run at a quarter of that step agrees within a tenth of the bound (`tests/test_energy.py`). An input pin's energy is its toggle in every state that leaves the outputs still, with clear and preset released, and the mean over those states is written. On dfxtp_1 this makes the CLK rise and fall with Q held. The reset pin's own toggle is taken with Q cleared. In reset, dfrtp_4's clock drives its master against the cleared slave and draws about twice the energy of a normal edge (36.6 against 17.5 fJ at 10 ps, `energy.pin_energy` per state before 6dae230), so a mean that took those states in would describe no clock in use. An arc's energy is the whole event of the edge that switches the output, clock edge included, because that is the figure that signoff compares. Note that OpenSTA adds CLK's own energy on every clock edge as well, so its power report counts the rising clock edge twice on a cycle where Q switches. With the dfxtp_1 Liberty written at b7bfb04, at 100 MHz and with D toggling every cycle, OpenSTA's `report_power` gave 82.0 fJ of internal energy a cycle, where the edges measured here add up to about 72 fJ.

The decks set `gmin=1e-15`, and so does `[spice] options` in the signoff configuration, so that both simulate the same circuit. Leakage depends on it. signoff's run on the extracted dfxtp_1 gave 61.8 pW at ngspice's default gmin and 18.35 pW at 1e-15 for CLK&D&Q, against 8.04 pW in the kit's table.

`area` in the written Liberty is the sum of W times L over the devices, in um^2, not the layout footprint. Resized variants have no layout, so the gate area is the only area that the kit cell and its variants share.

## Mapping a design

`reflop map` (in `make check` after the flow) takes a divide-by-8 counter with an asynchronous reset and an enable (`reflop/mapping/counter.v`). Yosys's `clockgate -liberty` turns the enable into the written dlclkp_2 on the clock, `dfflibmap -liberty` maps the three flops onto the written dfrtp_4, and `abc -liberty` maps the logic onto the kit's combinational cells. The mapped netlist is proved equivalent to the RTL with `equiv_make`, `equiv_induct` and `equiv_status -assert`, after `clk2fflogic` on both sides, so the gated clock is compared as logic. OpenSTA then reads the written and the kit Liberty, reports the worst path, writes SDF and reads it back. Any warning or error line in either log fails the step, and so does a written cell that was not instantiated or was linked from another library.

OpenSTA links an instance of a cell held by two libraries to the first library read but times it from the last one read. The kit Liberty is therefore given to it without the written cells, as a copy made at run time outside the project and removed afterwards. The written cells carry no setup or hold arcs yet (`reflop:constraints`), so OpenSTA has no timing check on the counter and the SDF has none to annotate, and the step says so. The other written libraries are not mapped yet (`reflop:mapping`).

## Layout of the repository

| Folder | Holds |
|---|---|
| `reflop/kit/` | kit paths, the Magic extraction script and the trimmed model section |
| `reflop/mapping/` | the counter RTL, the Yosys and OpenSTA scripts, and `reflop map` |
| `reflop/liberty/` | the kit Liberty reader, boolean expressions, the Liberty writer, and the check of a written cell's structure against the kit's |
| `reflop/netlist/` | the SPICE subcircuit reader and writer, and the netlist graph (storage loops, clock nets) |
| `reflop/decks/` | SPICE deck templates (`arcs.sp`, `pin_cap.sp`, `leakage.sp`, `energy.sp`) |
| `reflop/characterise/` | the bench, stored states, stimulus, the job runner and cache, arcs, pin capacitance, leakage, energy, grid refinement, the stored results and the report |
| `signoff/` | the signoff configuration, its locked limits and `pending` |
| `tests/` | pytest; `tests/cases/` holds inputs written here |
| `doc/` | the design review table |
| `reports/` | short reports of runs, written by `reflop report` from the results under `build/` |

Errors of our own derive from `ReflopError` (`reflop/errors.py`), and the command line prints them as one line and exits 1. Any other exception is a bug and keeps its traceback.

## Adding to it

A new cell needs no code when its kit Liberty uses arc types, state groups and functions that are built already. Add it to `CELLS` in the `Makefile` and to `cells` in `signoff/characterised.toml`, run `make demo`, then `signoff run signoff/characterised.toml`. A cell with a new `timing_type` or state group is refused by name in `stimulus.candidates` until its side states and stimulus are written there (the table `KINDS`). The storage of a cell (the ff, latch or statetable, its clock and the level at which it takes a value), the values that clear, preset, an open latch or a statetable row force, and the input levels that store a value through the clock are in `characterise/states.py`, so a new deck takes its preamble from there. After a Liberty file is written, it is read back and its arcs, senses, pins, state groups and leakage states are compared with the kit cell's (`liberty/structure.py`). A difference deletes the file and fails the run. Setup, hold, recovery, removal and pulse-width arcs are not characterised yet and are printed as not compared.

A new deck is a template in `reflop/decks/` with `{{field}}` slots, filled by `decks.render`. Its `.control` block echoes each figure as `@reflop NAME VALUE`, and the Python side builds a `runner.Job` with the list of names it expects, so a missing or non-finite figure fails the job. The figure then goes into a field of `Characterisation` in `characterise/results.py`, which is the only code that reads or writes the stored JSON, and from there into `liberty/writer.py`. Every new kind of figure needs a test against a hand calculation or a second simulation at one point.

A new command is a `command_NAME` function and a subparser in `reflop/cli.py`. It reads what earlier steps stored through `results.load`, and raises a `ReflopError` subclass for anything the user can fix.
