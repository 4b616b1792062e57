=====================================================================
Tyresamplebank design review
=====================================================================

1. Scope
========

The plan was reviewed before any circuit was drawn, by reading cases through it against the
kit's model files. A second reading of the plan added two cases (S1, S2). The first whole-circuit
cut was then read and run again (R12 to R19), the drawn core was read and run again
(R20 to R27), and each of those findings names the run that
covers it. A clean-clone run without ``PYTHON_EXE`` added S3, and the clean-clone run of b5af02c
added S4 to S6. The power-down added R28, R29 and S7 to S10, and its first clean-clone run R30 and S11. Each finding below has
its failing case, its severity, the fix that is now in the circuit or the benches, and the test or
run that covers it. A covering bench that has not met its figure yet is listed in
``signoff/pending``.

2. Findings
===========

The following table holds every finding with its fix and its covering test.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Back-to-back reads with one 20 ns low cycle leave ZR closed for at most 16 ns, so SUM keeps
       0.3 to 1.1 V of the previous read and the next read is off by 0.15 to 0.5 V.
     - serious
     - CLK stays low at least 300 ns after a read (15 cycles), so ZR is closed at least 220 ns
       with the slower closing sequence of the RT and ZR edges.
     - ``function`` reads 16 cells alternating 0.5 V and 2.5 V at that timing.
   * - R2
     - Latches that are transparent while CLK is low pass a new address during the closing
       sequence, and an unaddressed WB or RB closes for up to t_bp.
     - serious
     - Address and mode latches are enabled by the clock generator's IDLE, which is high only
       after ZR has closed again. The datasheet hold time is 40 ns.
     - ``select_timing`` in ``signoff/tsb_blocks.toml`` toggles the pins at CLK fall -1, 0 and
       +1 ns at tt, sf and fs, and holds the highest unaddressed gate voltage to 0.3 V and t_no
       and t_bp to 2 ns. ``function`` writes rows 0 to 3 back to back and reads right after a
       write.
   * - R3
     - A trim current copied from the bias scales with the pair's overdrive while the offset does
       not, leaving 1.5 to 2.3 mV at 125 C after a 27 C trim.
     - serious
     - Input pair in strong inversion on the constant-gm bias, and a trim unit current of
       VCM / R_trim from an rppd matched to the bias resistor.
     - ``trim_lsb`` in ``signoff/tsb_blocks.toml`` prints the input-referred LSB at codes +1, -1,
       +15 and -15 at -40, 27 and 125 C as a ratio to its 27 C value, at every corner, and holds
       the change to 5%. ``offset`` (``make offset``) measures at 125 C and 3.0 V.
   * - R4
     - RT and ZR channel charge left on T makes reads destructive, 0.6 to 1.25 mV a read.
     - serious
     - RT and ZR gates fall as RC discharges of a MIM load through rppd (tau 19 ns and 3 ns), so
       their slope moves only with the passives' corners and their channel charge leaves through
       the amplifier while the loop holds both sides.
     - ``function`` reads one cell 16 times and counts a shift above 1 mV as an error.
   * - R5
     - The offset row alone is 1,500 transients, about fifteen times the planned CI time.
     - major
     - Runs are budgeted by count, one ngspice process per sample, planted faults on short rows.
     - ``doc/cpu_time.rst`` keeps the CPU time of one run of each bench. The offset sweep costs
       6.5 CPU-minutes a sample, so its 100 runs are a make target until a sample is cheaper.
   * - R6
     - The model referenced the gain error to 0 V, off by 0.17 to 0.32 mV at the range ends.
     - major
     - Gain error is referenced to VCM in the model and in every bench.
     - ``tests/test_model.py``: a gain error of 1e-4 reads VCM without error and 2.5 V
       0.13 mV low.
   * - R7
     - The summing-node reset noise was budgeted two times low.
     - major
     - Reset term is (C_SUM / C) times the unity-gain noise frozen on SUM, with C_SUM at most
       0.6 pF.
     - ``noise`` prints the sampling, reset and read terms apart.
   * - R8
     - An input above VCM + 1.6 V pulls SUM below ground at its read, and a weak VCM source lets
       the VCM bus go below ground at a write.
     - major
     - Absolute limits in the datasheet (VIN at most VCM + 1.6 V, VCM source at most 200 Ohm).
     - ``function`` prints the lowest SUM and VCM bus voltages.
   * - R9
     - A fixed 4 pF load hides the ADC's sampling kick.
     - major
     - Every read bench loads VOUT with a kit-transistor track switch and 4 pF that holds the
       previous sample.
     - ``settle``, ``function``, ``inl`` and ``offset``.
   * - R10
     - A 10-cycle write is exactly 200 ns at the pins.
     - minor
     - Writes are 11 cycles.
     - Sequencer bench, when the sequencer is built (pending).
   * - R11
     - RT and RB resistance in the read loop adds a pole near 9 MHz.
     - major
     - The loop bench measures the read loop with RT and RB as the cell's transistors.
     - ``loop`` prints the worse of the reset and read loops.
   * - S1
     - The ADC starts tracking at CLK rise while ZR is still closed, so the kick of its 4 pF is
       pulled onto SUM and trapped there when ZR opens.
     - serious
     - The ADC tracks from one sequencer cycle (20 ns) after CLK rises, when ZR is open, until
       20 ns before CLK falls. Settling is still timed from CLK rise.
     - Every read bench drives its ADC switch with this timing (``benches/seqgen.py``).
   * - S2
     - A sequencer reset in the middle of a read returns CLK low for only a few cycles, so ZR is
       closed for about 30 ns instead of 200 ns and the next read is off by up to 90 mV.
     - serious
     - Reset must enter the busy state with CLK low for the full read low time (15 cycles)
       before a command is accepted.
     - ``seq_bench`` runs the self-checking testbench of ``rtl/tsb_seq.sv``, whose reset case
       asserts reset in the middle of a read and checks 15 cycles of CLK low and busy before a
       command is taken. The planted fault ``tests/faults/seq_short_read_low.patch`` cuts the read
       low time by one cycle and is caught there.
   * - R12
     - The offset rows were not run in CI, and the one sample measured missed (-1.95 mV after
       trim at 125 C and 3.6 V, no read at 125 C and 3.0 V).
     - serious
     - The offset bench simulates the read path of cell 0 (bias, trim DAC, clock generator,
       amplifier, the whole array as bus load, and the select instances that drive cell 0 and
       ZR), runs the trim search as write-read cycles, and takes each of the other eight
       temperature and supply points as one write and read from its own operating point, at
       reltol 1e-3 and ending 2 ns after the strobe. A last code-0 read must equal the search's
       first read within 20 uV, which shows that one mismatch draw holds across the sample.
     - ``offset`` in ``signoff/tyresamplebank.toml`` runs offset_trimmed, offset_untrimmed and
       trim_residual with all 100 samples. Records in ``doc/offset_runs.rst``.
   * - R13
     - Finite gain moves every read toward VCM by (C_SUM / C)(VOUT - VCM) / A.
     - serious
     - The second-stage driver is w=128u l=2u, which gives 88.9 dB or more from OUT = 0.5 to
       2.5 V at every corner and crossing (85.5 dB at ff before). B was dragged after the read
       at sf (design note 3.9), and RB now follows its own RT line. Reads on the extracted array
       still move by about 1.1e-3 of the cell's distance from VCM a read (design note 3.10), so
       the function rows stay open.
     - ``amp_gain`` in ``signoff/tsb_blocks.toml`` and ``signoff/tsb_readamp.toml``. ``function``
       reads a 0.5 V and a 2.5 V cell 16 times each, in turn, so the ADC holds the opposite value.
   * - R14
     - The trimmed offset follows VDD because the switch gates swing to VDD.
     - serious
     - At a fixed code the amplifier moves -0.02 to -0.08 mV/V, so it is cleared. The pedestal
       moves -0.62 to -0.74 mV/V at 125 C and about as much at -40 and 27 C, so there is no
       separate 125 C term. WT (+0.36 to +0.40 mV/V) and RT with ZR (-1.0 to -1.14 mV/V) pull
       apart, and WT is now 1.7 um wide so that its term cancels theirs (-0.09 to -0.23 mV/V).
     - ``offset`` (supply split by ``benches/offset.py --split``), records in
       ``doc/offset_runs.rst``.
   * - R15
     - A channel that steps right after a write's CLK fall drags T below ground, because WB
       opened about 55 ns after WT.
     - serious
     - The write's bottom-plate phase is PHE held by two weak inverters, so WB opens 5.8 to
       7.3 ns after WT. The channel hold after a write's CLK fall is 40 ns.
     - ``function`` steps every channel to the opposite full scale 40 ns after each write's CLK
       fall, both directions, at every corner.
   * - R16
     - The noise bench fixed C_SUM and C, so a layout could not change the figure.
     - major
     - The bench instantiates the array and measures C_SUM (every switch open, OUT held) and C
       (the read loop's feedback) on the netlist it simulates. The post script scales the reset
       term by their ratio.
     - ``noise``; ``tests/test_noise_post.py`` doubles C_SUM and expects the reset term to
       double.
   * - R17
     - Lines that couple into SUM after layout shift every read.
     - major
     - In the drawn array every gate line crosses SUM on Metal3 while SUM runs on Metal2 between
       VSS lines, and no clock line enters the array. The extracted RT line couplings into SUM
       are 33 to 123 aF, by column.
     - ``function`` and ``offset`` run on the extracted array. ``function`` prints every cell's
       read error, its pedestal about the 16 cells' mean and the mean step a read of the two
       repeated cells. ``offset`` prints cell 0's pedestal at each point.
   * - R18
     - The function bench stopped at ss with timestep too small on VCM.
     - minor
     - The stop did not recur in the ss run after the second-stage and select changes. Its cause
       was not isolated.
     - ``function`` at ss.
   * - R19
     - The select timing check judged the gates at 0.4 V.
     - minor
     - Each switch is judged 0.5 V past the lowest source it can see: 1.7 V for WT, RT and ZR
       (channel at VCM), 1.0 V for the nMOS halves and 2.0 V for the pMOS halves of WB and RB.
     - ``select_timing`` in ``signoff/tsb_blocks.toml`` at tt, sf and fs.
   * - R20
     - The read loop holds a second feedback capacitor. SUM and the read cell's top plate saw
       1.9 fF to OUT in the first drawn blocks, charged to VOUT - VCM in every read and kept when
       RT opens. Each read moved the cell by about 1e-3 of its distance from VCM.
     - serious
     - SUM in a VCM tube in the array and ZR as a T-switch in the amplifier (R21). The function
       bench at tt on the extracted blocks now gives a read loss e of 44 ppm against 1117 ppm,
       and one error where there were two (design note 3.12).
     - ``function`` and ``function_tt`` in ``signoff/tyresamplebank.toml``, open in
       ``signoff/pending`` with three attempts in design note 3.12.
   * - R21
     - The read loss had more paths than the SUM-to-OUT line: 1.47 fF SUM to OUT, 0.33 fF from
       the read cell's B to SUM, 0.06 fF from its T to OUT and 0.36 fF through the 15 floating
       plate pairs in the array, and 0.42 fF in the amplifier.
     - serious
     - SUM runs on Metal4 in a tube of VCM walls, floor and roof, OUT and L at the far side of
       the strip, a VCM lid over the OUT lines, and ZR is a T-switch whose middle node is
       clamped to VCM in a read. The effective C_FB fell to 0.024 fF in the array and
       0.001 fF in the amplifier at 100 kHz (``doc/array_cfb.rst``, ``doc/readamp_cfb.rst``).
     - ``feedback_cap`` rows ``array_feedback_cap`` (at most 0.04 fF) and ``amp_feedback_cap``
       (at most 0.01 fF) at tt, ss and ff in the blocks' own configurations, with
       ``tests/test_feedback_cap.py`` on stand-in netlists. The function bench prints e and s0.
   * - R22
     - A cell at VCM moved about +80 uV a read, which alone fails the 16-read limit.
     - serious
     - With the redrawn blocks the shift solved from the function bench at tt is -28.8 uV a
       read. Its cancellation is recorded as an attempt in design note 3.12.
     - ``read_shift0_uv`` printed by ``function`` at every corner, open with the function rows.
   * - R23
     - The droop figure held one read's loss, about 1.4 mV of the 1.45 mV recorded.
     - major
     - Cells 0 and 1 are read twice back to back for one read's own step, cells 2 and 3 before
       and after the 100 us hold, and the droop is the hold's change net of that step. At ff and
       125 C it gives 0.033 mV on the extracted blocks.
     - ``droop`` at ff and 125 C, and the planted fault ``cell_top_leak``
       (``tests/faults/cell_top_leak.patch``, an off nMOS from cell 2's top plate to VSS), which
       the droop row catches.
   * - R24
     - Noise at ff, 3.0 V, 125 C gave 162 uV against 150 uV, on the schematic blocks.
     - serious
     - The crossings ran on the schematic blocks, whose SUM has no wiring and keeps collecting
       noise above 1 GHz. They now run on the extracted array and amplifier, and the bench holds
       SUM through 1 GOhm with a nodeset, so that its operating point converges directly and is
       not railed. ff_low gives 139.7 uV, ff 137.9 uV (``doc/noise_low_supply.rst``).
     - ``make crossings`` (``noise`` at ``ff_low``), outside CI, and ``noise`` at ss and ff at
       125 C in ``signoff/tyresamplebank.toml``.
   * - R25
     - SUM had 222 fF of its 262 fF to VSS through its shields, so a VSS step against VCM
       reached VOUT as 0.12 V/V. No deck moved VSS.
     - major
     - Every shield of SUM returns to VCM. SUM's capacitance to VSS with cell 0 selected fell
       to 15.7 fF, and a 10 mV VSS step moves the read by 0.137 mV at tt against 1.29 mV. The
       rest is the substrate under SUM and T, the unselected RT gates and the amplifier's mirror
       node (``doc/supply_step.rst``), and the row stays open.
     - ``supply_step`` in ``signoff/tyresamplebank.toml`` at tt, which steps VSS and then VDD by
       10 mV through 1 Ohm during a read (``benches/supply_step.sp``, tests of the deck in
       ``tests/test_seqgen.py``).
   * - R26
     - ``make`` on a fresh clone stopped with "there is no file build/gds/tsb_array.gds", because
       only ``make check`` drew the layout. ``make bench``, ``make offset`` and ``make crossings``
       failed the same way.
     - major
     - Every target that simulates depends on the Python packages, the drawn blocks and the
       sequencer built for d_cosim.
     - ``tests/test_make.py`` runs ``make -n`` of each simulating target in a copy of the tracked
       files alone and finds both layout scripts in its plan before the simulation.
   * - R27
     - On a machine about twice as slow (settle at tt 317 CPU-s against 152), the function bench
       at tt and ss and function_cosim at tt gave no value after signoff's 30 minutes, and the
       whole check took 139 minutes.
     - serious
     - A yardstick run beside every CPU figure, the access decks' largest step set to 20 ns, the
       offset, model and select_timing benches cut by 10 to 42%, and ``minutes`` set on the
       function benches at three times their slowest run. The whole run is still above its
       250 CPU-minute budget and stays open in ``signoff/pending``.
     - ``doc/cpu_time.rst`` and the CI run recorded there.
   * - S3
     - With ``PYTHON_EXE`` unset, ``make`` ran the layout scripts with ``python3``, which the
       Makefile's PATH resolves to the venv's Python, which has no klayout module. ``.ci/run``
       checked ``python3`` before the venv was made and passed, and ``make check`` then stopped
       with "No module named 'klayout'" (clean-clone run of 3b22ecd with ``PYTHON_EXE`` left
       out of the environment).
     - major
     - The Makefile resolves ``python3`` to its full path before it puts the venv in front of
       PATH.
     - ``tests/test_make.py`` runs ``make -n layout`` without ``PYTHON_EXE`` and requires the
       python3 that PATH gives, outside the venv.
   * - S4
     - The model bench gave no value at ff: the servo deck's first operating point (trim code
       -15, 125 C, 3.6 V) failed gmin stepping, source stepping and the transient op, with every
       node NaN, once the amplifier's reset became a T-switch (clean-clone run of b5af02c). The
       model rows were not run at ff after that redraw.
     - major
     - The servo decks start SUM and OUT at VCM with a nodeset. It sets only the first guess.
       At tt the amplifier, grid and one mismatch deck give the same offsets and gain table
       within 20 nV (``doc/model.rst`` section 9).
     - ``model`` at ff in ``signoff/tyresamplebank.toml``, and
       ``tests/test_model_bench.py::test_servo_decks_start_sum_and_out_at_vcm``.
   * - S5
     - At sf, 125 C and 3.0 V, two of the model bench's ramp points read 1.498 V, an empty cell.
       At reltol 1e-3 and trtol 20, the solver flipped the closed D0 and D1 latches within one
       time step, so the write went to row 3. At reltol 1e-4, or at trtol 7, the latch holds.
     - serious
     - Every point of the offset and model benches checks that WT of the read's row was high in
       each write, and that the read cell's RT was high at the strobe. A point that fails the
       check is run again at the next setting, and fails the bench if every setting fails
       (``doc/offset_runs.rst`` section 10).
     - ``tests/test_offset_bench.py::test_point_whose_cell_is_not_selected_fails``, and
       ``model`` at sf.
   * - S6
     - The model's noise deck read the capacitances at 10 Hz. Since the noise bench holds SUM
       through 1 GOhm (R24), that resistor dominated there: the cell read as 16.0 pF, and the
       model's noise as 251 uV.
     - major
     - The model's copy of the deck measures at 10 kHz, where the cell's reactance is 1/125 of
       the resistor (``doc/model.rst`` section 9).
     - ``tests/test_model_bench.py::test_noise_deck_capacitances_above_the_sum_resistor``, and
       ``model_snr`` at every corner.
   * - R28
     - With PD on the 80 um gate of the bias start-up pull-up, PD's rising edge coupled the kick
       node to 3.7 V with VDD at 3.0 V at sf. The kick transistor turned on against the VBP
       pull-up, and the wake run stopped at VBN and the kick node.
     - serious
     - The pull-up's gate stays on VSS and a small pMOS (XSPS) switches its source. The kick
       node stays within 45 mV of VSS as PD rises (``doc/power_down.rst`` section 3.1).
     - ``wake`` at every corner, and ``startup`` with its PD-fall case at -40 and 125 C.
   * - R29
     - A park switch left out is not seen by any 100 us power-down row. ZR is closed in a sleep,
       so either switch parks both OUT and SUM, and with both removed OUT and SUM settle near
       0.96 V and the hold at ff and 125 C is unchanged at 0.0315 mV.
     - minor
     - The planted power-down fault is the start-up pull-up's switch left out, which the
       ``sleep_current`` row catches (573 nA at tt). The park switches stay, because a sleep much
       longer than 100 us lets OUT and SUM drift (``doc/power_down.rst`` section 3.4).
     - ``[[fault]] sleep_pullup_on`` on ``sleep_current``.
   * - S7
     - The read-path netlist of the offset and model benches held WR and RD at VSS once they
       reached the select through tsb_power, because every select input driven through a
       transistor was held, and no access ran.
     - major
     - Only the indexed switch lines (WT, WB, WBN, RT, RB, RBN) are held.
     - ``tests/test_readpath.py::test_gated_mode_inputs_are_not_held``.
   * - S8
     - The sleep deck stopped with "timestep too small" at VCM as PD fell after the 100 us sleep
       at tt, with RD left high through the sleep, so the gated RD switched with PD's edge.
     - major
     - The sequence returns the pins to idle before PD rises and moves the input lines 200 ns
       before PD falls.
     - ``sleep`` at tt and ff, and
       ``tests/test_seqgen.py::test_sleep_sets_pd_and_the_next_access_starts_as_it_falls``.
   * - S9
     - The start-up deck read ``up_$ramp[last]`` as an index into the loop variable, so every
       90% time came out as 0.
     - serious
     - The vector is copied before it is indexed.
     - ``startup`` at every corner, and ``[[fault]] startup_missing``, which gives 999 in every
       case.
   * - S10
     - ngspice lowercases the deck, ``sim_args`` of d_cosim included, so the sequencer program
       under a path with capitals is not found. ngspice then runs on with a sequencer that drives
       nothing.
     - minor
     - Not mended in the deck: from a clone under a path with capitals, function_cosim gives no
       pattern reads or hangs, and its row fails. The test of the cosim deck's logic builds the
       program in its own folder and names it relative to the deck.
     - ``tests/test_seqgen.py::test_cosim_deck_logic_takes_every_command``.
   * - S11
     - In the clean-clone run of 7be911c, the supply-step deck's operating point failed at tt on
       the sparse solver once the power-down block was in, so the row gave no value.
     - major
     - The deck starts VDD and VSS at their sources with a nodeset (0.143 mV in a later
       ``signoff sim`` run at tt).
     - ``tests/test_seqgen.py::test_supply_step_starts_the_supplies_at_their_sources``, and
       ``supply_step`` at tt.
   * - R30
     - In the same run the model bench read its 0.875 V ramp point at ss 2.7 mV off its
       neighbours, and offset samples ff 2 and sf 11 stopped with "timestep too small" at every
       solver setting.
     - serious
     - Open. Both rows are listed in ``signoff/pending`` (``doc/power_down.rst`` section 3.5).
     - ``model`` at ss and ``offset`` at ff and sf.
   * - R31
     - Documents gave the first read after reset at the 502nd clk edge (Icarus: 252nd), no logic
       levels for the pins, and two pending rows as met.
     - major
     - Corrected; table statuses rewritten by ``make datasheet-status``.
     - ``tests/test_datasheet_table.py``.
