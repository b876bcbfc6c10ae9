# reflop

reflop characterises sky130_fd_sc_hd sequential cells in ngspice and writes Liberty for them. The aim is to predict Liberty for resized variants of the flops, latches and the clock gate without simulating each one. This release characterises seven unmodified cells at tt_025C_1v80 directly: the flops dfxtp_1, dfrtp_4 (asynchronous reset), sdfxtp_2 (scan) and edfxtp_1 (enable), the latch dlxtp_1, the clock gate dlclkp_2, and inv_2, which the ring check will need. Each gets delay and transition tables for every arc of the kit cell, pin capacitance, leakage in every state and internal energy. `reflop sweep` draws sizing variants of the six sequential cells and characterises them on a training grid with their five labels. `reflop split`, `reflop fit` and `reflop evaluate` fit scikit-learn regressors on graph features of the variant netlists and check them on held-out variants. `reflop predict` writes Liberty for a variant that was never simulated, and the CI sample's predicted variants are signed off. What is not built yet is listed in `signoff/pending`.

## Running it

On a fresh machine, from the repository root:

    make demo        # characterises the CI sample afresh and writes the Liberty of all seven cells
    make sweep       # the CI sample's sweep: dfxtp_1 and 15 variants
    make model       # split, fit and evaluate the sizing split of that sweep (the unseen-points gate)
    make predict     # Liberty of that split's held-out variants, predicted from the model, for signoff
    make anchored    # the same variants with two anchors of each arc run on them
    make ring        # the ring and chain checks, ngspice against OpenSTA (the timed-paths gate)
    make mapping     # maps six small designs onto the written flops, latch, clock gate and inverter, times them in OpenSTA
    make check       # the test command: virtual environment, pytest, the flow, the sweep, the model, the predicted and anchored variants, the ring and chains, the tests that read their results, mapping, signoff of the characterised, predicted and anchored libraries
    make full-check  # outside CI: every cell afresh, kept for CI, the six cells' sweep and its three splits, and two variants by the full method

`signoff run signoff/characterised.toml` is the project's sign-off tool and a tool the project needs. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.

CI characterises a fixed sample of four cells afresh (dfxtp_1, dlxtp_1, dlclkp_2, inv_2), the cells that its own later checks build on. dfrtp_4, sdfxtp_2 and edfxtp_1 take about three quarters of the seven cells' ngspice time, so `make full-check` characterises them and keeps their stored results in `tests/cases/characterised/tt_025C_1v80/` with `provenance.json`. That file holds five digests (SHA-256):

| Digest | Covers |
|---|---|
| `sources` | every module that `characterise/cell.py` imports, directly or through others, and the deck templates (`stored.SOURCES`; a test checks the list against the imports) |
| `models` | the device-model files that the decks include for the corner's section, in the order ngspice reads them |
| `liberty` | the kit Liberty of the corner, which gives the thresholds, the slew derate, the index and the arcs |
| `ngspice` | the version that ran the decks |
| `netlists` | each cell's extracted netlist |

A characterisation records the first three when it runs, and `reflop keep` refuses results made under any other. `make demo` writes their Liberty from the kept results only while all five match today's, and otherwise fails, names the one that changed and asks for `make full-check`. The Liberty writer, the reports and the sweep are not among the sources, because they do not decide a stored result. CI then maps and signs off all seven libraries and runs every test that reads the flow's results. A change to the characteriser therefore needs `make full-check` and a commit of what it keeps.

`make demo` leaves one Liberty file per cell in `build/lib/characterised/tt_025C_1v80/` (for example `sky130_fd_sc_hd__dfrtp_4.lib`) and the netlists that were simulated in `build/netlists/tt_025C_1v80/`. One cell can be run as

    .venv/bin/reflop characterise --cells dfrtp_4 --corner tt_025C_1v80

`reflop report --cells dfxtp_1,dfrtp_4 --out reports/tt_025C_1v80/characterised.md` writes a short report of the stored results and of the last `signoff run`: grid sizes, the points added to the grid and why, the worst share of the bound in each arc's quarter-step check, pin capacitances, the side states screened, the ngspice work of each deck kind and the kit median. It fails when signoff's `build/signoff/characterised/report.json` is missing, lacks a section it reads, or judged a Liberty other than the one now on disk. `--no-signoff` writes the report without it and says so.

