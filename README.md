# reflop

reflop characterises sky130_fd_sc_hd sequential cells in ngspice and writes Liberty for them. The aim is to predict Liberty for resized variants of the flops, latches and the clock gate without simulating each one. This release characterises the unmodified sky130_fd_sc_hd__dfxtp_1 and sky130_fd_sc_hd__inv_2 at tt_025C_1v80 directly: delay and transition tables, pin capacitance, leakage in every state and internal energy. The rest of the flow (more cells, variants, models, prediction) is listed in `signoff/pending`.

## Running it

On a fresh machine, from the repository root:

    make demo     # extracts dfxtp_1, characterises it, writes its Liberty
    make check    # the test command: virtual environment, pytest, the flow, signoff

`make demo` leaves the Liberty in `build/lib/characterised/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.lib` and the netlist that was simulated in `build/netlists/tt_025C_1v80/`. The same can be run as

    .venv/bin/reflop characterise --cells dfxtp_1 --corner tt_025C_1v80

`reflop report --cells dfxtp_1 --out reports/tt_025C_1v80/characterised.md` writes a short report of the stored results and of the last `signoff run`: grid sizes, the points added to the grid and why, pin capacitances, job counts and the kit median. It fails when signoff's `build/signoff/characterised/report.json` is missing, lacks a section it reads, or judged a Liberty other than the one now on disk. `--no-signoff` writes the report without it and says so.

Results of every ngspice job are cached under `build/cache/` by a hash of the deck, the bytes of every file it includes and the ngspice version, so a second run only rereads them. A deck that fails (an ngspice error, a missing or non-finite measure) is cached as failed with its reason, and its deck and log are kept in `build/failed/KEY/`. An ngspice process killed by a signal says nothing about its deck, so it is run again (twice at most) and never cached. `make clean` removes `build/`.

`reflop characterise --no-refine` keeps the kit grid. Its Liberty goes to `build/lib/unchecked/` with an UNCHECKED line at its head, because the between-points check was not made, and any checked Liberty of the same cell is removed so that signoff cannot read a stale one.

## Tools it needs

| Tool | Used for |
|---|---|
| Python 3.11 | the package; `make` builds `.venv` from `pyproject.toml` and `constraints.txt` |
| ngspice | every measurement (sky130 models from `$PDK_ROOT/sky130A/libs.tech/combined`) |
| magic | extraction of the kit layout, with the kit's magicrc |
| `signoff` | the project's sign-off: OpenSTA and Yosys reading, fresh ngspice runs of the tables, the kit median |

Sign-off is `signoff run signoff/characterised.toml`, and `make check` runs it whole. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which `make check` prints first. The specification's part of the configuration (`signoff/*.limits.toml`) is a locked copy and is never edited here.

numpy 2.5 needs Python 3.12, so numpy is pinned to 2.4.6 and scipy to 1.17.1, the newest served for Python 3.11.

## How a cell is characterised

