Design review
=============

The plan was reviewed before it was built, by working concrete cases through it. Each row gives the failing case, its severity, the fix taken into the design and what covers it now. A row whose part is not built yet names its line in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A closed form in slew and load cannot hold a table. Fitted to the kit's dfxtp_1 CLK to Q rise, it leaves 1.55 times the bound, so no predicted table would be written.
     - high
     - Each predicted table is a warp of the unmodified cell's own table, ``T = g T0(s, C / k) + o(s)``.
     - ``tests/test_warp.py`` (known g, k, o0 and o1 given back from a base whose corners all differ, read off the grid in both axes and in the last interval, a C / k off the index refused); the warp residual that ``reflop fit`` prints for every variant of a sweep (at most 0.32 of the bound on the CI sweep, 13 of the full sweep's 77 variants past 0.75, all in the ``reports/tt_025C_1v80/`` split reports)
   * - R2
     - Interpolation had no share of the bound. Between slews 0.651 and 1.5 ns at 0.5 fF, linear interpolation of dfxtp_1's CLK to Q rise is 5.3 ps off, so a point between grid points could miss by 1.36 times the bound.
     - high
     - The characteriser adds a midpoint wherever interpolation at an axis midpoint or a cell centre is off by more than a quarter of the bound. Model error gets the other 0.75.
     - ``tests/test_refinement.py`` (a bump just under and just over the quarter at a slew midpoint, and a bend in load, on a 2 x 2 table whose corners all differ); signoff's between-point items on dfxtp_1. The model's share is held by ``reflop evaluate`` on every held-out variant's grid, centres and reference point.
   * - R3
     - The stage rules assumed the drain comes first. The kit lists source and drain either way (dfxtp_1 X11 ``VPWR a_1059_315# Q``), so the output stage came out empty.
     - medium
     - Channel terminals are an unordered pair (``Device.channel``); stage tables name devices by model, gate and channel nets.
     - ``tests/test_extract.py`` compares devices with the channel as a pair; ``tests/test_stages.py`` (the map of each of the six cells against its table in ``tests/cases/stages/``, labelled by reading each extracted device, and again with source and drain swapped on every device)
   * - R4
     - Stages a cell lacks and stages at the bin floor. A four-scale draw stopped at dlxtp_1, log(0) reached the regressor, and slave=0.8 on dfrtp_4 built the unscaled cell under a wrong name.
     - medium
     - Draw only the stages a cell has, from each stage's floor to 2.5; log(1 + W / W0) with presence flags; variants named by their effective scales.
     - ``tests/test_variants.py`` (each floor, legalisation just under each bin floor, a name without the missing stage, a refused stage); ``tests/test_sweep.py`` (slave=0.8 on dfrtp_4 builds ``..._s100_...`` and warns, slave on dlxtp_1 refused); the sweep of dlxtp_1 and dlclkp_2 in ``reports/tt_025C_1v80/sweep.md``. Features with presence flags are ``reflop:fit``.
   * - R5
     - A ``.op`` has no history. On dfxtp_1 with CLK low, Q settles to not D, so four of eight leakage states were never reached.
     - medium
     - Leakage is read at the end of a transient that stores the state through the cell's pins. The job fails when an output is off the level of its state, when a storage loop is unresolved, or when the loop nearest the output does not follow the stored value from state to state.
     - ``tests/test_leakage.py`` (every state of dfxtp_1 stored, a preamble that stores the other value fails the job, each node check just past its limit, one state against a ``.op`` with ``.nodeset`` within 1%)
   * - R6
     - The clock gate was run as a flop, so every dlclkp_2 fall measure failed and its Liberty had no state.
     - medium
     - Arcs, senses, ``when``, functions and state groups come from the kit cell's Liberty structure, and the stimulus follows the timing_type and sense. Types not built yet are refused by name.
     - ``tests/test_arcs.py`` (the flop and inverter plans, a refused timing type); ``tests/test_clock_gate.py`` (the CLK to GCLK plan with the latch open, and a deck in which GATE at 0 keeps GCLK low and GATE at 1 passes the clock); ``tests/test_structure.py`` (the written state groups, arcs and senses of all seven cells against the kit's, and copies with an arc dropped or a sense flipped); signoff's logic, liberty and arcs items on dlclkp_2
   * - R7
     - Leakage and energy had no independent check. A deck that added the VPWR and VGND currents would double both label and prediction and still pass.
     - high
     - The Liberty carries per-state leakage and internal power for signoff; clock energy is compared with the kit within 1.35 and with a hand calculation; leakage is checked by the supply and ground balance and a ``.op`` with ``.nodeset``.
     - ``tests/test_leakage.py`` (a sum of supply and ground currents fails the balance); ``tests/test_energy.py`` (clock energy against the kit within 1.35 and against the switched capacitance of the clock nets, each failing with a factor of 2 in a copy of the values); signoff's leakage and energy items. Leakage against the kit misses 1.35 on most states, ``reflop:leakage_vs_kit`` in ``signoff/pending``.
   * - R8
     - The split test required disjoint cell lists in the sizing split, which has every cell on both sides by design.
     - medium
     - Variant lists are disjoint in all three splits, cell lists in topology and function only.
     - ``tests/test_split.py`` on the six cells' split recomputed from the code and on the split that ``make check`` writes; the ``leak_topology_cell`` fault of ``signoff/characterised.toml``, which that test catches
   * - R9
     - The time step and the CI budget. A 10 ps step put dfxtp_1's Q transition 2.4 ps off at 0.5 fF, and the plan's CI came to 59 of 60 minutes.
     - high
     - The largest step is a tenth of the smaller of input slew and output transition, and a point is run again, at 0.9 of what its measured transition allows, when it asks for less. ``make check`` prints the time of each part.
     - ``tests/test_arcs.py`` (the rule just past its limit, the rerun limit, and dfxtp_1 at 122 ps and 1.31 fF against a quarter step, within a tenth of the bound); the CI run's printed times. At 1.5 ns and 162 fF the pin edges alone were not enough (B11).
   * - R10
     - A committed sweep dataset is bulk simulation output.
     - medium
     - No sweep data and no cache is committed; they stay under ``build/``. The only measured values committed are the stored results of the three kept cells (E1), about 205 kB of figures and no waveform, which CI refuses once they are out of date.
     - ``.gitignore`` holds ``build/``; ``tests/test_stored.py``
   * - R11
     - A new sizing has no direct run, so its Liberty could not be signed off.
     - medium
     - ``predict`` writes an unsigned library naming its model and that model's held-out error; it joins the signed-off set only after ``signoff run`` on its own netlist.
     - ``signoff/predicted.toml`` in ``make check`` (the CI sample's three held-out variants, predicted and written with their own netlists); ``tests/test_predict.py`` (the header's model and held-out error, a model never evaluated refused)

A second reading of the plan found three more cases. Each held for the plan as written, and each concerns a part not built yet, so its rule stands in the pending row until that part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Predicted pin capacitance had no bound. A CLK pin of about 1.8 fF beside an inv_2 input of about 4.5 fF can be predicted 35% low and still keep the ring period within 10%, and held-out variants that never go through the ring have no check at all.
     - high
     - ``evaluate`` compares each held-out variant's predicted rise and fall pin capacitances with its own ``pin_cap.sp`` results, at the label bound of 5%, and a variant that misses stays out of the library.
     - ``reflop evaluate`` in ``make check`` (CI sample within 0.08 of the bound); ``tests/test_fit.py`` (a capacitance ratio at 0.99 and 1.02 of the bound)
   * - S2
     - No step mapped a design with Yosys. A ``next_state`` that OpenSTA accepts and Yosys misreads would ship, and a one-cell library cannot map even a divide-by-two, which needs an inverter.
     - medium
     - ``make check`` maps a small design with each written library beside the characterised inv_2 and the kit's combinational cells, and fails unless the written cell is used and the result is equivalent.
     - ``reflop map`` in ``make check`` maps six small designs onto the seven written cells (a divide-by-8 counter on dfrtp_4 and dlclkp_2; plain, scan-tied and enabled counters on dfxtp_1, sdfxtp_2 and edfxtp_1; a latch stage on dlxtp_1; a ripple divider on dfxtp_1 and inv_2 with generated clocks), proves each equivalent to its RTL and times it in OpenSTA with SDF written and read back; ``tests/test_mapping.py``.
   * - S3
     - The model predicted one clock energy with Q held and one mean leakage, while the Liberty needs power per arc and leakage per state. With output=2.5 on dfxtp_1 the Q arc gains roughly 10 fJ a cycle that the held-Q ratio never sees.
     - medium
     - Internal energy per arc and edge, and leakage per state, are separate targets of the model, compared with the direct runs in ``evaluate`` at the energy and leakage bounds.
     - ``reflop evaluate`` in ``make check`` (CI sample: energy within 0.39 and leakage within 0.12 of the bound); ``tests/test_fit.py`` (an energy ratio and its worst point by hand)

Building the leakage and energy decks turned up three more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A quiet window a few ns after the last edge is not quiet. On dfxtp_1 in CLK&D&Q the mean supply current between 150 and 200 ns was 70 pA, and 9.77 pA between 5 and 10 ms, because floating stack nodes charge through pA of leakage (this state's transient run to 200 ns and to 10 ms, with Gear).
     - high
     - The state is held for 1 ms and the window is 0.5 to 1 ms. The job fails when the two halves of the window differ by more than 1%.
     - ``tests/test_leakage.py`` (the settling check just past its limit in both orders; one state against a ``.op``)
   * - B2
     - Trapezoidal integration rings through the cell's capacitors. The same transient to 200 ns with the default trapezoidal method read 174 pA where Gear read 70 pA.
     - medium
     - The leakage deck integrates with Gear.
     - The ``.op`` comparison in ``tests/test_leakage.py``
   * - B3
     - OpenSTA's ``report_power`` charges an input pin's own table on every move of the pin and an arc's table on every move of its output. With the whole clock edge in CLK to Q it counted the rising clock edge twice on a cycle where Q switches, and with D written as the mean over its states it gave each change of D half a master flip. On the extracted dfxtp_1 at 100 MHz, 53 ps slews, 0.5 fF on Q and Q toggling every cycle, the Liberty written from the results of 1f70399 gave 89.78 fJ of internal energy a cycle, against 80.36 fJ (D moving 1 ns after the rising edge) and 78.67 fJ (after the falling edge) in ngspice.
     - medium
     - Each arc is written less its related pin's own table at the same slew, on the edge of the pin that moves the output, and a flop's data pin as the mean over the states in which its master follows it, with a second table under a ``when`` where the pin does not decide what is stored (C3). Of four forms that OpenSTA reads (whole edge, arc less the clock as in the kit, the clock's table split by ``when``, and this one), only this one is within 5% or 2 fJ in all three cases (77.78 fJ against 80.36 and 78.67, and 41.91 against 41.85 with D held). The stored results keep the measured events.
     - ``tests/test_cycle_energy.py``, after the flow in ``make check``: report_power on the flow's written dfxtp_1, sdfxtp_2 (SCD and SCE low) and edfxtp_1 (DE high), with D moving 1 ns after the rising edge, 1 ns after the falling edge, and held, against eight whole cycles in ngspice, within 5% or 2 fJ; the ngspice cycle against the sum of the measured edges; report_power against a hand sum of the tables; the four forms compared on dfxtp_1. ``tests/test_energy.py`` covers the arc and data-pin tables on made-up values.

Bringing in the other five cells turned up these cases. The first was also given to a reviewer who had no part in it, with the requirements and the changed plan only.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B4
     - Reading the whole sky130 section took about 9.4 s of every ngspice process, and the legacy discrete models that ``corners/tt.spice`` pulls in through ``all.spice`` were about 97% of that (a deck of one resistor timed before 64179af, and the reviewer's op-only dfxtp_1 decks). At seven cells with side states, pins and states, that load alone would have used most of the CI budget on two cores.
     - high
     - Each deck includes a generated ``build/spice/sky130_SECTION.spice`` that names the kit's own files for the section, less ``all.spice`` and the corner's ``legacy``, ``nonfet`` and ``rf`` files, and keeps the special_nfet_01v8 and special_pfet_01v8_hvt includes of the corner file. A netlist that uses a device the kept files do not define fails. Run folders get the kit's ``.spiceinit`` lines (``ngbehavior=hsa``, ``ng_nomodcheck``), as signoff's decks do, and their text joins the cache key.
     - ``tests/test_models.py`` (one dfxtp_1 arc point through both model sets gives the same values; each of tt, ss, ff, sf and fs takes its own corner's special-device files; a missing section, an unknown layout and an undefined device fail)
   * - B5
     - The review of B4 found the load figures inconsistent (the dropped files are about 97% of the load, not 7 of 9.4 s), an equivalence test at tt only while a file is written for every corner (an ff file naming tt's special-device files would move dfxtp_1's ff delays by 2.4 to 3.5%), and ``build/models/`` shared with the stored models of ``fit``. It also found that a leakage window shortly after the last edge reads high, which B1 already covers.
     - low
     - The figures were corrected, the per-corner test was added, and the file moved to ``build/spice/``.
     - ``tests/test_models.py``
   * - B6
     - OpenSTA links an instance of a cell held by two libraries to the first library read and times it from the last one read. With a copy of dfrtp_4 whose delays were multiplied by 10, the counter was timed from the kit's tables whichever order the two files were read in (OpenSTA runs while the mapping flow was built, before e59beb4).
     - high
     - The mapping flow gives OpenSTA a copy of the kit Liberty without the written cells, made at run time outside the project and removed after the run, and the Tcl fails when a written cell is defined by two libraries.
     - ``tests/test_mapping.py`` (the whole kit next to a written cell is refused)
   * - B7
     - A 0.3 ns preamble clock pulse did not store a value in edfxtp_1. Every state of stored 0 with CLK low kept the 1 of the operating point, and the leakage job failed on Q (``tests/test_kit_power.py`` before f89ab61).
     - high
     - The preamble pulse is 0.8 ns wide. Pin capacitance and input energy now also fail when an output is off the level of the stored state, where before they checked only that it did not move.
     - The node checks of the leakage job; ``tests/test_pincap.py``
   * - B8
     - The window after the second measured edge was one settling time, 0.35 ns at 0.5 fF, and dfrtp_4's Q had not crossed 50% by then, so every point at light load failed its fall measure. At 160 fF dlxtp_1's Q was 21 mV short of the rail 4.3 ns after its edge (both in ``reflop characterise`` runs before f89ab61).
     - medium
     - The second edge gets as long as the first, and the settling time grows by 35 ps per fF of load. A window that is still short fails its level or measure and is never read.
     - The level checks of every arc point; signoff's arcs items on every cell
   * - B9
     - An input pin's energy was the mean over every state that keeps the outputs still, and on dfrtp_4 three of the clock's four such states had the reset asserted. With D high in reset the clock drives the master against the cleared slave and draws 36.6 fJ on a rising edge at 10 ps, against 17.5 fJ with the reset released, so the written CLK energy came out 1.35 to 1.37 times the kit's (the measurement of ``tests/test_kit_power.py`` before the change).
     - medium
     - An input pin's energy is taken with clear and preset released, and the reset pin's own toggle with Q cleared. Pin capacitance still takes the largest value over every quiet state, reset or not.
     - ``tests/test_energy.py`` (the operating states of dfrtp_4's pins); ``tests/test_kit_power.py`` (each cell's clock energy within 1.35 of the kit's, and twice or half that figure outside it)
   * - B10
     - The first side-state rule chose the slowest of each edge at two grid points, ran any side state slower at a corner by a tenth of the bound as well, and took each point's transition from the slower of them. On dfrtp_4's clear arc CLK high was slower by 0.4 ps at light load and CLK low by 46 ps at 1.5 ns and 551 fF, while the two fall transitions were 65 and 95 ps at 1.5 ns. The written transition jumped between them wherever the delays traded places, and the grid grew to 19 x 25 with 3667 transients and 3430 s of ngspice for the one arc (this session's run of the arc alone, before the change).
     - high
     - For each edge the side state that falls least short of the slowest over the two screen points and the four corners is chosen, and another runs on the grid only where it is slower by more than a quarter of the bound. The table takes the largest delay over the side states that ran and the transitions of the chosen one, which signoff accepts anywhere within the side states' range. With interpolation's quarter and the step's tenth, a table stays within 0.6 of the bound of the slowest side state.
     - ``tests/test_side_states.py`` (the least shortfall and the largest delay picked in either order, a side state slower at one corner only, one past and one within the quarter); signoff's arcs items on dfrtp_4 and sdfxtp_2

The repairs that followed the review of the seven-cell characteriser turned up these cases.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B11
     - The step rule saw only the pin edges. At dfxtp_1's slowest grid corner (1.5 ns, 162 fF) it allowed 62.5 ps, while the slave latch's a_891_413# and a_1059_315# switch in 71 and 60 ps and Q falls in 692 ps. The fall delay came out at 1047.28 ps against 1032.99 ps at a 3.9 ps step, 0.28 of the bound, and the error built up along the slave latch while the clock nets moved by 2 ps at most. At the slowest corner of every sequential arc the old rule left the worst table 0.03 to 0.24 of the bound off a 3 ps run (one-point decks of ``arcs.arc_deck`` at 1f70399 and d3feccd).
     - high
     - The largest step is also at most a third of the fastest internal edge, the 20 to 80% time of a ramp at the steepest slope of any internal net that drives a gate, measured in the same transient after each measured edge. The first window ends two steps before the clock's release, whose edge couples 0.15 V onto the clock nets. Every side state on the grid is run again at the four grid corners at a quarter of its step, and characterisation fails past a tenth of the bound.
     - ``tests/test_arcs.py`` (the internal-edge rule just past its limit, the least edge and the steepest slope in either order, the edge against a second deck, the release outside the first window, the quarter-step share inside and past a tenth with both signs and a missing value, dfxtp_1 at 1.5 ns and 162 fF against a quarter step); the quarter-step check of every arc in ``reflop characterise``
   * - B12
     - The flow printed "s of ngspice" and the report "ngspice CPU", but each was the wall time of a job, which grows when jobs share cores. The committed report gave 4601 s for the seven cells, while the whole flow took 1295 s of wall time on two cores, 2590 core-seconds at most (the review's clean-clone run of 1f70399).
     - medium
     - Each ngspice process is reaped with ``os.wait4`` and its user plus system time is kept with the job. The flow and the report give jobs, cached jobs, transients, CPU and wall seconds per cell and per deck kind.
     - ``tests/test_runner.py`` (a job's CPU seconds against the resource usage of the test's children, within 2%; the tally by kind, a job of its own kind, an unknown kind refused); ``tests/test_report.py`` (the table, and a stored tally missing or garbled)
   * - B13
     - ngspice's out-of-memory message (``Error: malloc: can't allocate N bytes.``) contains "Error", so the runner read it as a deck error, retried it at tighter gmin stepping and cached it as a failure of the deck.
     - medium
     - A run that prints ngspice's allocation messages or the system's messages for a short resource, or that cannot be launched, is run again twice at most and never cached, and the run fails if it still does not finish, as a killed ngspice is.
     - ``tests/test_runner.py`` (a stand-in for ngspice that prints the message once, twice and on every run; a launch that fails for memory)

The changed plan (the step rule, the energy tables as OpenSTA adds them, the work by deck kind, the six mapped designs and the order of ``make check``) was given to a reviewer who had no part in it, with the requirements only.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With sdfxtp_2's D written as one table from the states with CLK and SCE low (35.34 fJ rise plus fall at 10 ps), signoff judged it against its own D runs, which gave -0.33 to 22.81 fJ, and failed the item past its factor of 1.35 (``signoff run`` on the Liberty written at 7c381c1).
     - high
     - The fix of C3. signoff takes one ``when`` of a pin with two, and judged D under ``SCE`` (0.47 fJ written, 0.72 fJ in its run).
     - ``signoff run signoff/characterised.toml`` on the Liberty written at 8c5168d, SIGNOFF PASS; the table under ``!SCE`` is checked by ``tests/test_cycle_energy.py`` only
   * - C2
     - signoff compares rise plus fall energy, and in each cycle test Q rises as often as it falls, so a load's C V^2 taken off the fall of the output instead of its rise would change no checked figure. At 0.5 fF the term is 0.81 fJ a cycle, under the 2 fJ floor.
     - high
     - A cycle in which Q rises and one in which it falls are compared apart with the written tables at 61.8 fF on dfxtp_1, where C V^2 is 200 fJ on each rise. With D moving after the clock falls both are within the bound. With D moving after the clock rises the cycle in which Q rises draws 5.2 fJ more than the tables give, at 0.5 fF as at 61.8 fF.
     - ``tests/test_cycle_energy.py`` (C V^2 moved to the other edge misses by far); the case with D moving after the rising edge is ``reflop:energy:data_after_clock_rise`` in ``signoff/pending``
   * - C3
     - One table for a data pin charges a master flip on every move, also where the pin does not decide what is stored. With SCE high, sdfxtp_2's D moves cost 0.47 fJ rise plus fall, not the 35.34 fJ written, so OpenSTA overstated a cycle of scan shift by 17.6 fJ (59.65 against 42.08 fJ, the deselected cycle test at 8c5168d on the Liberty that the code of 0e64dbb wrote).
     - high
     - A flop's data pin that decides only at some levels of the other inputs gets a second table under a ``when`` for the levels at which it does not, from the mean over those states: D of sdfxtp_2 under ``!SCE`` and ``SCE``, SCD the other way, SCE under ``!D&SCD | D&!SCD`` and its complement, D of edfxtp_1 under ``DE`` and ``!DE``, DE under ``!D&Q | D&!Q`` and its complement.
     - ``tests/test_energy.py`` (the two tables of sdfxtp_2's D and edfxtp_1's DE from made-up values per state, a choice that the levels do not tell apart); ``tests/test_cycle_energy.py`` (D moving while deselected on sdfxtp_2 and edfxtp_1, within 5% or 2 fJ)
   * - C4
     - A design whose cell dfflibmap does not take would map onto another flop plus logic, still prove equivalent and count the written cell as covered.
     - medium
     - None needed. The flow already fails when the mapped netlist does not instantiate every written cell of its design, or links one from another library. The plan given to the reviewer did not say so.
     - ``tests/test_mapping.py`` (a netlist missing a written cell fails, for every design)
   * - C5
     - A failure that comes from the machine, not the deck (a full disk, an unmounted include) would be cached under the deck's hash and returned after the cause was gone.
     - medium
     - None needed beyond B13. An ngspice that exits non-zero without an error message is not cached, a missing include fails before any run, and the resource messages are run again and never cached.
     - ``tests/test_runner.py``
   * - C6
     - inv_2 has no internal net that drives a gate, so a third of the fastest internal edge has no value.
     - low
     - None needed. A cell without such a net, or whose nets do not move, takes its step from the input slew and the output transitions alone.
     - ``tests/test_arcs.py`` (no edge without gate nets or movement; inv_2 against a quarter step)
   * - C7
     - Mapping edits a copy of the kit's shipped Liberty, which the specification puts out of scope.
     - low
     - None. The copy is made at run time outside the project, read only by Yosys and OpenSTA, and removed after the run, because OpenSTA times a cell held by two libraries from the last one read (B6). Nothing of the kit's Liberty is committed or written into reflop's libraries.
     - ``tests/test_mapping.py`` (the copy lacks exactly the written cells and their kit twins, and is gone after the run)

The sizing sweep takes in rows T1, T4 and T5 of the third review of the plan. Its changed plan (the step rule, the base's load index, the cell centres, the energy points, the arcs of the delay labels, the special device at its top bin, the sweep's job control and the CI budget) was given to a reviewer who had no part in it, with the requirements only, and the plan that followed (the CI sample) to another. Their findings are D1 to D8 and E1 to E5.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Predicted tables on the base's own load index need T0 outside it for any k other than 1. With dfxtp_1's output floor at 0.646 the base must run from 0.0002 to 0.251 pF.
     - high
     - Every kit cell with storage is characterised by the full method on the kit's loads and two more, the first over 2.5 times 1.1 and the last times 1.1 over the output stage's floor. The written Liberty keeps the kit's load range (D2). ``predict`` writes each table on the base's load index times its own k, as a per-table ``index_2``, trimmed to the base points that just cover the kit's loads, and refuses a k outside the spread fitted in the sweep.
     - ``tests/test_sweep.py`` (the two loads by hand, the index times 0.646, 1 and 2.5 spans the kit's loads, a floor of 0 or 1.01 refused, the written tables keep the kit's range); the flow's dfxtp_1 on an 8 x 15 grid; ``tests/test_predict.py`` (k of 1.85 and 0.7 on a base whose corners all differ, each written value against g T0 + o at its base point, a k that cannot cover refused, a k just past the spread refused, one written point of a rise and a fall table by hand from the stored warp and the base table); ``signoff/predicted.toml`` in ``make check``
   * - T4
     - A variant that ran only its base's side state could be optimistic where scaling reorders the side states (dfrtp_4's clear arc, sdfxtp_2's four CLK to Q side states).
     - medium
     - Each variant screens every side state at the four corners of its training grid, runs the unmodified cell's choice and any side state slower at a corner by more than a quarter of the bound, and each point takes the largest delay.
     - ``tests/test_sweep.py`` (a side state planted slower at one corner, at the first and at the last, is run and taken; one within the share is not; a base side state the variant lacks fails); the side-state table of ``reports/tt_025C_1v80/sweep.md``
   * - T5
     - Two swept cells left about four variants a cell in CI, too few rows for a regressor.
     - high
     - CI sweeps dfxtp_1 alone, 15 variants besides the unmodified cell, and the CI sample of cells is cut (E1) so that they fit.
     - ``.ci/run`` on a clean clone of fae2958 under ``taskset -c 0,1``: green in 2804 s, the sweep 1087 s of it (``reflop:ci_budget:two_cores`` holds the parts); the held-out gate is ``reflop evaluate --gate`` in ``make model`` (row T5 of the model below)
   * - D1
     - Dropping the input-slew term of the step rule saved 19% of dfxtp_1's CLK to Q ngspice CPU (360 against 293 s) and 28% of dfrtp_4's (513 against 371 s), with every value of dfxtp_1's tables within 0.046 of the bound of the old rule's (one-off runs of ``arcs.characterise_arc`` on the code of 4f44d3d; dfrtp_4's values were not compared). On the first slew row the step then grows with the load until the internal-edge term takes over, at a load inside the grid, where the quarter-step check at the corners does not look.
     - high
     - Not taken. The rule keeps the tenth of the input slew.
     - the unchanged rule's tests in ``tests/test_arcs.py``
   * - D2
     - A library compared with the kit on an extended load index holds columns where the kit has none.
     - high
     - The Liberty is written on the loads within the kit's range (the kit's own and those refinement added between them); the extended tables are stored for the sweep and for prediction.
     - ``tests/test_sweep.py`` (extensions and points beyond the kit's last load dropped, a refined point inside kept); ``signoff run`` on the written libraries
   * - D3
     - The kit's second, fourth and sixth points as centres lie on every written index in slew, so no centre would test interpolation in slew.
     - medium
     - The centres are the arithmetic midpoints of the training intervals (dfxtp_1's slews 0.0316, 0.1677 and 0.8912 ns), one of them in the last interval.
     - ``tests/test_sweep.py`` (the midpoints, none on the kit's index)
   * - D4
     - A variant's energies (3 x 3 points per arc: the kit power index's first and last and the reference) hold no point between them, so energy between points is never compared for a variant.
     - low
     - None here. ``evaluate`` compares a held-out variant's 9 energy points, which no fit saw, and the reference load lies between points of the base's power index.
     - ``reflop evaluate``; an energy point inside the last interval of either axis is not run (M3)
   * - D5
     - The delay labels did not say which arcs they speak for, and a clear arc that shares the CLK to Q warp could miss twice the bound unseen.
     - high
     - delay_rise and delay_fall are the worst of the clock and data arcs (rising_edge, falling_edge, combinational), so a latch's D to Q counts and dfrtp_4's clear arc does not. Every arc's own points are stored with each variant as targets of their own.
     - ``tests/test_sweep.py`` (the worst in either order, a clear arc left out, a missing edge fails); the clear arc is a target of its own role, ``async_to_output``, in ``reflop fit``, and its misses stand in the full sweep's reports
   * - D6
     - A special_nfet_01v8 widened to 0.42 um becomes an nfet_01v8, which drives about 6% less at the bin edge (196.8 against 184.9 uA at 1.8 V, tt), so the labels jump where no width feature explains it.
     - medium
     - The specification asks for the substitution, and ngspice finds no special model at 0.42 um. Each variant records the devices substituted, for the features to count by stage.
     - ``tests/test_variants.py`` (0.42 um finds no special model in ngspice, a special device past its bins is substituted and recorded); ``tests/test_features.py`` (master 1.5 on dfxtp_1 counts two substitutions in the master)
   * - D7
     - A result left half written, or a changed ``.spiceinit``, could be read from the cache as finished.
     - medium
     - None needed. Cache entries are written to a temporary file and renamed, a garbled entry is run again, and ``.spiceinit``, the ngspice version and every included file are in the key.
     - ``tests/test_runner.py`` (a garbled entry is run again); ``tests/test_sweep.py`` (a changed variant netlist gives a new key)
   * - D8
     - With 3377 s of the 3600 used before any sweep, 15 variants at about 105 CPU s each could not fit on two cores.
     - high
     - The CI sample of directly characterised cells is cut (E1).
     - ``.ci/run`` on a clean clone of fae2958 under ``taskset -c 0,1``, 2804 s
   * - E1
     - With dfrtp_4, sdfxtp_2 and edfxtp_1 out of CI, a writer that dropped the ff group's ``clear`` or wrote RESET_B to Q as combinational would pass CI, since no CI cell has a reset.
     - high
     - CI characterises dfxtp_1, dlxtp_1, dlclkp_2 and inv_2 afresh and writes the other three from their stored results, kept in ``tests/cases/characterised/`` by ``make full-check``. Those carry the digest of the characteriser's sources, the ngspice version and each netlist's digest, and CI refuses them when any differs. CI then writes, maps and signs off all seven libraries and runs every test that reads the flow's results.
     - ``tests/test_stored.py`` (a changed source, ngspice or netlist refuses them, results of older code are not kept); ``make check``
   * - E2
     - The CI sweep holds one cell, so the topology split would have nothing to hold out and the leak fault nothing to leak.
     - medium
     - ``reflop split`` fails on an empty held-out set, so CI writes the sizing split alone. The disjoint check and the leak fault run on the six cells' split recomputed from the code, on names built as the sweep builds them.
     - ``tests/test_split.py``; the ``leak_topology_cell`` fault
   * - E3
     - A variant written on the base's index times k would end short of the kit's last load at k = 1.4, or run past max_capacitance at k near 1.
     - medium
     - ``predict`` writes each table on the run of base points times k that just spans the kit's loads, one point at or past each end, and its ``max_capacitance`` is the last written load.
     - ``tests/test_predict.py`` (the written index just covers the kit's first and last load at k above and below 1)
   * - E4
     - Centres fixed before k is fitted can fall on a written load (at k = 1.76 on a kit index of ratio 3.2) and miss the last interval of a written index.
     - medium
     - None here. The 25 points are run before any fit. Points on the index that a prediction writes need direct runs of their own, which signoff makes on a predicted library.
     - ``signoff/predicted.toml`` in ``make check`` (a grid point and a point between points of each table)
   * - E5
     - slave=0.8 on dfrtp_4 would take 0.42 um devices to 0.336 um, below every bin.
     - low
     - None needed. A width below its bin floor is raised to it, so the stage is built at 1.00 and named so, with a warning.
     - ``tests/test_sweep.py`` (slave=0.8 on dfrtp_4); ``tests/test_variants.py`` (legalisation just under each floor)

The model of a sweep takes in rows T2 and T5 of the third review. Its changed plan (the warp fitted by k alone with g and the offsets solved for each k, a transition sharing its edge's k, a weak pull of g towards 1, an energy form with two load terms, the family chosen by cross-validation, and a CI gate that let an energy miss be listed) was given to a reviewer who had no part in it, with the requirements only. Their findings are M1 to M8, and the plan was changed as the rows say.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T2
     - Targets kept by pin name have no training rows for sdfxtp_2's SCD and SCE, dlxtp_1's D to Q or dlclkp_2's GCLK, so evaluation would stop or drop them.
     - high
     - Targets are kept by role (clock, data, select, asynchronous pin; clock, data or asynchronous arc to output; leakage class by stored value, clock level and asserted reset), with the row's own pin descriptors. A role no training cell has is a miss by name, never a guess.
     - ``tests/test_roles.py`` (the roles of every pin and arc of the six cells by hand); ``tests/test_fit.py`` (an untrained role is not predicted and is named); ``reports/tt_025C_1v80/function.md`` (dlxtp_1's D to Q is not predicted)
   * - T5
     - With misses allowed as listed rows, the unseen-points gate could pass with no held-out variant within its bounds.
     - high
     - ``make check`` runs ``reflop split``, ``fit`` and ``evaluate --gate`` on the sizing split of its dfxtp_1 sweep, and every miss of any figure fails CI, listed or not (M1).
     - ``make model`` in ``make check``: 3 of 3 held-out variants within every bound, worst table 0.66 of the bound (run of ``make full-check`` at b6baa7c); ``tests/test_evaluate.py`` (the gate never lets a miss be listed)
   * - M1
     - The changed gate let two of the CI sample's three held-out variants pass while their CLK to Q energy missed by 1.02 and 1.39 of the bound, as listed rows, though energy at held-out points is an accuracy figure of the specification.
     - high
     - ``--gate`` fails on every miss, listed or not, and the energy fault was fixed at its source (M2).
     - ``tests/test_evaluate.py``; ``make model``
   * - M2
     - An arc's energy at 1.5 ns and 162 fF was measured with a step of about 100 ps, a tenth of the output transition. One variant rerun at a quarter of the step moved by 2.9 fJ on the rise and 3.2 fJ on the fall, so the direct runs were about 1.5 bounds off, in the base and in the variants.
     - high
     - An arc's energy step is held to 25 ps. On that variant the steps of 1, 1/2, 1/4 and 1/8 of the rule's gave 44.74, 41.00, 41.89 and 41.96 fJ on the rise and 42.28, 45.84, 45.50 and 45.58 fJ on the fall, so 25 ps is within 0.08 fJ of 12.5 ps. Every cell's and every variant's energy was measured again (``make full-check`` at b6baa7c).
     - ``tests/test_energy.py`` (the limit, a step just under it and one just past it); the kept results of b6baa7c. A standing convergence test at the corner is not written.
   * - M3
     - The slew-times-load energy term was fitted by the one corner point where s C is 28 times its next value, so it learnt the step error of M2 and carried it into every written energy.
     - medium
     - Dropped. With M2 fixed, one ratio per table, as the plan had it, leaves at most 0.38 of the bound on every variant of the CI sweep, and the CI sample's held-out energies are within 0.39.
     - ``tests/test_fit.py`` (a ratio and its worst point by hand); ``make model``. A variant's energy is run at no point inside the last interval of either axis (D4).
   * - M4
     - A weak variant pins its fitted k at the end of the range that keeps C / k on the base's index, and a regressor then predicts past it, off the index.
     - medium
     - ``evaluate`` counts a prediction read off the index as a miss with its reason, and ``fit`` names every table whose k ends on that range (12 in the full sweep, on dfrtp_4 and edfxtp_1). ``predict`` refuses a k outside the spread fitted in the sweep. Widening the base's index needs a new characterisation.
     - ``tests/test_warp.py`` (a given k off the index refused); ``tests/test_predict.py`` (a k just past either end of the spread); ``reflop:warp:k_on_bound``
   * - M5
     - The family chosen by the mean share can have one row far past the bound, where the gate is on the worst row.
     - medium
     - The family of the least worst row wins, the mean breaks ties, and a family that reads a row off the base's index is ruled out.
     - ``tests/test_fit.py`` (the choice in either order, an off-index family ruled out, the tie)
   * - M6
     - The function split's data to output role has no training rows, and a disjointness check by variant would pass a held-out cell's unmodified run leaking into training.
     - medium
     - A held-out family's unmodified cell is an anchor, read as the base of its warps and never a training row, and the cell lists are checked as well as the variant lists. A role with no training rows is a miss by name, and a group with fewer than three training variants fails the fit.
     - ``tests/test_split.py``; ``tests/test_fit.py``; ``reports/tt_025C_1v80/function.md``
   * - M7
     - A table written on the base's index times k reaches loads the variant was neither fitted nor checked on.
     - medium
     - ``predict`` writes the table on the base points that just span the kit's loads (E3), and signoff's direct runs on a predicted library check it between points.
     - ``signoff/predicted.toml`` in ``make check``
   * - M8
     - The inverse width ratio of a stage the cell lacks would be 1 / 0.
     - low
     - The inverse is taken only where the ratio is positive and is 0 otherwise.
     - ``tests/test_fit.py`` (a missing slave gives finite features)


A review of the model half and the kept results ran ``.ci/run`` on a clean clone, scored a fresh draw of variants against the stored model, and read the model code, the kept results and the pending list. Its findings were each checked against the code or a run.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The provenance of the kept results hashed the characteriser's Python and ``decks/*.sp`` but not ``decks/__init__.py``, which renders every deck, nor the device models the decks include, nor the kit Liberty that gives thresholds, slew derate and index. A change to any of them left dfrtp_4, sdfxtp_2 and edfxtp_1 written from old results.
     - high
     - ``stored.SOURCES`` covers every module that ``characterise/cell.py`` imports, directly or through others. A characterisation records the digests of the device-model files of its section and of the kit Liberty, ``reflop keep`` refuses results made under others, and ``make demo`` refuses kept results once any of them changes, naming which.
     - ``tests/test_stored.py`` (the imports of ``characterise/cell.py`` in a fresh interpreter against ``SOURCES``, and a changed model file, model order, kit Liberty, deck renderer, provenance without the Liberty, and result made under other kit files, each refused); the kept results of c6621b6
   * - P2
     - A split whose training list held the kept-out family's unmodified run, or one of its variants moved off the held-out list, kept the variant names apart, so ``fit`` and ``evaluate`` reported the family as unseen.
     - high
     - ``split.load`` reads the sweep the split was made from, rebuilds each side's cells from the sweep's records and runs the disjointness check, refusing the split with every problem named.
     - ``tests/test_split.py`` (a leaked anchor and a leaked variant refused on load, a name the sweep lacks, written cells unlike the variants, another sweep file, ``fit`` refusing a leaked split); ``tests/test_evaluate.py`` (``evaluate`` refusing a leaked anchor)
   * - P3
     - A miss counted as listed when its variant's name appeared inside any pending key, so a ``reflop:warp:`` or ``reflop:topology:`` row lifted a sizing miss.
     - medium
     - A miss is listed only under its own key, ``reflop:SPLIT:VARIANT``, or ``reflop:LABEL:VARIANT`` for a scored sweep.
     - ``tests/test_evaluate.py`` (rows of another split, a warp row, a longer name and a comment do not lift the miss)
   * - P4
     - The worst picks of the held-out check had no test with the worst elsewhere than last, so deleting the comparison in ``dataset.warp_shares`` scored the reference point alone and every test passed. A NaN share lost every comparison, so a garbled direct value was skipped and a NaN prediction scored 0.
     - medium
     - A NaN share counts as infinite and a part with no points is infinite with its reason. ``fit.warp_residual`` of a variant with no table fails rather than giving 0.
     - ``tests/test_dataset.py`` (the worst at the first and last grid point, a centre and the reference, below the base, just past the bound, NaN and empty parts); ``tests/test_fit.py`` (the worst fold row, the worst table of ``warp_residual`` and its place, each in both orders)
   * - P5
     - The CI gate's three held-out variants do not tell how the model holds on other sizings. A fresh draw of 8 dfxtp_1 variants (seed 20261221) has one miss, at an output scale below the least trained.
     - medium
     - ``reflop evaluate --split S --sweep LABEL`` scores another stored sweep against the stored model, refusing a shared training variant and a changed base, and is never a gate. Its misses are listed under ``reflop:LABEL:VARIANT``. ``predict`` refuses a scale outside the box of the training variants. A draw that reaches each stage's ends is ``reflop:trained_box``.
     - ``tests/test_evaluate.py`` (the score written apart from the split's evaluation, its refusals, the worst in either order); ``tests/test_predict.py`` (a scale just past each end of the box, the pooled box of a held-out family); the fresh run listed as ``reflop:fresh:sky130_fd_sc_hd__dfxtp_1__c175_m129_s213_o068``
   * - P7
     - The kit's dfxtp_4 stops with "Timestep too small" on the D source's branch at one point of its CLK to Q grid, so a kit cell could not be written.
     - medium
     - A deck that stops on a collapsing step runs again with every transient's step and largest step halved, then with gear integration at the halved step, instead of gmin stepping. The cache, the printed log and the stored results name the points of each such deck. A deck that still fails fails its cell.
     - ``tests/test_runner.py`` (a stand-in ngspice that stops once, twice and three times, the decks it was given, the cached fallback, other errors keeping gmin stepping); ``make dfxtp_4``, signed off by ``signoff/dfxtp_4.toml``

Prediction, its analysis and the timed paths take in row T3 of the third review, row Q3 of the fourth and the third review's smaller point on the regret pools.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T3
     - The ring sees a variant only as CLK pin capacitance, so a predicted dfxtp_1 whose CLK to Q tables are off by a factor of 2 passes it, and the timed-paths gate covers no written arc.
     - high
     - Beside the ring, ``reflop ring --chain`` times a ripple divider of a flop, a chain of open latches and a chain of clock gates, in ngspice and in OpenSTA from the written Liberty, within 10%. Both gate CI.
     - ``make ring`` in ``make check`` (ring of 11 and chain of 4 on the characterised dfxtp_1, dlxtp_1 and dlclkp_2 and the predicted c189_m155_s147_o174, a held-out variant of the sweep drawn pinned); ``tests/test_ring.py`` (a copy of the written dfxtp_1 with CLK to Q doubled passes the ring and fails the divider, +2.31% against +97.8% and +98.0% at 11 and 4 stages)
   * - Q3
     - OpenSTA cannot time a chain of open latches as one path.
     - high
     - OpenSTA's figure for the latch chain is the sum of each stage's D to Q delay from ``report_dcalc`` at the slew and load it finds there. With OpenSTA 3.1.0 a tied ``1'b1`` GATE gave a path with no delay after the first stage, a free GATE port no path, and ``set_case_analysis 1`` a path equal to the sum. OpenSTA carries no slew through a latch's D to Q arc, so the next D sees the GATE to Q arc's slew.
     - ``tests/test_ring.py`` (both stages of a stand-in latch chain by hand); the latch chain in ``make ring``
   * - Regret pools
     - Pools of 12 variants a cell make a 5% budget round to one, so the two budgets of the report give the same figure.
     - low
     - The regret report says where two budgets take the same count in a pool. Pools of 40 variants a cell come from a regret sweep with another seed, outside CI.
     - ``tests/test_regret.py`` (a budget rounded up, the note where two budgets coincide); the regret sweep of 40 variants of each of the six cells (``make regret-pools`` at 7e8915a, 246 drawn plainly with seed 40, 2 failed), scored by the three models in ``reports/tt_025C_1v80/regret_pools.*.md``, where 5% takes two variants, and by the learning curve in ``reports/tt_025C_1v80/learning.md``

The anchored mode of ``predict`` and ``evaluate`` was given, as a changed plan, to a reviewer who had no part in it, with the requirements only. Their findings are A1 to A9.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - Two anchors share the least slew, so they see only the load slope g / k. A model k 17% off on a dfxtp_1 variant with a stronger output stage (worked with an assumed table) leaves g wrong by the same share, and the error grows with slew: 26.3 ps against a 22.6 ps bound at 1.51 ns, where one anchor was exact.
     - high
     - None in the form. Solving g and o0 is the plan's (fourth review, P6), and its measured figures favour it. The modes are measured side by side on every split, so a case of this kind shows as a two-anchor miss listed under its mode.
     - the table of modes in ``reports/tt_025C_1v80/sizing.md``, ``topology.md`` and ``function.md``; ``reflop:SPLIT:anchor2:VARIANT`` rows
   * - A2
     - One energy ratio at the reference point is exact there, and a table whose shape in slew changes with sizing (a larger clock buffer's short-circuit energy) misses elsewhere.
     - high
     - ``evaluate`` scores an anchored energy table at every energy point of the held-out variant's sweep (the first, reference and last slew and load), not only at the reference point, so such a miss is counted.
     - ``tests/test_anchor.py`` (the ratio at the reference point by hand); the energy rows of the table of modes
   * - A3
     - Anchors at the least slew screen side states only there, so an sdfxtp_2 side state 3% slower at 1.51 ns alone would never be run.
     - medium
     - Every side state is screened at the four corners of the training grid at every count, as a sweep variant screens them, and each anchor point takes the worst of those run.
     - ``tests/test_anchor.py`` (a side state planted slower at one anchor point, taken at every count, screened at the corners)
   * - A4
     - A latch's D to Q arc has no trained role in the function split, and one or two anchors keep the model's k and o1.
     - medium
     - Refused by name below four anchors, in ``predict``; ``evaluate`` counts it as not predicted in those modes.
     - ``tests/test_anchor.py`` (a role the model lacks is anchored only by four points)
   * - A5
     - Four anchors on a cell with no stored model have no leakage and no held-out error.
     - medium
     - Refused as any cell that the stored model holds no unmodified run of.
     - ``tests/test_anchor.py`` (dlxtp_1 on the CI sample's model refused with two anchors)
   * - A6
     - The default mode is zero-shot, while CI gated only two anchors.
     - medium
     - None needed: CI gates both. ``make check`` runs ``evaluate --gate`` in both modes and signs off both ``signoff/predicted.toml`` and ``signoff/anchored.toml``.
     - ``make model``, ``make predict`` and ``make anchored`` in ``make check``
   * - A7
     - ``predict`` took the worst of every side state at its anchors, ``evaluate`` the sweep's worst of those it ran, so the held-out error quoted in a header was not of the same mode.
     - low
     - With A3 both take the worst of the side states run after a screen at the corners.
     - ``tests/test_anchor.py`` (an anchor's values on a held-out variant of the CI sample against the sweep's)
   * - A8
     - The cost was stated as N transients an arc, though screens, pins and energy points add to it.
     - low
     - The cost is reported as measured transients and CPU seconds of every deck the anchors run.
     - the header of each anchored Liberty; the cost table in the README
   * - A9
     - The unseen-topology set holds 11 variants where 12 were drawn.
     - low
     - None needed: sdfxtp_2__c233_m183_s149_o141 failed in the sweep and is listed.
     - ``reflop:sweep:sdfxtp_2__c233_m183_s149_o141``

The zero-shot model across the six cells (targets relative to the cell, labels taken from the predicted figures, per-cell terms, the pinned draw and the trained box, the learning curve) was given as a changed plan to a reviewer who had no part in it, with the requirements only. The warp's new form went to a second reviewer in the same way. Their findings are Z1 to Z10 and W1 to W6, beside the rows of the changes themselves.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z0
     - A regressor pooled over cells saw o0 and k as absolute figures of cells whose delays differ, about ten variants each, and held 2 of 18 held-out sizings of the full sweep.
     - high
     - A warp's targets are log g, log k less the log of the variant's output stage scale, o0 and o1 times the reference slew as shares of the unmodified cell's own value of that table at the reference condition, and log m. The labels are no longer regressed: they are taken from the predicted tables, leakage states and clock energy by the sweep's own rules, so a label always agrees with its Liberty. A model fitted on the old targets is refused.
     - ``tests/test_dataset.py`` (each target by hand and back, a frame of the other edge's table moving the offset, labels from direct figures equal to the sweep's rules, a label whose figure is not predicted left unpredicted); ``tests/test_fit.py`` (a model of other targets refused)
   * - Z1
     - The users' example ``reflop predict dfrtp_4 --scale clkbuf=1.4,slave=0.8`` might be refused, as a slave of 0.8 lies under the trained box.
     - medium
     - None needed. Every slave device of dfrtp_4 sits at its bin minimum, so legalisation builds s100 and warns, and the box sees 1.0.
     - ``tests/test_variants.py`` (a slave of 0.8 on a flop whose slave devices sit at their bin minimum builds s100 and warns); ``make variants`` (dfrtp_4 at clkbuf=1.4,slave=0.8 built as c140_m100_s100_o100)
   * - Z2
     - The warp's form was chosen on the full sweep's variants, held-out ones included, so the split figures were seen by that choice.
     - high
     - The form and its constants are frozen. The figures no choice saw are the regret pools (40 variants a cell, drawn plainly with seed 40; those of dfrtp_4, sdfxtp_2 and edfxtp_1 were drawn while the form was chosen and never read by it), scored in ``reports/tt_025C_1v80/regret_pools.*.md`` and by the learning curve. The split reports say so.
     - ``reports/tt_025C_1v80/learning.md``; the regret pool reports
   * - Z3
     - The feature fault would do nothing if the model were fitted again with the patched builder, because a fixed swap of columns is learned.
     - high
     - None needed: the fault rebuilds only the predicted libraries, with the model that the clean run stored.
     - ``[[fault]]`` of ``signoff/predicted.toml``, caught on every run of ``make check``
   * - Z4
     - With the end variants always training, the sizing split holds out only interior sizings, so its share says nothing of the corners.
     - medium
     - The learning curve scores pools drawn plainly, corners and all, and is the figure the README gives for unseen sizings. ``predict`` refuses a scale outside the box by stage.
     - ``reports/tt_025C_1v80/learning.md``; ``tests/test_predict.py`` (a scale just past each end of the box)
   * - Z5
     - A written table would read the base off its load index where C / k leaves it.
     - medium
     - None needed: a predicted table is written at the base's own loads times k, so every written load maps onto a base point, and the index just covers the kit's range.
     - ``tests/test_predict.py`` (a written table on the base's points times k, just covering the kit's loads)
   * - Z6
     - A variant of an unseen cell outside the box of every training variant would be dropped, and the split would look better.
     - medium
     - It is left out of the split by name with the stage, its scale and the box, and ``evaluate`` counts it as not predicted, a miss that fails unless listed under ``reflop:SPLIT:VARIANT``. The box is checked on the stages the variant has, so a latch's missing slave is no miss. An empty held-out set fails.
     - ``tests/test_split.py`` (a held-out cell outside every box left out by name, a held-out variant just inside and just past its box on load, an end variant held out refused); ``tests/test_evaluate.py`` (a variant outside every box a miss until listed, and always under the gate)
   * - Z7
     - The corrected form fits its ridge on in-sample residuals, which a Gaussian process or boosting leaves near zero, and per-cell terms fitted once would leak into the cross-validation.
     - low
     - Every per-cell term is refitted inside each fold on that fold's training rows, so no held-back row is seen. The weak correction stays; cross-validation picks it only where it helps, and each report's regressor table shows the forms.
     - ``tests/test_fit.py`` (two cells differing by a constant take a per-cell term that cross-validation prefers; a term of a held-out cell refused)
   * - Z8
     - The anchored modes score the anchors' own points, and the learning curve could plot a size the fit did not take.
     - low
     - None needed for the gate: an anchor is a grid point, the worst share is a maximum, and the centres and reference, where the labels are read, are never anchors. The learning curve plots each fit's actual mean count of training variants a cell and lists each cell's count.
     - ``tests/test_learning.py`` (a size under the count of end variants takes them all)
   * - Z9
     - Predicted and direct labels come from one rule, so a fault in the rule cancels out of the error.
     - low
     - The rule is checked by hand: delays of a clock arc beside a larger clear arc, which is no label, the mean of two leakage states and the clock energy of two edges.
     - ``tests/test_dataset.py`` (labels from direct figures)
   * - Z10
     - The topology split is not zero-shot, as sdfxtp_2's unmodified cell is characterised directly and gives the warp's base and the reference values.
     - low
     - None needed: the README says so, and the unmodified cell is an anchor of the split, never a training row.
     - ``tests/test_split.py`` (an anchor on the training side refused)
   * - Z11
     - Each held-out variant of the CI sample lay in the box, but drawn plainly the box of a sizing split did not reach the ends, and the fresh draw's miss lay at output 0.68, under the least trained 0.69.
     - high
     - A training sweep moves each stage's least draw to its floor and its greatest to 2.5 (``reflop sweep``, ``--draw plain`` for pools). The variants holding an end always train, and loading a split refuses a held-out variant outside its training box.
     - ``tests/test_sweep.py`` (both ends in either order, the inner strata kept); ``tests/test_split.py``; ``tests/test_learning.py``
   * - Z12
     - ``reflop evaluate`` scores a warp up to one interval past the base's last load, while ``predict`` wrote only base points times k and refused a k whose index fell short of the kit's last load. So edfxtp_1 c134_m187_s173_o075 of the full sweep, found within every bound (0.972 of the bound), was refused by ``make full-predicted`` (k = 0.548 reaching 0.160 of the kit's 0.171 pF).
     - medium
     - Where the kit's last load over k lies within the warp's reach, it is written in place of the base's last point. At each slew the warp is a straight line in load over the base's last interval and past it, so the written table read linearly is the warp that was scored, and no short last interval is written. Past the reach the prediction is still refused. A review of the change with the requirements only found that the reach could write values past what evaluate had scored: the point written is the kit's last load, a point of every held-out variant's grid, and the variant refused before passed all 23 signoff items once written (6.17% worst, a slew between points).
     - ``tests/test_predict.py`` (the written point by hand, linear reads at three places of the last interval and off the grid in slew, a k just inside and one just past the reach); ``make full-predicted`` at fb6e38a (reports/tt_025C_1v80/predicted.md)
   * - W1
     - A predicted table written at the base's slews alone is read linearly across the bend that m moves, so the tool's value between written slews is not the warp's.
     - high
     - Each table is written on the base's slews and m times each of them that falls among them, so linear reading between written points gives the warp itself.
     - ``tests/test_predict.py`` (a written table read between its points equals the warp, inside the interval that holds the moved bend and in the last interval; the base's slews alone miss by more than the bound)
   * - W2
     - The constants of the form (the clip of m, the two loads it is read at, the pull on a transition's k, the reach past the last load) were chosen with held-out variants in view.
     - high
     - As Z2: frozen, and scored on the regret pools.
     - the regret pool reports; ``reports/tt_025C_1v80/learning.md``
   * - W3
     - A timing tool extrapolates a written table past anything the fit checked.
     - medium
     - None needed past what the kit's own tables allow: the written loads cover the kit's range, ``max_capacitance`` is the last written load, and the grid's 1.5 ns slew is scored at s / m, where the base is read past its last slew.
     - ``tests/test_warp.py`` (a read just past each reach refused)
   * - W4
     - m of a transition is taken from its own table, while the slow-input tail is set by the delay to the output stage.
     - medium
     - Measured on the full sweep at 3595157: m of a transition differs from its delay's by 7.5% at the median, and taking the delay's m for both raised the worst warp residual from 0.989 to 1.072 of the bound with two variants past 0.75 either way. Each table keeps its own m. No m reached its clip.
     - the run described; the warp residual ``reflop fit`` prints
   * - W5
     - With four anchors, m is read at one anchor, which is then scored.
     - low
     - None needed for the gate, as for Z8.
     - ``tests/test_anchor.py``
   * - W6
     - k cannot pass the base's first load, so a variant at output 2.5 learns the cap and not its drive.
     - low
     - The base's load index reaches the kit's first load over 2.75, so k up to 2.75 is read on measured points. The tables whose k ends on a limit are named by ``reflop fit`` and listed in ``reflop:warp:k_on_bound``.
     - the warp report of ``reflop fit``