Results of every ngspice job are cached under `build/cache/` by a hash of the deck, the bytes of every file it includes and the ngspice version, so a second run only rereads them. A deck that fails (an ngspice error, a missing or non-finite measure) is cached as failed with its reason, and its deck and log are kept in `build/failed/KEY/`. An ngspice process killed by a signal, or one that ran short of memory, disk or another resource of the machine (ngspice's `can't allocate` and `out of memory` messages, or a launch that fails), says nothing about its deck. It is run again (twice at most) and never cached, and the run fails if it still does not finish.

An ngspice error is run again with tighter gmin stepping (`gminsteps` 50, then 200), except a transient whose time step collapses ("Timestep too small"), which gmin does not cure. Such a deck is run once more with the step and the largest step of every transient halved, and if it stops again, with gear integration at the halved step as well. The cache keeps which fallback a job needed, the characterisation prints it, and the stored results list each such job with its points under `ngspice.fallbacks`. A deck that still fails fails its cell, and nothing is defaulted. The kit's dfxtp_4 is the case we know of. It stops on the D source's branch at one point of its CLK to Q grid. `make clean` removes `build/`.

The flow prints, at the end of `make demo`, the ngspice work of each cell by deck kind (side-state screens, grid, refinement probes, quarter-step check, pins, leakage, energy), and the report gives the same table. The quarter-step runs share the pool of the grid's first pass, so their wall time is counted with the grid's. CPU seconds are the user and system time of each ngspice process, read from the operating system when the process is reaped, and they are the cost of a part. Wall seconds are the time spent on a kind, and they grow when jobs share cores.

`reflop characterise --no-refine` keeps the kit grid. Its Liberty goes to `build/lib/unchecked/` with an UNCHECKED line at its head, because the between-points check was not made, and any checked Liberty of the same cell is removed so that signoff cannot read a stale one.

## Tools it needs

| Tool | Used for |
|---|---|
| Python 3.11 | the package; `make` builds `.venv` from `pyproject.toml` and `constraints.txt` |
| ngspice | every measurement (sky130 models from `$PDK_ROOT/sky130A/libs.tech/combined`) |
| magic | extraction of the kit layout, with the kit's magicrc |
| yosys, sta | `reflop map`: six small designs mapped onto the written cells, proved against their RTL, timed with SDF written and read back |
| `signoff` | the project's sign-off: OpenSTA and Yosys reading, fresh ngspice runs of the tables, the kit median |

Sign-off is `signoff run signoff/characterised.toml`, and `make check` runs it whole. `make variants` characterises two variants by the full method (dfxtp_1 with clkbuf=1.6 and slave=1.5, and dfrtp_4 with clkbuf=1.4 and slave=0.8, which builds s100) and signs them off with `signoff run signoff/variants.toml`, on their own netlists and with the same locked limits. signoff passed both in the run that `reports/tt_025C_1v80/sweep.md` names. Having no kit twin, they are not compared with the kit's tables. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which `make check` prints first. The specification's part of the configuration (`signoff/*.limits.toml`) is a locked copy and is never edited here.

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

Internal energy is the energy drawn from the supplies over a window, less the leakage over the window and, when the output rises, the load's C V^2. It is measured on the grids of the kit cell's `internal_power` tables. An input pin's toggle runs at a tenth of the slower of the cell's fastest output transition and a tenth of the pin's own slew, because a slow input ramp switches nothing inside the cell fast. At 1.5 ns a run at a quarter of that step agrees within a tenth of the bound (`tests/test_energy.py`). An input pin's energy is measured as its toggle in every state that leaves the outputs still, with clear and preset released. On dfxtp_1 this makes the CLK rise and fall with Q held. The reset pin's own toggle is taken with Q cleared. In reset, dfrtp_4's clock drives its master against the cleared slave and draws about twice the energy of a normal edge (36.6 against 17.5 fJ at 10 ps, `energy.pin_energy` per state before 6dae230), so a mean that took those states in would describe no clock in use. An arc's energy is measured as the whole event of the edge that switches the output, clock edge included. Its step follows the arc's own step rule but is held to 25 ps. At 1.5 ns and 162 fF the output takes about a nanosecond while the storage nodes switch in tens of picoseconds, and the rule's step of about 100 ps put a dfxtp_1 variant's CLK to Q energy 2.9 fJ high on the rise and 3.2 fJ low on the fall. At 25 ps it came within 0.08 fJ of a run at 12.5 ps (one-point runs of `energy.measure_energy` on dfxtp_1__c225_m139_s105_o075 at 3c711a8, steps of 1, 1/2, 1/4 and 1/8 of the rule's).

The Liberty holds these events in the form that OpenSTA adds up. OpenSTA charges an input pin's own table on every move of the pin and an arc's table on every move of its output, so an arc that held the whole event would count the related pin's own share twice. An arc is therefore written less its related pin's own table at the same slew, on the edge of the pin that moves the output. Both edges of a flop's CLK to Q lose the CLK rise, and dlxtp_1's GATE to Q loses the GATE rise. dlxtp_1's D to Q and dlclkp_2's CLK to GCLK are positive unate, so the output's rise loses the pin's rise and its fall the pin's fall. dfrtp_4's clear arc loses the RESET_B fall. inv_2's A has no table of its own, and its arc keeps the whole event.

A flop's data pin is written as the mean over the states in which its master follows it, that is with the clock low and where the pin decides what the next clock edge stores. Each change that the next edge stores flips the master once, at once when it is open or when the clock falls if it is not, and the clock's own table is measured without that flip. A mean over every quiet state would give a D that toggles once a cycle half a flip. Where the pin decides only at some levels of the other inputs, it gets a second table, with a `when` for the levels at which it does not decide, from the mean over those states. sdfxtp_2's D is written under `!SCE` (35.34 fJ rise plus fall at 10 ps) and under `SCE` (0.47 fJ), its SCD the other way round, and its SCE under `!D&SCD | D&!SCD` and `!D&!SCD | D&SCD`. edfxtp_1's D is written under `DE` and `!DE`, and its DE under `!D&Q | D&!Q` and `!D&!Q | D&Q`, where Q stands for the stored value. A single table would charge every move of a deselected D (scan shift, or an enable flop holding) with a master flip that never happens, 17 fJ a cycle too much on sdfxtp_2. dlxtp_1's latch moves Q whenever it follows D, so its D keeps the mean over its quiet states and the flip is in the GATE to Q arc. The clock and reset pins keep the mean over their states too. dlclkp_2's latch follows GATE only with CLK low, a state that the pin's toggle does not take because the latch moves there, so its GATE table (0.03 fJ at 10 ps) leaves out the latch's flip (`reflop:energy:dlclkp_2_gate` in `signoff/pending`). The stored results keep the measured events, and `reflop liberty` writes the Liberty from them.

The choice was made on dfxtp_1 over whole clock cycles at 100 MHz, with 53 ps slews, 0.5 fF on Q and Q toggling every cycle where D moves. ngspice gives the supply energy over eight cycles after two of start-up, less leakage and the load's C V^2, and OpenSTA's `report_power` the internal power times the period, each on four forms of the same measured events (`tests/test_cycle_energy.py` at 8dbf283, on the results of `make demo` at 587f315, fJ a cycle):

| Form of the tables | D moves 1 ns after the clock rises | D moves 1 ns after the clock falls | D held at 0 |
|---|---|---|---|
| ngspice, whole cycles | 80.36 | 78.67 | 41.85 |
| Whole event in the arc | 89.78 (+11.7%) | 89.78 (+14.1%) | 41.91 (+0.2%) |
| Arc less the clock's own energy, as in the kit's tables | 71.41 (-11.1%) | 71.41 (-9.2%) | 41.91 (+0.2%) |
| The clock's own table split by `when` on whether Q moves, nothing in the arc | 61.05 (-24.0%) | 61.05 (-22.4%) | 41.91 (+0.2%) |
| As written: arc less the clock's own energy, D from the states with the master open | 77.78 (-3.2%) | 77.78 (-1.1%) | 41.91 (+0.2%) |

The whole event counts the clock's rise twice whenever Q moves. Taking the clock's share out of the arc counts it once, but the mean over D's states is half a master flip short, because a D that moves while the clock is high flips the master when the clock falls. OpenSTA weighs a `when` by the probability of its condition, which it takes from the pins' duties as if they were independent. With D toggling every cycle, D and Q differ at every clock edge, yet the third form counts only half of those edges as moving Q. The written form is the only one within the bound of 5% or 2 fJ in all three cases. It would count a D that moves twice while the clock is high, which never flips the master, as two flips. These tests read the flow's own results and Liberty, so `make check` runs them after the flow (`make test-built`, pytest's `built` marker). The same test runs sdfxtp_2 with SCD and SCE low and edfxtp_1 with DE high, in the same three cases, and both with D moving after the clock rises while deselected (SCE high, or DE low), so that Q holds. The written form is within the bound in all of them (the same run):

| Cell | Case | Other inputs | ngspice fJ a cycle | report_power fJ a cycle |
|---|---|---|---|---|
| sdfxtp_2 | D moves 1 ns after the clock rises | SCD, SCE low | 87.48 | 85.47 (-2.3%) |
| sdfxtp_2 | D moves 1 ns after the clock falls | SCD, SCE low | 85.81 | 85.47 (-0.4%) |
| sdfxtp_2 | D held at 0 | SCD, SCE low | 42.07 | 42.13 (+0.1%) |
| sdfxtp_2 | D moves, deselected | SCD low, SCE high | 42.08 | 42.36 (+0.7%) |
| edfxtp_1 | D moves 1 ns after the clock rises | DE high | 97.64 | 96.03 (-1.7%) |
| edfxtp_1 | D moves 1 ns after the clock falls | DE high | 95.48 | 96.03 (+0.6%) |
| edfxtp_1 | D held at 0 | DE high | 48.42 | 48.27 (-0.3%) |
| edfxtp_1 | D moves, deselected | DE low | 48.41 | 48.55 (+0.3%) |

A cycle in which Q rises and one in which it falls are also compared apart, at 61.8 fF on dfxtp_1, with the sum of the clock's rise and fall, the arc's edge and the opposite move of D from the written tables. There the load takes 200 fJ on each rise of Q, so its C V^2 taken off the wrong edge would be far outside the bound. With D moving after the clock falls both cycles are within the bound. With D moving after the clock rises the cycle in which Q rises draws 5.2 fJ (6%) more than the tables give, at 0.5 fF as at 61.8 fF (84.03 against 78.83 fJ at 61.8 fF, a one-off run of `power.measure_cycles` against the written tables at 8c5168d, on the results of 1f70399), while the pair of cycles is within the bound. A D that moves while the clock is high flips the master on the clock's fall, which costs more than a flip while the master is open. That case is a listed miss (`reflop:energy:data_after_clock_rise`).

signoff's energy items compare each pin's rise plus fall energy with its own ngspice runs, within a factor of 1.35, and take one `when` of a pin with two. In `signoff run signoff/characterised.toml` on the Liberty that `make demo` wrote at 587f315 every energy item passed. The output items pass, although signoff's figure is the whole event (dfxtp_1's Q gives 41.45 fJ in the Liberty against 78.34 fJ at 10 ps and 0.5 fF). On dfxtp_1 the largest of signoff's D runs, 30.89 fJ, agrees with the written 30.67 fJ. On sdfxtp_2 signoff judged D under `SCE` (0.47 fJ written, 0.72 fJ in its run), so the table under `!SCE` is checked only by the cycle tests.

The decks set `gmin=1e-15`, and so does `[spice] options` in the signoff configuration, so that both simulate the same circuit. Leakage depends on it. signoff's run on the extracted dfxtp_1 gave 61.8 pW at ngspice's default gmin and 18.35 pW at 1e-15 for CLK&D&Q, against 8.04 pW in the kit's table.

`area` in the written Liberty is the sum of W times L over the devices, in um^2, not the layout footprint. Resized variants have no layout, so the gate area is the only area that the kit cell and its variants share.

## Sizing sweep

    .venv/bin/reflop sweep --cells dfxtp_1,dfrtp_4,sdfxtp_2,edfxtp_1,dlxtp_1,dlclkp_2 --variants 12 --corner tt_025C_1v80

The sweep first characterises each unmodified cell by the full method (from the cache when `make demo` has run), then draws `--variants` sizings of it and characterises each on the training grid. It shows a progress bar over the variants and ends with a line per cell giving the variants characterised, read from the cache and failed, and the ngspice CPU time by deck kind. A variant whose run fails is listed with the reason and has no values, and the command then exits 1. A second run with the same arguments reads every finished job from the cache, so an interrupted sweep resumes where it stopped. `--seed` changes the draw (default 7), and `--label NAME` stores the sweep apart from the CI sample's. `reflop sweep-report` writes a short Markdown report of a stored sweep and a plot of the delay labels against gate area (`build/reports/CORNER/sweep_delay_area.png`).

**Stages.** Every transistor belongs to one stage, found on the netlist graph (`reflop/netlist/stages.py`). The clock nets are the clock pin (CLK, or GATE of the latch) and every net that an inverter drives from a clock net, and clkbuf is those inverters. The storage loops are pairs of nets that drive each other. The one farther from the output is the master and the nearer one the slave. A device takes the latest stage among the nets its channel reaches, so a clocked pass device between the latches belongs to the slave, whose input it is. The output stage is every device between the last storage node and the output pin, so the clock gate's NAND and inverter are its output stage and its latch its master. The two channel terminals are never told apart. `tests/cases/stages/` holds a table of each cell, labelled by reading each device of the extracted netlist by model, gate net and channel nets, and the map must equal it.

| Cell | clkbuf | master | slave | output |
|---|---|---|---|---|
| dfxtp_1 | 4 | 10 | 8 | 2 |
| dfrtp_4 | 4 | 12 | 10 | 8 |
| sdfxtp_2 | 4 | 18 | 8 | 4 |
| edfxtp_1 | 4 | 18 | 10 | 2 |
| dlxtp_1 | 4 | 12 | | 2 |
| dlclkp_2 | 4 | 10 | | 8 |

**Variants.** A variant is the extracted netlist with each stage's widths scaled (`reflop/netlist/variants.py`). Widths are snapped to the 5 nm grid and raised to their model's smallest bin (0.42 um for nfet_01v8 and pfet_01v8_hvt, 0.36 um for special_nfet_01v8). special_nfet_01v8 has bins only up to 0.42 um, and ngspice finds no model at 0.42 um itself, so a special device widened to 0.42 um or more is written as nfet_01v8 of the same width and the variant records it. Drain and source areas scale with the device's width and perimeters follow 2 W plus the original's perimeter less 2 W0, and the wiring capacitors stay as extracted. The draw is a Latin hypercube over the stages the cell has, each scale log-uniform from the stage's floor to 2.5, and depends only on the seed, the cell and the count. A training sweep then moves each stage's least draw to the stage's floor and its greatest to 2.5, so that the box the model is trained on reaches both ends of every stage. A pool drawn only to be scored (the regret pools, a fresh draw) keeps the plain draw, with `--draw plain`. A stage's floor is the largest ratio of bin minimum to width over its devices, and at least 0.5. On dfxtp_1 only the output stage can shrink (floor 0.646), as every other stage holds a device at its bin minimum. A variant is named after its effective scales (the stage's legal widths over the original ones), for example `sky130_fd_sc_hd__dfrtp_4__c140_m100_s100_o100`, and the unmodified cell keeps its kit name. A stage that the cell lacks is refused, and a requested scale that legalisation cancels is built as it comes out and warned of (slave=0.8 on dfrtp_4 builds s100). Variant netlists go to `build/sweep/netlists/`.

**What a variant runs.** Every delay arc runs on the training grid (the first, third, fifth and seventh of the kit's seven slews and loads), at the midpoints of its intervals in both axes (nine points, one in each cell of the grid, which no fit sees) and at the reference condition (0.0531329 ns, 0.005 pF). Every side state is screened at the grid's four corners. The unmodified cell's choice runs on the grid, together with any side state slower at a corner by more than a quarter of the bound, and each point takes the largest delay. The step rule, its reruns and the quarter-step check at the four corners are the full method's. Each input pin's capacitance is measured at the reference slew, leakage in every state, and the energies on the kit power index's first and last slew and load and at the reference (3 x 3 points per arc, three slews per pin).

**Labels.** Each variant gets five labels at the reference condition.

| Label | Definition |
|---|---|
| `delay_rise`, `delay_fall` | the largest output delay over the clock and data arcs (rising_edge, falling_edge and combinational: a flop's CLK to Q, dlxtp_1's GATE to Q and D to Q, dlclkp_2's CLK to GCLK), each the worst of its side states; dfrtp_4's clear arc is kept with its points but is not a label |
| `leakage` | supply leakage power averaged over every state the cell can hold |
| `energy` | internal energy of the clock pin's edge with the outputs held, the mean of its rise and fall |
| `gate_area` | the sum of W times L over every device, in um^2 |

The unmodified cell is characterised by the full method on the kit's load index with one load added below it and one above (the kit's first over 2.5 times 1.1, and its last times 1.1 over the output stage's floor), so that the index times any load scale from the floor to 2.5 still spans the kit's loads. This is done for every kit cell with storage, and the written Liberty keeps only the loads within the kit's range, so signoff compares the kit's range with the kit. The sweep stores its settings and every variant in `build/sweep/CORNER.json` (each variant also in `build/sweep/CORNER/NAME.json` as it finishes), with the training grid, centres and reference of each arc, pin capacitances, leakage states, energies, the labels and the ngspice work by deck kind. Nothing of it is committed.

Variants run one to a worker process, as many as there are cores, and each runs its own ngspice jobs one after another. In CI's sweep of dfxtp_1 and 15 variants (`.ci/run` on a clean clone of fae2958 on two cores) a variant took 127 s of ngspice CPU on average: grid and centres 40 s, the quarter-step check 44 s, pins 7 s, leakage 1 s and energy 35 s. The whole sweep took 1087 s of the run's 2804 s. `reports/tt_025C_1v80/sweep.md` reports the six cells' sweep of `make full-sweep` (12 variants a cell, drawn pinned at 7e8915a), with its one failed variant and the reason. That sweep took 13040 s of ngspice CPU (dfxtp_1 1107, dfrtp_4 3211, sdfxtp_2 4501, edfxtp_1 2221, dlxtp_1 1367, dlclkp_2 633 s, the unmodified cells included) and 2538 s of wall time on eight cores, which it shared for most of that time with the regret sweep below.

## Models

    .venv/bin/reflop split --label full
    .venv/bin/reflop fit --split sizing --label full
    .venv/bin/reflop evaluate --split sizing --label full

`reflop split` writes the three held-out sets of a stored sweep to `build/split/CORNER[.LABEL].json`, in the manner of the CellBench paper (its unseen sizings, topologies and functions). The sizing split holds out three variants of every cell, drawn with seed 7 among those that hold no stage's least or greatest scale of the cell, so every held-out sizing lies inside the box of its training variants and the end variants always train. A variant of a held-out family or function that lies outside the box of every training variant is left out of its split by name, with the stage and the box, and `evaluate` counts it as not predicted. Loading a split refuses one whose held-out variant lies outside its training box. The topology split holds out every variant of sdfxtp_2 (`--family`), and the function split every variant of the latch and the clock gate, training on the flops. The unmodified cell of a held-out family is characterised directly, because every prediction is anchored to it, and it is counted on neither side. A variant that failed in the sweep is left out and named. `--splits sizing` writes one split, which is what CI does, since its sweep holds dfxtp_1 alone and the other two would have nothing to hold out. A split with an empty side fails.

`reflop fit` and `reflop evaluate` never take the cell lists of a split file as written. Loading a split reads the stored sweep it was made from, finds the cell of every name in the sweep's records and rebuilds each side's cell list from them. The split is refused, with every problem named, when a name is not in the sweep, when a written cell list differs from the rebuilt one, or when any two of the training variants, held-out variants and anchors share a name. In the topology and function splits the training and held-out cells must be disjoint as well. That is what catches a leak that keeps the names apart, for example sdfxtp_2's unmodified run moved into the topology split's training list, or one of its variants moved off the held-out list.

**Features.** `reflop/model/features.py` turns a variant netlist into 76 features read from its graph against the unmodified cell: device counts by stage and polarity, width by stage and polarity, by the role of the gate net (clock, complement clock, storage, output, data, internal) and on each input pin's net by pin role, the stack depth of each stage's pull-up and pull-down, each stage's drive ratio (its width over the width driving its gates), and the count of special devices written as nfet_01v8. A width enters as log(1 + W / W0) against the unmodified cell's width in the same place, so a stage the cell lacks gives 0 and a presence flag. The unmodified cell's own widths are kept as features too, so that cells can be told apart. No feature holds the cell name or the scales asked for.

**Targets.** Every target is relative to the unmodified cell and kept by role, not by pin name (`reflop/model/roles.py`). Pins are clock, data, select or asynchronous, and a pin is a select when the next state is binate in it (SCE, DE) or when it sets the clock gate's stored value. Arcs are clock, data or asynchronous to output, and leakage states are classed by stored value, clock level and asserted asynchronous pin. The targets are:

| Target | Form | Bound |
|---|---|---|
| each table of each arc | warp of the base's refined table, T(s, C) = g T0(s / m, C / k) + o0 + o1 s, regressed as log g, log k less the log of the output stage's scale, o0 and o1 s_ref as shares of the base's own value at the reference condition, and log m | 5% or 2 ps |
| rise and fall capacitance of each pin | log of the ratio to the base | 5% or 0.05 fF |
| leakage of each state | log of the ratio to the base | 5% or 20 pW |
| energy of each pin and arc, rise and fall | ratio r to the base's table, E = r E0(s, C), by least squares over the variant's points | 5% or 2 fJ |
| delay_rise, delay_fall, leakage and energy labels | taken from the predicted tables, leakage states and clock energy by the sweep's own rules, never regressed | as their figure |
| gate area | computed from the netlist | |

The warp is fitted to each variant's 4 x 4 training grid in shares of the bound. g, o0 and o1 enter linearly, so the fit solves them exactly for each k and searches k alone, because a search over all four stalls at the kinks of the interpolated table. k ranges over the values for which every C / k stays between the base's first load and one interval past its last. The slew scale m is measured, not searched: it is the mean ratio of the variant's value to the base's at the least slew and the two lightest loads, held to 0.5 to 2. With a slow input a flop's output follows the input ramp (dfrtp_4's RESET_B to Q fall transition does from about 0.63 ns in the base), and a variant with faster stages reaches that tail at a smaller slew, in proportion to its own fast-input, light-load time. The grid has no slew between 0.28 and 1.5 ns, so without m the warp missed the 0.89 ns centre by up to 3.6 times the bound. Reading the base at s / m may take it past either end of its slew index, where it is extended linearly. A transition table has its own k, pulled towards its delay table's by 3 shares of the bound for each e-fold. Tied to it, the transition missed at slow inputs, and free, its g and k trade along a valley of nearly equal misses (on the CI sweep g ran from 0.52 to 0.99 at equal slope g / k, fitted with a free k on the code of 6f56104). A weak pull of g towards 1 (0.1 in shares of the bound) picks one point in what valley is left. Other forms tried on the full sweep drawn at 69908f9 are in the design review (rows W1 to W6); this one took the worst warp residual over its 77 variants from 3.60 to 0.99 times the bound and those past 0.75 from 13 to 2.

**Fit.** `reflop fit --split S` first prints the warp residual of every variant of the sweep, the worst share of the bound over its grid, centres and reference, and names each variant past 0.75 (the warp's and the regression's share). It then fits one regressor a target column for each group of rows that share a kind, a role and a table or edge, from the variant features, the row's own pin descriptors (the gate width on its pin's net), and the ratio and inverse ratio of every relative width. Ridge, a Gaussian process and gradient boosting are scored by grouped cross-validation over the training variants alone (five folds, seed 0), each held-back row by its worst share of the bound. In the sizing split, where every cell is seen, each family is also tried in two forms with per-cell terms: the pooled regression plus a ridge fitted on each cell's own residuals, and a regression of each cell's own. Each term is fitted again inside every fold on that fold's rows. The topology and function splits use the pooled form alone, and the fit refuses a training row of a held-out cell. The family and form whose worst row is least win and the mean breaks ties, because the gate is on the worst. The fits run with one BLAS thread, as the many small fits otherwise spend their time waiting for each other. A family that reads any row off the base's index is ruled out. Tables whose k ends where C / k meets an end of the base's load index are named. The model goes to `build/models/CORNER/SPLIT[.LABEL].joblib` with its training variants, feature names, the scikit-learn version, the commit and the spread of k.

**Evaluate.** `reflop evaluate --split S` predicts every held-out variant from the stored model, never refitting, and compares each table over the variant's 16 grid points, 9 cell centres and reference point, each pin capacitance, leakage state and energy point, and the labels with their bounds. It prints the MAPE of each label and the worst share of each kind, names every variant that misses with its worst figure, writes histograms of each label's errors to `build/reports/CORNER/SPLIT[.LABEL]/` and a report to `build/reports/CORNER/SPLIT[.LABEL].md` (`--out` to put it elsewhere), and stores a summary beside the model. It fails on an empty held-out set, a model of another corner or split, a model trained on a held-out variant, and a variant that misses and is not listed in `signoff/pending` under its own key, `reflop:SPLIT:VARIANT`. A row of another split or a `reflop:warp:` row naming the same variant does not count. With `--gate`, which `make check` uses, every miss fails whether listed or not: that is the unseen-points gate. A target whose role no training cell has is not guessed and is a miss by name. `--pending-rows` prints a row for each miss.

**Scoring another sweep.** `--sweep LABEL` scores every variant of the sweep stored under LABEL, other than its unmodified cells, against the split's stored model in the same way. This is how a fresh draw is judged at a review, for example

    .venv/bin/reflop sweep --cells dfxtp_1 --variants 8 --seed 20261221 --label fresh
    .venv/bin/reflop evaluate --split sizing --sweep fresh

The model is loaded and never refitted. The command refuses a sweep that shares a variant with the model's training list, and a cell whose characterisation differs from the one the model was fitted against, because every target is relative to that base. Such a score is never a gate, so `--gate` with `--sweep` is refused. A miss is listed under `reflop:LABEL:VARIANT` (`reflop:fresh:sky130_fd_sc_hd__dfxtp_1__c175_m129_s213_o068`), and `--pending-rows` prints rows in that form. The report and histograms go to `build/reports/CORNER/scores/LABEL/` and the summary to `build/models/CORNER/scores/LABEL/`, so a score never overwrites the split's own evaluation. The label must be one word and must not be the name of a split, `warp` or `sweep`, whose rows already name variants.

The CI sample's three held-out variants (dfxtp_1 c189_m155_s147_o174, c111_m115_s165_o086 and c161_m149_s140_o155) are within every bound, the worst a CLK to Q cell_rise at 0.762 of the bound at 1.5 ns and 0.5 fF, and 0.546, 0.520 and 0.429 with 1, 2 and 4 anchors (`make sweep model` at ed27fdd, on the sweep drawn pinned). The full sweep's splits are reported in `reports/tt_025C_1v80/sizing.md`, `topology.md` and `function.md`, each with the distance of every held-out variant and its regret table (`make full-model`, fitted at 7e8915a and evaluated at fb6e38a, on the sweep that `make full-sweep` drew pinned at 7e8915a). Beside them, the figures of the same splits before the targets were made relative to the cell and before the warp's slew scale, on the sweep drawn plainly at 69908f9 (the sizing model fitted at 421c9c1, the other two at da5dd79). The two draws hold different variants, as the pinned draw moved each stage's ends, so the columns compare methods and not the same variants:

| Split | Within every bound | MAPE delay_rise, delay_fall, leakage, energy (%) | Worst share of the bound | Before: within every bound | Before: MAPE (%) |
|---|---|---|---|---|---|
| sizing | 13 of 18 | 1.46, 1.28, 1.47, 0.55 | 6.30 (dfrtp_4 c128_m219_s111_o189, clear arc cell_fall at 0.053 ns and 0.5 fF) | 2 of 18 | 3.32, 3.15, 1.66, 0.16 |
| topology | 0 of 11 | 6.51, 4.77, 3.65, 1.23 | 9.07 (sdfxtp_2 c128_m250_s114_o065, CLK to Q fall energy at 1.5 ns) | 0 of 11 | 6.00, 7.35, 1.03, 2.50 |
| function | 0 of 24 | 23.92, 6.17, 2.62, 7.92 | not predicted (dlxtp_1's D to Q has no trained role) | 0 of 24 | 23.67, 15.79, 4.58, 7.81 |

Where every cell is seen, the model now holds most held-out sizings, and the label MAPE of both delays is under 1.5%, against the CellBench paper's best 7.1% and 8.8% on the worst rise and fall delay of its hardest set. What is left in the sizing split is dfrtp_4's clear arc on two variants and three transitions (dfrtp_4's CLK to Q rise, dlxtp_1's D to Q fall and dlclkp_2's CLK to GCLK rise). For an unseen topology, every variant misses on its CLK to Q fall energy at the slowest slew, 5.1 to 9.1 times the bound, while its delay labels stay within 2.8 of the bound. For an unseen function, no flop has the latch's D to Q, so no latch variant is predicted, and the clock gate's CLK to GCLK, a clock arc, is read off what the flops' CLK to Q does: its intrinsic delay at the least slew and load misses by 3.7 to 9.9 times the bound, and the delay_rise MAPE of 23.92% is over the clock gate's variants alone. Every variant that misses stands in `signoff/pending` by name with its figure.

**Structural distance.** The evaluation also gives every variant it scores a structural distance to the nearest training topology, as the CellBench paper does. We read the netlist as a graph of devices and nets, with each device joined to its nets by the terminals it meets them on. Devices are labelled by polarity alone, because a widened special nfet is written as nfet_01v8, and nets by role (power, ground, input pin, output pin or internal), never by name or width. The Weisfeiler-Lehman subtree hashes of networkx (three iterations, with the initial labels) are counted into a bag for each netlist, and the distance is the cosine distance between two bags. The training topologies are the unmodified cells of the model's training variants. A sizing leaves the graph as it was, so every distance of the sizing split is 0, and neither the order nor the names of the devices change it. On the extracted netlists, sdfxtp_2 lies 0.094 from its nearest training topology in the topology split (edfxtp_1), and in the function split the latch and the clock gate lie 0.144 and 0.148 from theirs. The report lists each variant's distance and nearest topology, and a plot of each label's absolute error against the distance goes beside the histograms as `LABEL_distance.png`. A split with no variant to plot fails.

**Regret.** `reflop regret` measures how well the model would choose among the variants of one cell, in the manner of the CellBench paper's within-function selection (response to reviewer VCKT, Table 3):

    .venv/bin/reflop regret --split sizing --budget 1,5%

It reads the split's stored model and held-out variants exactly as `evaluate` does, with no refit and no simulation. Each cell's held-out variants form one pool, and the best value of every label (delays, leakage, energy and gate area) is the least. For each label and budget k we take the k variants of least predicted value and choose the one of least direct value among them. Its regret is the gap to the pool's best direct value, in percent of that best. The random reference uses the same k and is the exact expectation over every subset of k variants, not a draw: with the direct values sorted v1 <= ... <= vn, the least of a subset is vi with probability C(n - i, k - 1) / C(n, k). A pick within 1% of the pool's best is near-optimal. A budget is a count (1) or a share of the pool (5%), rounded up to at least one variant, and a budget of 0, one larger than a pool or text that is neither fails. Equal predictions are ranked by variant name, so the pick never changes from run to run, and two variants that tie for the best both give a regret of 0. The table gives, for each label and budget, the model's mean regret over cells, the random reference's and both near-optimal rates, and it names every pool in which two budgets take the same count. With 12 variants a cell, 5% takes one variant and its rows equal those of a budget of 1. The table is printed and written to `build/reports/CORNER/SPLIT[.LABEL].regret.md` (`--out` to put it elsewhere), and the evaluation report carries it for budgets 1 and 5%. Regret is reported and never gated.

Pools of 12 make the two budgets alike, so a regret sweep of 40 variants of each of the six cells, drawn plainly with another seed, is scored against each model of the full sweep (`make regret-pools`, which runs `reflop sweep --cells dfxtp_1,dfrtp_4,sdfxtp_2,edfxtp_1,dlxtp_1,dlclkp_2 --variants 40 --seed 40 --draw plain --label regret`, then `reflop evaluate --split S --label full --sweep regret --score`, both in `make full-model`). There 5% takes two variants in every pool. The sweep ran at 7e8915a: 246 variants with the unmodified cells, 2 of sdfxtp_2 failed on a leakage state that had not settled (listed in `signoff/pending`), 41065 s of ngspice CPU and 8281 s of wall time on eight cores, shared for its first 2538 s with the full sweep. Mean regret over the six pools and the five labels, with the share of picks within 1% of the pool's best, at fb6e38a (`reports/tt_025C_1v80/regret_pools.sizing.md`, `.topology.md` and `.function.md`):

| Model | Budget 1 | Budget 5% | Near-optimal at 1 and 5% | Random, budget 1 | Random, 5% | Random near-optimal |
|---|---|---|---|---|---|---|
| sizing | 0.86% | 0.69% | 80.0%, 80.0% | 20.73% | 13.79% | 4.9%, 9.5% |
| topology | 1.05% | 0.47% | 70.0%, 76.7% | 20.73% | 13.79% | 4.9%, 9.5% |
| function | 1.46% | 0.94% | 60.7%, 64.3% | 21.20% | 14.09% | 5.0%, 9.7% |

The function model predicts no delay of the latch, whose D to Q no training cell has, so its delay rows hold five pools and its random reference differs. The CellBench paper's models reach 3.69 to 14.03% at a budget of one and 0.16 to 0.65% at 5% against its random 191.13% and 23.44%, on pools of several topologies. Ours hold one topology each. At a budget of one every model picks within 1.5% of the best on the mean, under the paper's best of 3.69%. At 5% the topology model's 0.47% lies in the paper's range, and the sizing model's 0.69% and the function model's 0.94% just above it. The same pools scored variant by variant are the figure for unseen sizings drawn over the whole box, ends included: 130 of the 238 are within every bound zero-shot by the sizing model, and 187, 199 and 181 with 1, 2 and 4 anchors.

**Learning curve.** `reflop learning` fits the sizing model again on fewer variants of each cell of the full sweep and scores each fit on the regret pools, which no fit sees, zero-shot and with 1, 2 and 4 anchors:

    .venv/bin/reflop learning --label full --pool regret --sizes 6,9,12

The variants that hold an end of a stage always train, so a size under their count takes them all, and the report gives the count each cell took. The others join in an order drawn from a fixed seed and the cell, so each smaller set lies inside each larger one. A size past the variants a cell drew fails; one that only failed variants leave short trains on every usable one, and the report names them. The report goes to `build/reports/CORNER/learning.md` (`--out` to put it elsewhere) with a PNG of the share within every bound against the mean count of training variants a cell, and the figures to `build/models/CORNER/learning.json`. At fb6e38a (`reports/tt_025C_1v80/learning.md`):

| Variants a cell (training variants in all) | Zero-shot | 1 anchor | 2 anchors | 4 anchors | Zero-shot MAPE delay_rise, delay_fall, leakage, energy (%) |
|---|---|---|---|---|---|
| 6 (39: the end variants take 7 of dfrtp_4, sdfxtp_2 and edfxtp_1) | 44 of 238 | 137 | 199 | 181 | 3.93, 2.98, 1.74, 0.91 |
| 9 (54) | 134 of 238 | 189 | 197 | 181 | 3.01, 2.03, 1.51, 0.74 |
| 12 (71: sdfxtp_2 has 11, as one failed) | 136 of 238 | 190 | 204 | 181 | 0.98, 2.71, 1.22, 0.71 |

Zero-shot, the share within every bound triples from 6 to 9 variants a cell and barely moves from 9 to 12. With two anchors a new variant is within every bound 5 times in 6 from 6 variants a cell on. Four anchors fit every table from the anchors alone, so their count does not move with the model. Of the sizing split's model's 108 misses on the same pools, 54 have their worst in a transition table, 32 in dfrtp_4's clear arc and 17 in a delay table, and in every fit a few pool variants are not predicted because the predicted k of a fall transition reads the base past its reach (`reflop:warp:k_on_bound`). For the users: sweep 9 variants a cell or more for zero-shot use, and run two anchors on a variant before its Liberty is used.

## Predicting a variant

`reflop predict` writes the Liberty and the netlist of a sizing variant that was never simulated:

    .venv/bin/reflop predict dfxtp_1 --scale clkbuf=1.4,master=1.2

It loads the stored model of a split (`--split`, sizing by default) and never refits it. The variant is built from the unmodified cell's extracted netlist as the sweep builds it, legalised and named by its effective scales, with a warning where legalisation cancels a scale asked for. Its features and every target of the unmodified cell are predicted, and the files go to `build/lib/predicted/CORNER/VARIANT.lib` and `VARIANT.sp`. `--held-out` predicts every held-out variant of the split at the scales the sweep drew for it, so its netlist is the sweep's, byte for byte.

Each timing table is the unmodified cell's refined table warped by its predicted g, k, o0 and o1. It is written on the base's slew index and on the base's load index times its own k, as a per-table `index_2`, so every written value is g T0(s, C_i) + o0 + o1 s at a point the base simulated (third review, T1). The load index is trimmed to the base points that just cover the kit's load range, one point at or past each end. Where the base's last load times k falls short of the kit's last load, and the kit's last load over k lies within the warp's reach (one interval past the base's last load), the kit's last load is written in place of the base's last point. At each slew the warp is linear in load over the base's last interval and on past its end, so a tool reading the written table linearly there reads the warp itself, and `reflop evaluate` has scored it at that load on every held-out variant. Pin capacitances and leakage states are the base's times their predicted ratios, and each energy table the base's times the ratio of its edge. The area is the variant's own gate area. The header says that the tables are predicted, by which model and commit, and gives that model's worst share of the bound on its own held-out set from the summary that `reflop evaluate` stored beside it. The library is read back and its structure compared with the kit cell's before it is kept.

A prediction is refused, and nothing is written, for:

| Input | Message names |
|---|---|
| a scale of a stage the cell lacks (`dlxtp_1 --scale slave=1.2`) | the cell's stages |
| a cell the stored model has no unmodified run of | the model's cells |
| no stored model, or a model of another corner or split | the model file and its corner or split |
| a model that was never evaluated, or evaluated at another commit | the evaluation summary |
| an effective scale outside the box of the cell's training variants (of every training variant for a held-out family) | the stage, its scale and the box |
| a predicted k outside the spread fitted in the sweep, or a k whose index and reach cannot cover the kit's loads | the table and the spread |
| a target whose role no training cell has | the target and its role |

A predicted library is not signed off until `signoff run` has passed on it and its own netlist. Outside CI, `make full-predicted` predicts the held-out variants of the full sweep's sizing split into `build/lib/predicted/CORNER/full/`, signs off by name in `signoff/predicted_full.toml` those that `reflop evaluate` found within every bound, and `reflop predict-report` writes `reports/tt_025C_1v80/predicted.md`. In its run at fb6e38a, on the sweep drawn pinned, all 18 held-out variants were written, and the 13 within every bound passed every signoff item, the worst delay or slew error 6.17% (edfxtp_1 c134_m187_s173_o075, the CLK to Q rise slew between points). In the run at da5dd79, on the sweep drawn plainly, 5 of the 18 were refused as outside the trained box. `make predict` writes the CI sample's three held-out variants and `make check` signs them off with `signoff/predicted.toml`, which includes the locked `signoff/predicted.limits.toml` and names them. That is the unseen-points gate in Liberty form. Its fault, `tests/faults/swap_clkbuf_slave.patch`, makes the feature builder swap the clock buffer's and the slave's widths. Signoff rebuilds only the predicted libraries in its copy, with the model that the clean run stored (a refit would learn the swap), and the arcs check must fail. On the CI sample the swap took the worst table of the held-out variants from 0.66 to 3.13 of the bound (c225_m139_s105_o075, CLK to Q cell_fall), by `reflop evaluate --split sizing` in a patched copy of 0de4764 on the model fitted at 69908f9, and signoff's arcs check failed on 8 of its 50 items there.

## Anchored predictions

Zero-shot, the model holds 13 of the full sweep's 18 held-out sizings and none of its unseen topology or function. A few direct points of the new variant pull its prediction in at a small part of the cost of a sweep variant:

    .venv/bin/reflop predict dfxtp_1 --scale clkbuf=1.4,master=1.2 --anchor 2

`--anchor N` runs N points of each arc of the new variant on its own 4 x 4 training grid, through the sweep's decks, step rule and cache. One anchor is the least slew at the least load, two add the least slew at the greatest load, and four are the grid's corners. Every side state of the arc is screened at the four corners first, as a sweep variant screens them, and each anchor point takes the worst of the side states run. Each table is then solved again from its anchors:

| Anchors | Solved from the anchors | Kept from the model |
|---|---|---|
| 1 | o0 | g, k, o1 |
| 2 | g and o0 | k, o1 |
| 4 | g, k, o0 and o1, fitted as the sweep fits its grid (a transition keeps its delay's k) | nothing |

With any anchor the pins deck runs on the variant and its capacitances are written as measured, and each energy table is the base's scaled by the variant's own ratio at the reference point (0.0531 ns, 5 fF). Leakage stays the model's. The delay labels come from the anchored tables at the reference point and the energy label from the measured clock energy. The Liberty goes to `build/lib/anchored/CORNER/`, apart from the zero-shot one, and its header names every anchor point with its measured values, the ngspice work of the anchors, the model and the model's own held-out error in the same mode. A failed anchor run fails the prediction by name and nothing is written. A count other than 0, 1, 2 and 4, a cell the stored model has no unmodified run of, and a model never evaluated in that mode are refused. With one or two anchors a table whose role no training cell has is refused too, while four anchors fit it with no model.

The full sweep's held-out variants within every bound, by mode (`reflop evaluate --label full`, zero-shot and `--anchor 1`, `2` and `4`, at fb6e38a on the models fitted at 7e8915a; the table of modes in `reports/tt_025C_1v80/sizing.md`, `topology.md` and `function.md`):

| Split | Zero-shot | 1 anchor | 2 anchors | 4 anchors |
|---|---|---|---|---|
| sizing | 13 of 18 | 15 | 15 | 14 |
| topology | 0 of 11 | 8 | 10 | 10 |
| function | 0 of 24 | 1 | 3 | 23 |

In the function split one or two anchors keep the model's k and o1, and no training cell has dlxtp_1's D to Q, so only four anchors write it. Every miss stands in `signoff/pending` under its mode.

The anchors cost far less than a sweep variant. Each figure below is the ngspice work of one variant (clkbuf=1.3, or clkbuf=1.4 and master=1.2 for dfxtp_1) predicted with an empty cache at 25495d9, with pins, leakage states and energy points included, against the mean of a sweep variant of the full sweep and the full method of the kept results (the three flops of c6621b6) or of CI's flow (the two-core run of a clean clone of bfbdc54):

| Cell | 1 anchor | 2 anchors | 4 anchors | Sweep variant | Full method |
|---|---|---|---|---|---|
| dfxtp_1 | 22 transients, 12 s | 23, 16 s | 25, 20 s | 71, 83 s | 544, 404 s |
| dfrtp_4 | 56, 54 s | 58, 61 s | 58, 59 s | 154, 246 s | 2771, 1933 s |
| sdfxtp_2 | 162, 140 s | 163, 147 s | 165, 150 s | 311, 400 s | 996, 1064 s |
| edfxtp_1 | 62, 34 s | 63, 41 s | 65, 44 s | 143, 185 s | 970, 861 s |
| dlxtp_1 | 18, 6 s | 20, 11 s | 24, 15 s | 100, 90 s | 984, 474 s |
| dlclkp_2 | 14, 5 s | 15, 6 s | 17, 8 s | 58, 50 s | 673, 184 s |

Leakage states and side-state screens take most of an anchored run of the scan flop (32 states, and four side states screened at four corners), so its cost barely changes with the count.

`reflop evaluate --split S --anchor N` scores a mode on the held-out variants from their own sweep points at the same places, with no new simulation, and every evaluation report carries a table of all four modes side by side. A miss of an anchored mode is listed as `reflop:SPLIT:anchorN:VARIANT`. `make check` evaluates the CI sample with two anchors as a gate, writes its three held-out variants with two anchors (`make anchored`) and signs them off with `signoff/anchored.toml`, which includes the locked `signoff/predicted.limits.toml`.

## Ring and chain checks

`reflop ring` times a written Liberty on the structures our probes will see, once in ngspice on the cell's own netlist and once in OpenSTA from the Liberty, and compares the two. The ring loads the variant's clock pin, and the chain runs through its written arcs:

    .venv/bin/reflop ring --variant build/lib/predicted/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1__c189_m155_s147_o174.lib --stages 11
    .venv/bin/reflop ring --variant build/lib/characterised/tt_025C_1v80/sky130_fd_sc_hd__dlxtp_1.lib --stages 4 --chain

The cell is read from the Liberty, which must hold exactly one. The netlist is the one beside a predicted Liberty, or `build/netlists/CORNER/CELL.sp` for a characterised cell, and `--netlist` gives another. Both checks need our own characterised inv_2 (`build/lib/characterised/CORNER/sky130_fd_sc_hd__inv_2.lib` and its netlist). Each run prints its figures, writes them to `build/ring/CORNER/CELL.ring.json` or `CELL.chain.json`, and keeps its deck, logs and OpenSTA netlist in `build/ring/CORNER/CELL/ring/` or `.../chain/`. The waveform file is removed once it has been read.

### The ring

The ring has N stages of inv_2, N odd and 3 or more. Each stage output drives the next inverter and the clock pin of one instance of the variant (CLK, or GATE of the latch). The other inputs of every instance are tied so that its outputs hold while the clock toggles. The levels are found from the kit cell's functions, never listed per cell: D low on the flops and the latch, RESET_B high on dfrtp_4, SCE and SCD low on sdfxtp_2, DE low on edfxtp_1 and GATE low on dlclkp_2.

ngspice runs the extracted inv_2 and the variant's netlist with the decks' model section, temperature, supply and gmin, on one thread. The inverters and the loads draw from supplies of their own (VPWR and VPB of each group). The stage outputs start from alternate levels set by `.ic`, so the last stage and stage 0 disagree and the ring starts at once. The period is the mean of 8 cycles of stage 0's output after 4 start-up cycles, both counts fixed. A ring that shows fewer rising edges than that within 1.5 times OpenSTA's period per cycle, or whose 8 periods spread by more than 1% of their mean, fails. The largest time step is 5 ps. On the dfxtp_1 ring of 11 stages it put the period 0.1% above a run at 0.5 ps.

OpenSTA opens the ring at stage 0, whose input becomes the port `cut`. One more inv_2 on the last output keeps the load that stage 0 puts there. The slews at the cut start at 0.0531 ns and are set from the last stage's output slews (a rise at the cut falls at the output, because N is odd) until neither changes by 0.1 ps. A ring that has not settled in 20 iterations fails, and a settled one is timed at the last slews found. The period is the rising traversal plus the falling one, and it must agree with ngspice's within 10%, the timed-paths bound, or the command exits 1.

The ring's supply power is printed beside the period, for the inverters and for the loads, as energy a cycle and stage. ngspice's figure is the charge each group drew over the 8 counted cycles times VDD. OpenSTA's is `report_power` (internal, switching and leakage) with a clock on `cut` at OpenSTA's own period, times that period. The switching power of a net is booked to the inverter that drives it, as the ring supply in ngspice charges it. Tied inputs are given no activity (`set_power_activity -density 0`), because with OpenSTA's default input activity dfxtp_1's loads came out 8.9% high. A difference past 5% or 2 fJ is printed as a MISS with both figures, and it does not fail the command.

### The chains

`--chain` builds N stages (2 or more) of the variant, after the cell's kind, and one stage more after the last one, so that every timed output carries the load of a next stage.

| Cell | Chain | Each stage | Tied | Timed paths |
|---|---|---|---|---|
| a flop (dfxtp_1) | ripple divider, each Q clocking the next stage and D taken from its own Q through an inv_2 | CLK to Q | the inputs that make D the next state (RESET_B high, SCE low, DE high) | input rise to the last Q rise, and input rise to the last Q fall, every Q before rising |
| the latch (dlxtp_1) | open latches, Q to the next D | D to Q | GATE high | input rise to last Q rise, input fall to last Q fall |
| the clock gate (dlclkp_2) | GCLK to the next CLK | CLK to GCLK | GATE high | input rise to last GCLK rise, input fall to last GCLK fall |

The input edge has the kit's third index slew (0.0531 ns). In ngspice the last stage of a divider toggles only when every stage before it rises, so each edge of the last output is one path through the whole chain. The deck runs 2 start-up cycles and then 2^N + 1 cycles, which hold a rise and a fall of the last output whatever state the flops start in. That is why a divider takes 8 stages at most. A latch or gate chain gets one rise and one fall. The input's period, or the time it holds each level, is 1.5 times OpenSTA's longer delay and 1 ns at least. A delay is read by walking back from the output edge. The last crossing of each stage's input before its output edge must be of the expected edge, and each stage must take under half the input's period, so a measured delay is always one path through every stage.

In OpenSTA a divider declares a generated clock (divide by 2, master named) on each Q but the last, with the clocks propagated, so the path to the last output carries the whole ripple in its launching clock's latency. The report of each path must pass every stage's output with the edge in the table. The gate chain is a plain path from `start` to `finish` under a virtual clock. For the latch chain OpenSTA's figure is the sum over the stages of the D to Q delay that `report_dcalc` gives at the slew and load it finds there (fourth review, Q3). With OpenSTA 3.1.0 we saw three behaviours. With GATE tied by `1'b1` it reports a path whose stages after the first have no delay. With GATE on a port and no case analysis it finds no path. With `set_case_analysis 1` on that port, which is what we use, its path equals the sum. Note that OpenSTA carries no slew through a latch's D to Q arc. The slew at the next D is the one that the GATE to Q arc gives at the tied GATE's ideal edge (40.125 ps on dlxtp_1, where the D arc gives 40.102 ps). `test_latch_chain_from_report_dcalc_against_a_hand_calculation` checks both stages of a stand-in chain by hand. Each chain delay, rise and fall, must agree within 10%, or the command exits 1.

The ring sees a variant only as its clock pin capacitance, so it passes a Liberty whose CLK to Q tables are wrong. A copy of the written dfxtp_1 with its CLK to Q `cell_rise` and `cell_fall` doubled passed the ring of 11 stages at +2.31% and failed the divider of 4 stages at +97.8% rise and +98.0% fall (third review, T3). `test_doubled_clock_to_output_fails_the_chain_and_passes_the_ring` repeats this at 3 and 2 stages on the flow's Liberty.

### Figures

On the Liberty under `build/` (the CI sample characterised at 7e8915a, the predicted variant written by `make predict` at ed27fdd, each run on eight cores shared with a sweep), the checks gave the following. CPU seconds are those of the one ngspice process of each run. The characterised cells gave the same periods and delays at 2e1cebf.

| Cell | Ring of 11, ngspice (ps) | OpenSTA (ps) | Error | ngspice CPU (s) |
|---|---|---|---|---|
| dfxtp_1 | 900.15 | 920.97 | +2.31% | 10.6 |
| dfxtp_1__c189_m155_s147_o174 (predicted) | 1008.11 | 1029.18 | +2.09% | 18.9 |
| dlxtp_1 | 899.01 | 915.97 | +1.89% | 10.8 |
| dlclkp_2 | 1139.25 | 1135.67 | -0.31% | 17.2 |

| Cell | Chain of 4 | Rise, ngspice / OpenSTA (ps) | Error | Fall, ngspice / OpenSTA (ps) | Error | ngspice CPU (s) |
|---|---|---|---|---|---|---|
| dfxtp_1 | divider | 1400.54 / 1385.79 | -1.05% | 1395.02 / 1381.28 | -0.98% | 9.1 |
| dfxtp_1__c189_m155_s147_o174 (predicted) | divider | 1135.35 / 1147.24 | +1.05% | 1121.65 / 1130.22 | +0.76% | 11.1 |
| dlxtp_1 | latches | 1339.71 / 1342.61 | +0.22% | 907.90 / 913.62 | +0.63% | 1.2 |
| dlclkp_2 | gates | 574.43 / 572.36 | -0.36% | 582.70 / 585.42 | +0.47% | 1.2 |

The ring's energies agreed within 0.2 fJ a cycle and stage for every characterised cell (inverters 31.1 to 38.7 fJ, loads 26.3 to 42.1 fJ), and within 1.3 fJ for the predicted variant, whose loads drew 55.1 fJ in ngspice and 56.4 fJ in OpenSTA, inside 5% or 2 fJ.

A run is refused, with a message that names the cause, for:

| Input | Message names |
|---|---|
| an even stage count, or fewer than 3 stages, for the ring | the count |
| fewer than 2 stages for a chain, or more than 8 for a divider | the count |
| a Liberty that is missing, garbled, of another corner, holding other than one cell, or of a cell that is not the kit's | the file or the cell |
| a cell with no clock pin (no ff, latch or statetable) | the cell |
| a missing netlist or characterised inv_2 | the path looked for |
| a warning or error in OpenSTA's log, a figure that does not parse, a slew that does not settle | the log |
| an ngspice error, a ring short of edges or spread past 1%, a chain edge that is not one path | the run folder, the cycles or the stage |

## Mapping a design

`reflop map` (in `make check` after the flow) maps six small designs in Yosys, one for each kind of written cell, proves each equivalent to its RTL and times it in OpenSTA. The designs are listed in `reflop/mapping/designs.py`, and their RTL is in the same folder.

| Design | RTL | Written cells | Placed by |
|---|---|---|---|
| `counter` | divide-by-8 counter with an asynchronous reset and an enable (`counter.v`) | dfrtp_4, dlclkp_2 | `clockgate -liberty` (the enable, as a gate on the clock) and `dfflibmap -liberty` |
| `counter_plain` | divide-by-8 counter without reset or enable (`counter_plain.v`) | dfxtp_1 | `dfflibmap -liberty` |
| `counter_scan` | the same counter (`counter_plain.v`) | sdfxtp_2 | `techmap` with `scan_tied.v` |
| `counter_enable` | divide-by-8 counter with an enable and without reset (`counter_enable.v`) | edfxtp_1 | `dfflibmap -liberty`, with the enable on DE |
| `latch_stage` | parity of a nibble through a latch that is open while clk is high (`latch_stage.sv`) | dlxtp_1 | `dfflibmap -liberty` |
| `ripple_divider` | divide-by-8 ripple counter whose stages after the first are clocked by the inverted output of the stage before (`ripple_divider.v`) | dfxtp_1, inv_2 | `dfflibmap -liberty` for the flops and `abc -liberty` for the inverters |

This Yosys's `dfflibmap` matches a Liberty `next_state` of D alone, or of D and an enable such as edfxtp_1's `(D&DE) | (IQ&!DE)`, but not the scan flop's `(D&!SCE) | (SCD&SCE)`. The scan counter's flops are therefore placed by a techmap file that ties SCE and SCD low. In every design `abc -liberty` maps the logic onto the kit's combinational cells, and `hilomap` takes any constant to the kit's conb_1.

A written combinational cell is given to `abc` as a Liberty file of its own beside the kit's. Because `abc` takes the cheapest cell of a function, the kit copy (see below) then also lacks every kit cell that computes the same function, found by comparing truth tables with the inputs in any order. A three-state cell is not counted. For inv_2 these are the 21 single-input inverting cells of the kit (inv, clkinv, clkinvlp, bufinv and lpflow_clkinvkapwr), so the ripple divider's inverters can only be the written inv_2.

Each stage of the ripple divider feeds its own D from its Q through an inverter, and that inverter's output also clocks the next stage. The count therefore rises, and the written inv_2 lies on the clock path from clk to clk_div8, where OpenSTA times it.

For the proof the mapped netlist is read back on the written cells' own Liberty functions and the kit's combinational cells. A written cell without a function fails there. The clock gate is the exception, because Yosys cannot read a `statetable`. It is read from `dlclkp.sv`, which the flow first compares with the written statetable and `state_function`. `clk2fflogic` runs on both sides, so a gated clock, a clock made inside the design or an open latch is compared as logic, and then `equiv_make`, `equiv_induct -seq 5` and `equiv_status -assert` must prove every signal matched by name. This is the step of an induction without its base: when the mapped flops and latches hold the values of the RTL's registers of the same names for five cycles, they and the outputs agree on the next one. The proof therefore says nothing about power-up. This matters for the five designs without a reset, whose state starts unknown on both sides. The test suite swaps SCE's sense in the scan flop's `next_state` and checks that the scan counter is then not proved, so the techmap is not taken on trust. A misreading of a `next_state` that `dfflibmap` and `read_liberty` share would not be caught by the proof.

OpenSTA reads the written Liberty and the kit's, and fails unless every written cell in the design is instantiated and linked from its written library. The clock on clk has a 10 ns period, and inputs and outputs have zero delay from its rising edge. The latch stage takes its inputs from the falling edge instead, as from the stage before it in a two-phase pipeline. Data launched on the rising edge would arrive while the latch is open and borrow the whole path, which OpenSTA reports as zero slack. OpenSTA reports the worst path, writes SDF, reads it back and reports the worst path again, and fails unless every delay and check in the SDF is annotated. `check_setup` runs before the reports, so an unclocked register or an unconstrained endpoint appears as a warning. Any warning or error line in the Yosys or OpenSTA log fails the step.

OpenSTA does not carry a clock through a flop, so the ripple divider's second and third stages would have no clock and clk_div8 no path. `ripple_clocks.tcl` therefore declares a generated clock at each stage's Q, as below. Each is found from the net of the RTL register, and its source is the CLK pin of the flop that drives it.

| Generated clock | At | Master | Edges | Period (ns) |
|---|---|---|---|---|
| div2 | Q of `count[0]` | clk | `-divide_by 2` | 20 |
| div4 | Q of `count[1]` | div2 | `-edges {2 4 6}` | 40 |
| div8 | Q of `count[2]` | div4 | `-edges {2 4 6}` | 80 |

The second and third stages toggle on the falling edges of their master, because they are clocked through an inverter. The master clock is named in each declaration. When it was left out, OpenSTA 3.1.0 did not finish `report_checks` within 300 s on the kit's dfxtp_1, which has setup arcs.

OpenSTA links an instance of a cell held by two libraries to the first library read but times it from the last one read. Both tools therefore get the kit Liberty without the design's written cells, so that neither can take the kit's definition of one. It is a copy made at run time outside the project and removed afterwards. The written cells carry no setup or hold arcs yet (`reflop:constraints`), so OpenSTA has no timing check on them and the SDF has none to annotate, and the step says so.

`reflop map` maps every design unless `--designs` names some, and it fails before the first run when a written library of any chosen design is missing. Each design leaves its netlist, SDF and logs in `build/mapping/DESIGN/`.

With the Liberty written by `make demo` at 587f315, `reflop map --corner tt_025C_1v80` at 8dbf283 gave the following. Every design was proved, and each worst slack from the SDF read back equals the one from the Liberty.

| Design | Cells | Written cells | Worst path | Worst slack (ns) |
|---|---|---|---|---|
| `counter` | 8 | 3 dfrtp_4, 1 dlclkp_2 | clk through dlclkp_2 and dfrtp_4 to clk_div8 | 9.3643 |
| `counter_plain` | 7 | 3 dfxtp_1 | dfxtp_1 CLK to clk_div8 | 9.6964 |
| `counter_scan` | 8 | 3 sdfxtp_2 | sdfxtp_2 CLK to clk_div8 | 9.6893 |
| `counter_enable` | 7 | 3 edfxtp_1 | edfxtp_1 CLK to clk_div8 | 9.6323 |
| `latch_stage` | 4 | 1 dlxtp_1 | dlxtp_1 GATE to parity | 9.7244 |
| `ripple_divider` | 6 | 3 dfxtp_1, 3 inv_2 | clk through three dfxtp_1 and two inv_2 to clk_div8 | 8.9748 |

Without setup arcs no path ends at a D pin, so each worst path runs from the clock through a written cell to the output. On the kit's own cells (`test_latch_stage_is_timed_without_borrowing`) the latch stage's worst path ends at the latch's D instead, with no time borrowed. On the kit's cells the ripple divider's second stage is launched by the fall of div2 at 10 ns and checked at its next fall at 30 ns (`test_ripple_divider_is_timed_through_its_stages`). On the same cells `test_inverter_in_the_ripple_path_is_timed_from_its_table` checks the delay of the first inv_2 on the path to clk_div8 against its cell_rise table, interpolated at the slew and load that OpenSTA prints.

## Layout of the repository

| Folder | Holds |
|---|---|
| `reflop/kit/` | kit paths, the Magic extraction script and the trimmed model section |
| `reflop/mapping/` | the RTL of the mapped designs, the scan techmap, the Yosys and OpenSTA scripts, and `reflop map` |
| `reflop/liberty/` | the kit Liberty reader, boolean expressions, the Liberty writer, and the check of a written cell's structure against the kit's |
| `reflop/netlist/` | the SPICE subcircuit reader and writer, the netlist graph (storage loops, clock nets), the stage map, and variants with their legalisation and draw |
| `reflop/decks/` | SPICE deck templates (`arcs.sp`, `pin_cap.sp`, `leakage.sp`, `energy.sp`, `cycle.sp`) |
| `reflop/power/` | the check of internal energy over whole clock cycles, in ngspice and in OpenSTA's `report_power` |
| `reflop/model/` | splits, features and roles, the warp, the fit, the evaluation, prediction, regret and the structural distance |
| `reflop/ring/` | the ring and chain decks, their OpenSTA Tcl, and `reflop ring` |
| `reflop/characterise/` | the bench, stored states, stimulus, the job runner and cache, arcs, pin capacitance, leakage, energy, grid refinement, the stored results and their kept copies, the report, and the sweep with its arc samples, labels and report |
| `signoff/` | the signoff configurations, their locked limits and `pending` |
| `tests/` | pytest; `tests/cases/` holds inputs written here, among them the stage tables and the kept results of three cells |
| `doc/` | the design review table |
| `reports/` | short reports of runs, written by `reflop report`, `sweep-report`, `evaluate` and `predict-report` from the results under `build/` |

Errors of our own derive from `ReflopError` (`reflop/errors.py`), and the command line prints them as one line and exits 1. Any other exception is a bug and keeps its traceback.

## Adding to it

A new cell needs no code when its kit Liberty uses arc types, state groups and functions that are built already. Add it to `CELLS` in the `Makefile` and to `cells` in `signoff/characterised.toml`, run `make demo`, then `signoff run signoff/characterised.toml`. A cell with a new `timing_type` or state group is refused by name in `stimulus.candidates` until its side states and stimulus are written there (the table `KINDS`). The storage of a cell (the ff, latch or statetable, its clock and the level at which it takes a value), the values that clear, preset, an open latch or a statetable row force, and the input levels that store a value through the clock are in `characterise/states.py`, so a new deck takes its preamble from there. After a Liberty file is written, it is read back and its arcs, senses, pins, state groups and leakage states are compared with the kit cell's (`liberty/structure.py`). A difference deletes the file and fails the run. Setup, hold, recovery, removal and pulse-width arcs are not characterised yet and are printed as not compared.

A new deck is a template in `reflop/decks/` with `{{field}}` slots, filled by `decks.render`. Its `.control` block echoes each figure as `@reflop NAME VALUE`, and the Python side builds a `runner.Job` with the list of names it expects, so a missing or non-finite figure fails the job. The figure then goes into a field of `Characterisation` in `characterise/results.py`, which is the only code that reads or writes the stored JSON, and from there into `liberty/writer.py`. Every new kind of figure needs a test against a hand calculation or a second simulation at one point.

A new command is a `command_NAME` function and a subparser in `reflop/cli.py`. It reads what earlier steps stored through `results.load`, and raises a `ReflopError` subclass for anything the user can fix.