The kit layout is extracted with Magic (capacitance only, flattened, in the kit netlist's port order) into `build/extracted/`. Every deck and `signoff` simulate that same netlist.

The arcs, their `timing_type` and `timing_sense`, the pin functions and the `ff` group come from the structure of the kit cell's Liberty, and the grid from its index. No value of a kit table is read. For CLK to Q, one transient stores Q = 0 with a short clock pulse, then takes Q up on one measured CLK edge and down on the next. The driver is a straight ramp whose 20 to 80% time is the index slew times `slew_derate_from_library`. Thresholds come from the kit header. Q must sit within 1% of its rail before each edge and at the end, otherwise the job fails.

The largest time step of each transient is a tenth of the smaller of the input slew and the output transition. A point whose measured transition asks for a finer step than the one it ran with is run again at 0.9 of what that transition allows, twice at most, and the characterisation fails if the rule is still not met. At the slowest corner of the grid the rule is not yet enough (`reflop:step_rule:far_corner` in `signoff/pending`). The likely cause, not yet measured, is internal clock edges much faster than the pin edges there. Wherever linear interpolation between grid points is off by more than a quarter of the bound (5% or 2 ps) at a midpoint or a cell centre, the midpoint is added to the grid and simulated, for up to four rounds. A grid that still misses after the fourth round is written for inspection to `build/lib/unchecked/`, and `reflop characterise` exits non-zero.

Input capacitance is the charge drawn from an ideal ramp (at the 0.0531329 ns index slew) over the swing, in every state where the pin moves without moving Q. The largest value over those states is written.

Leakage is measured in every state of the inputs and the stored value (eight on dfxtp_1, two on inv_2). One transient stores the state through the cell's own pins, a clock pulse first and then the final input levels, and holds it for 1 ms. Leakage power is the supply voltage times the mean current drawn from the power and n-well supplies between 0.5 and 1 ms. A window a few ns after the last edge does not work, because floating stack nodes charge through pA of leakage for hundreds of microseconds. The deck integrates with Gear, because trapezoidal ringing leaves tens of pA in a mean supply current. The job fails when the two halves of the window differ by more than 1%, when the supply and ground currents differ by more than 2%, when an output is more than 1% of the supply off the level that the state gives it, or when a storage loop is unresolved. A storage loop is a pair of internal nets that drive each other, found on the netlist graph. The loop nearest the output must also follow the stored value from state to state.

Internal energy is the energy drawn from the supplies over a window, less the leakage over the window and, when the output rises, the load's C V^2. It is measured on the grids of the kit cell's `internal_power` tables. An input pin's energy is its toggle in every state that leaves the outputs still, with the mean over those states written. On dfxtp_1 this makes the CLK rise and fall with Q held. An arc's energy is the whole event of the edge that switches the output, clock edge included, because that is the figure that signoff compares. Note that OpenSTA adds CLK's own energy on every clock edge as well, so its power report counts the rising clock edge twice on a cycle where Q switches. With the dfxtp_1 Liberty written at b7bfb04, at 100 MHz and with D toggling every cycle, OpenSTA's `report_power` gave 82.0 fJ of internal energy a cycle, where the edges measured here add up to about 72 fJ.

The decks set `gmin=1e-15`, and so does `[spice] options` in the signoff configuration, so that both simulate the same circuit. Leakage depends on it. signoff's run on the extracted dfxtp_1 gave 61.8 pW at ngspice's default gmin and 18.35 pW at 1e-15 for CLK&D&Q, against 8.04 pW in the kit's table.

`area` in the written Liberty is the sum of W times L over the devices, in um^2, not the layout footprint. Resized variants have no layout, so the gate area is the only area that the kit cell and its variants share.

## Layout of the repository

| Folder | Holds |
|---|---|
| `reflop/kit/` | kit paths and the Magic extraction script |
| `reflop/liberty/` | the kit Liberty reader, boolean expressions, the Liberty writer |
| `reflop/netlist/` | the SPICE subcircuit reader and writer, and the netlist graph (storage loops, clock nets) |
| `reflop/decks/` | SPICE deck templates (`arcs.sp`, `pin_cap.sp`, `leakage.sp`, `energy.sp`) |
| `reflop/characterise/` | the bench, stored states, stimulus, the job runner and cache, arcs, pin capacitance, leakage, energy, grid refinement, the stored results and the report |
| `signoff/` | the signoff configuration, its locked limits and `pending` |
| `tests/` | pytest; `tests/cases/` holds inputs written here |
| `doc/` | the design review table |
| `reports/` | short reports of runs, written by `reflop report` from the results under `build/` |

Errors of our own derive from `ReflopError` (`reflop/errors.py`), and the command line prints them as one line and exits 1. Any other exception is a bug and keeps its traceback.

## Adding to it

A new cell needs no code when its kit Liberty uses arc types, state groups and functions that are built already. Add it to `CELLS` in the `Makefile` and to `cells` in `signoff/characterised.toml`, run `make demo`, then `signoff run signoff/characterised.toml`. A cell with a new `timing_type` or state group is refused by name in `stimulus.plan_arc` until its stimulus is written there. Input levels that store a value through the clock, and the check that clear and preset stay inactive, are in `characterise/states.py`, so a new deck takes its preamble from there.

A new deck is a template in `reflop/decks/` with `{{field}}` slots, filled by `decks.render`. Its `.control` block echoes each figure as `@reflop NAME VALUE`, and the Python side builds a `runner.Job` with the list of names it expects, so a missing or non-finite figure fails the job. The figure then goes into a field of `Characterisation` in `characterise/results.py`, which is the only code that reads or writes the stored JSON, and from there into `liberty/writer.py`. Every new kind of figure needs a test against a hand calculation or a second simulation at one point.

A new command is a `command_NAME` function and a subparser in `reflop/cli.py`. It reads what earlier steps stored through `results.load`, and raises a `ReflopError` subclass for anything the user can fix.
