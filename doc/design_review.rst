Design review
=============

The plan was reviewed before design work by reading it against the requirements, with each
finding worked through as a concrete case. This table keeps every finding, the fix that the
design carries, and the test or run that covers it. A run that has not been made is said so,
and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 28 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - A pfet_01v8 input pair on V_EB2 = 0.70 V at ss, 0 C, 1.62 V leaves its tail at most
       10 mV, and a branch that stacks a PMOS diode on an NMOS diode needs more than 1.62 V.
     - NMOS input pairs in the buffer and preamplifiers, no branch with two diodes.
     - ``headroom`` bench at ss_cold over 40 samples (row saturation_margin); ``buffer_loop``
       at ss_cold in both modes.
   * - R2
     - high
     - A core whose start-up fails rests at femtoamps, and a settling time taken against the
       run's own end value then reads 0 us.
     - Static start-up branch. Settling is judged against the separately solved operating point,
       and every bench that holds the core prints ``iptat_ua`` and voids its figures outside
       0.5 to 2 uA.
     - ``startup`` bench (row startup), and the planted fault ``startup_disconnected``, which
       leaves the injectors out and must fail that row.
   * - R3
     - high
     - VREF reaches V_EB2 through the bits that are on and C_in, a positive loop that costs up to
       10 degrees at top code, and a bench that feeds IN from a source hides it.
     - Buffer designed for 60 degrees with the path. The loop bench holds the core's pnp node on
       the buffer input and the DAC's VEB2.
     - ``buffer_loop`` at every corner in both modes (row buffer_phase_margin), with the loop
       broken at the amplifier output by double injection; ``conversion`` prints VREF's overshoot
       after B9.
   * - R4
     - high
     - LATCH was never lowered after the B0 decision, so the next B9 decision reused the old B0.
     - LATCH is low at cycle 13 and in idle.
     - ``conversion`` judges the second of two back-to-back conversions. The logic testbench
       (rows logic_icarus and logic_verilator) counts a LATCH rise before each of the ten
       decisions of every conversion.
   * - R5
     - high
     - The preamplifier noise was budgeted at exactly 40 uV at typical, and reaches 45 to 47 uV
       at ff, 100 C.
     - Design target 34 uV at typical.
     - ``noise`` bench at every corner (row preamp_noise).
   * - R6
     - medium
     - CODE took the trial B0 = 1, and DONE changed on the same edge as CODE.
     - CODE = {B9..B1, DEC}. DONE rises at the falling edge of cycle 13.
     - ``conversion`` reads CODE while DONE is high (row code_typical). The logic testbench
       converts 64 target codes of both parities and both ends, and the planted fault
       ``code_takes_trial_b0`` (CODE loaded with the trial B0) must fail logic_icarus.
   * - R7
     - medium
     - V_EB1 recovers from C_in's charge for about 0.6 us after each return to sampling, so run
       averages bias the reference by 3 to 6 LSB.
     - V_EB1 is taken when TOPRST falls (20 ns before the edge, ahead of the release dip) and
       V_EB2 at the last LATCH rise.
     - ``conversion`` (rows code_typical and code_corners).
   * - R8
     - medium
     - START held high through power-up leaves a control with no reset pin in a random state.
     - The host holds START low during the ramp and for 20 us after VDD reaches 1.62 V.
       Three low cycles clear CODE.
     - The power-up test in Icarus (row logic_reset) counts unknown outputs after three rising
       edges with START low from unknown flip-flops. The ``startup`` bench holds the core through
       the ramp. The whole circuit's first conversion after the ramp at ss_cold, 0 and 100 C,
       is recorded in ``doc/crossings.md`` (bench ``ramp_conversion``, outside CI): codes 437
       and 838, +0.37 and +0.13 LSB from the settled bias, at commit 128da84.
   * - R9
     - medium
     - A MODE or clock change in the middle of a conversion runs fast cycles at quarter bias.
     - MODE and the clock change only while START is low. MODE is taken in idle.
     - The logic testbench checks that LP holds from the first sampling cycle to the last
       decision, and that it follows MODE only in idle and at the return to sampling.
   * - R10
     - medium
     - START falling near cycle 13 could raise DONE with CODE cleared, and 0 looks legal.
     - Abort has priority over DONE. The back end refuses codes outside 300 to 960.
     - The logic testbench lets START fall in each of cycles 0 to 13 of a first and of a later
       conversion and counts any DONE. ``tests/test_backend.py`` feeds the back end codes outside
       300 to 960, non-integers, NaN, strings and empty input.
   * - R11
     - medium
     - At 4 MHz and 55 degrees the buffer needs 591 ns to settle to 0.02 %, against 500 ns.
     - GBW of at least 6 MHz, 60 degrees as the design target.
     - ``buffer_loop`` prints the settling error 400 ns after an MSB step (``settle_error_pct``).
   * - R12
     - medium
     - The error budget used the mean slope, and output offset storage freezes one preamplifier
       noise sample.
     - Offset design target 0.3 mV, local slopes, budget of about 1.2 C.
     - The ``model`` bench at every corner (rows inaccuracy and inaccuracy_stretch) carries the
       comparator offset at TOP and one frozen preamplifier noise sample per conversion.
       ``tests/test_model.py`` adds a known comparator offset and checks the code's shift.
   * - R13
     - medium
     - Counted by runs, CI came to 180 to 210 CPU-minutes against 150.
     - Power over one settled conversion, whole-circuit runs from an operating point, faults on
       short benches.
     - ``make signoff`` prints the CPU time of each ``signoff run``. In the CI run of commit
       baa18ab named in the README, with the model, agreement, logic, flow and every fault, the
       macro configuration took 117.8 CPU-minutes and the core's 0.4, against 150.

A second reading of the plan, with no simulation, added four cases. Each was checked with the
shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 28 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - S1
     - high
     - An offset search that steps its input with alterparam and reset can draw the kit's mismatch
       anew at each step, so each step tests another chip and the result reads low.
     - The search steps the VEB2 source with ``alter`` and never resets, so all steps see one
       draw. The stage 1 storage voltage of the first and the last step is compared.
     - ``comparator_offset`` prints ``same_chip_uv``, at most 0.06 uV in each of the 160 runs of
       the CI run of commit baa18ab named in the README.
   * - S2
     - high
     - Start-up counted as settled once the current entered the 0.5 to 2 uA window, so a bias that
       crept on for 60 us passed as 8 us.
     - Settling is the last entry of I_P (1 %), V_EB1 and V_EB2 (0.5 mV each) into a band around
       the operating point solved by ``.op``. The window stays as a separate check.
     - ``startup`` bench (row startup).
   * - S3
     - high
     - The inaccuracy row converted codes with the local slope of a curve fitted at each corner,
       which hides the V_EB2 spread that one fixed curve and one trim leave at 100 C.
     - The row is to be computed through the shipped back end with the same constants at every
       corner, each chip trimmed from noisy, quantised codes at 35 C.
     - The ``model`` bench trims every chip through ``ragtempsense.backend`` with its constants
       fitted once at tt, from sixteen noisy, quantised conversions at 35 C, at every corner
       (row inaccuracy).
   * - S4
     - medium
     - A START low pulse shorter than a clock period is never seen, so a change to fast mode keeps
       LP at 1 and every later conversion runs at quarter bias.
     - The host holds START low for at least three rising edges around a MODE or clock change, and
       the control takes MODE again at every return to sampling, so LP follows MODE within one
       conversion even when the rule is broken.
     - The logic testbench changes MODE and the clock with START low for three rising edges and
       for one, with START high, and under a START pulse that no rising edge sees, and checks LP
       at the following DONE.

A third reading covered the drawn core, the model and the logic before they were built. Its five
cases are below.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 28 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - D1
     - high
     - Once the macro configuration names the core's layout, every bench simulates the extracted
       core, so a fault that patches only ``cells/ragtempsense_core.spice`` never reaches a
       simulation. Benches read ``xcore.ptat``, which a changed layout shows only if it is
       labelled.
     - Each core fault patches the schematic and ``layout/ragtempsense_core.py`` together, and its
       build entry redraws the GDS. The net ``ptat`` is labelled on metal 3 in the core's top cell.
     - The planted fault ``startup_disconnected`` (both files) in both configurations, caught by
       startup in ``signoff/ragtempsense.toml`` and by core_startup in
       ``signoff/ragtempsense_core.toml``. The planted fault ``pnp_one_against_seven`` patches
       both files and must fail dveb_design, the model's own row at tt.
   * - D2
     - medium
     - The trim is taken in fast mode while the comparator offset differs between modes, so a chip
       can read about 2 C off in low-power mode with no figure showing it.
     - The model converts its chips again in low-power mode with their fast-mode trim and prints
       ``model.inaccuracy_lowpower_c``.
     - The ``model`` bench at every corner prints ``inaccuracy_lowpower_c``, each chip
       converted in low-power mode with its fast-mode trim and its own low-power offset.
   * - D3
     - medium
     - Mismatch modelled as a kT/q gain misses the pnp term's growth with temperature and the
       mirror's offset, about 0.27 C at 100 C, with the wrong sign for the pnp term.
     - The core's mismatch samples run at 0, 35 and 100 C and each curve is fitted with a constant,
       a PTAT and a T·ln T term.
     - The ``model`` bench fits each of 30 mismatch samples of the core at 0, 35 and 100 C.
       ``tests/test_model.py`` fits a curve with known coefficients.
   * - D4
     - medium
     - A drawn dummy finger with its gate on a mirror's gate line and drain and source on VDD reads
       about −90 mV in the headroom command and fails saturation_margin on every sample.
     - Dummy gates go to their own rail in the drawing, and the headroom command skips devices
       whose drain and source are one net.
     - ``tests/test_headroom.py`` (a dummy on a gate line, and dummies tied to a rail, are left
       out); ``headroom`` at ss_cold on the extracted core (row saturation_margin), 94.0 mV least
       over 40 samples in the CI runs of commits c6ec6a4 and baa18ab.
   * - D5
     - medium
     - With every flip-flop unknown and START low, AZ1 stays unknown until the third falling edge
       and CODE stays unknown for ever.
     - The falling-edge flop takes the synchronised START, and CODE clears on a condition that
       holds from any start state.
     - The power-up test in Icarus (row logic_reset), which found AZ1 and CODE unknown in the
       RTL before the fix (``doc/notes/control-reset.md``).

A review of the first release ran held-out cases on the landed project. Its seven cases are below.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 28 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - E1
     - high
     - The model fixed its own seeds, so ``--seed`` gave the same figure, and the population
       fitted to 30 core and 10 comparator samples moves by about 15 % between draws.
     - Every seed of the model is offset by ``SIGNOFF_SEED`` and printed. The datasheet names the
       sample counts behind the population.
     - ``signoff sim signoff/ragtempsense.toml model --seed 11 --samples 2`` at tt, ss_cold and
       ff_hot, recorded in ``doc/notes/model-runs.md``. signoff sets ``SIGNOFF_SEED`` only for
       mismatch samples, so ``--seed`` alone leaves the model at draw 0.
   * - E2
     - high
     - The agreement's nominal chip converted against V_EB2 with no buffer or comparator offset,
       so a slip that moved C_in onto VREF would pass every row.
     - The nominal chip converts against the buffer output with the comparator's offset, and a
       row converts mismatch samples of the whole macro against the buffered reference.
     - ``agreement`` (row model_agreement), with the offset of the comparator without mismatch.
       Row conversion_mismatch: five fixed-seed samples of the whole macro at tt,
       a distance of code + ½ from 6144·ΔV_EB/VREF of at most 2 LSB, with ``code_error_lsb``
       printed beside it.
   * - E3
     - high
     - LATCH and DONE were ANDs of a window and the inverted clock, with a margin of 0.27 ns at
       the fast corner that no check held.
     - Both come from the kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1, GATE = window,
       CLK = inverted clock).
     - ``flow`` bench: the flow reports a clock-gating setup and hold check on both gates at both
       corners, ``flowreport`` fails when either is missing, and the gating slack is part of
       rows flow_setup_slack and flow_hold_slack.
   * - E4
     - medium
     - The power bench never judged its code, so a scrambled bus from the gate-level writer would
       pass.
     - The power figure stands only with the code within ±4 LSB of 6144·ΔV_EB/V_EB2 of the same
       run. The logic testbench also runs on the routed netlist.
     - ``power`` (rows power_fast and power_lowpower) voids its figure otherwise. Row logic_gates:
       the testbench on the routed netlist with the kit's cell models in Icarus.
   * - E5
     - medium
     - The extracted core settled in 4.6 us against 12.6 us on the schematic, because routing
       capacitance on ``kick`` changed the kick, and V_EB2 within 0.5 mV is loose against
       0.08 mV of ΔV_EB per LSB.
     - A drawn capacitor (XCK) from ``kick`` to VDD sets the kick. Settling is judged on ΔV_EB
       within 20 uV and V_EB2 within 0.5 mV.
     - ``startup`` (row startup) and row startup_hot (ss_cold at 100 C); core_startup on the core
       alone. The first conversion after the ramp at ss_cold is recorded in
       ``doc/crossings.md`` (bench ``ramp_conversion``, outside CI).
   * - E6
     - medium
     - The back end read a truncated code as the exact ratio and fitted ΔV_EB as PTAT alone, and
       accepted a trim of 0.5 V and a result of 415 C.
     - ``trim`` and ``temperature`` read code + ½, ΔV_EB is fitted with a constant and a PTAT
       term, and a trim beyond ±20 mV or a result outside −55 to 125 C raises ``ValueError``.
     - ``tests/test_backend.py``; the ``model`` bench (row inaccuracy).
   * - E7
     - medium
     - The README called the whole sensor mirror common-centroid, the crossings record said the
       extracted core did not exist, the SDC said MODE changes only with START low, and DONE can
       pulse before START's synchroniser is known.
     - The words are corrected, and the datasheet tells the host to ignore DONE until it has
       raised START.
     - Read in the README, ``doc/crossings.md``, ``flow/ragtempsense_control.sdc`` and the
       datasheet's host rules.

The plan for DEM and the drawn blocks was read again. The cases that the DEM release and the
drawn blocks cover are below.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 28 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - P1
     - high
     - DEM and the drawn blocks add 54 to 66 CPU-minutes to a CI that already took 118 to 134.
     - The offset search runs within ±1 mV, the power bench measures the first conversion, DEM
       is proved by one tt run and a model figure.
     - ``.ci/run`` prints the CPU time of ``make test`` and of each ``signoff run``. The ledger is
       in ``doc/cpu.md``.
   * - P2
     - high
     - With identical sources in the nominal netlist, a DEM whose switches never move passes
       every row built on nominal runs.
     - DEM is proved where mismatch exists.
     - Row mirror_swap (the model's σ of the SWAP-odd part of ΔV_EB at 35 C, 30 to 110 uV).
       Row dem_swap (bench ``dem``), and the planted fault ``swap_tied_low``, which must fail it.
   * - P3
     - high
     - 1 LSB of the DAC is 0.78 fF, so 2.2 fF from TOP to plate9 gives −2.8 LSB on every code
       of 512 or more, passes every code row and costs about 0.8 C after the trim. The model used
       nominal binary weights and could not see it.
     - TOP runs on metal 4 over C_in and the MSB array only, and the bridge stands between the
       arrays. ``ragtempsense.dacweights`` reads each bit's weight and the couplings onto TOP
       from the extracted netlist, and the model and the agreement convert with those weights.
     - Rows dac_weight, dac_top_plate, dac_top_logic, dac_top_lsb and dac_top_bpin of
       ``signoff/ragtempsense_dac.toml`` (benches ``dac_weights`` and ``dac_couplings``);
       ``tests/test_dacweights.py`` with a 2.2 fF coupling onto plate9; the ``model`` bench on
       the drawn DAC.
   * - P4
     - medium
     - Against 6144·ΔV_EB/V_EB2 a correct chip sits 0.8 LSB per mV of buffer offset away, so a
       ±4 LSB row on three seeds fails a correct design a quarter of the time.
     - The mismatch row judges code + ½ against 6144·ΔV_EB/VREF within ±2 LSB on five seeds.
     - Row conversion_mismatch.
   * - P5
     - medium
     - A DEM pair of 600 and 601 has a non-integer mean, which ``temperature`` refused, and one
       35 C session could not give both trims.
     - ``trim_pairs(codes, phases)`` and ``temperature_pair(code0, code1, delta, phases)``.
     - ``tests/test_backend.py``, with codes made from the ratio model at known temperatures.

Drawing the DAC, the comparator and the buffer changed the plan in four places. Each was worked
through on the extracted blocks.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 28 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - L1
     - high
     - The buffer drawn as a closed follower joins XM2's gates to OUT inside the cell, so no
       deck can open its loop. A closed-loop estimate, T = (V(vref) − V(veb2)) / (V(in) −
       V(vref)), leaves out the second path through the DAC and C_in and read 4 to 5 degrees
       above the opened loop.
     - The drawn cell ``ragtempsense_buffer`` is the amplifier, with ports VDD VSS INP INN OUT
       IB LP, and the analog level joins INN to OUT on VREF.
     - Row buffer_drawn_phase_margin (bench ``buffer_loop``, the loop opened between OUT and INN
       of the extracted cell); the buffer's note.
   * - L2
     - medium
     - Magic counts each MIM unit's top-plate wiring as about 0.3 fF to its own bottom plate, so
       TOP reads 4.7 fF to plate9 and 57.7 fF to bpin against budgets of 0.2 and 5 fF, while the
       weights stay binary because the term follows the unit count.
     - Every unit is drawn alike, so the term stays in proportion. The coupling rows judge what
       lies beyond each net's share of units, and the weight row judges the weights themselves.
     - Rows dac_weight and dac_top_plate to dac_top_bpin; ``tests/test_dacweights.py`` with an
       equal share on every unit, which leaves the weights binary.
   * - L3
     - high
     - The comparator's first extraction coupled clock lines into one side only (INN to
       az2_d 8.1 fF, in2p to az1_d 4.1 fF, out1n to TOPRST 5.4 fF). DEC stuck low and the offset
       lay beyond the 1 mV search.
     - Every signal pair has its own track levels between VSS shields and fixed, shielded trunk
       columns, and INP and INN run outermost between VSS trunks.
     - Row comparator_offset on the extracted comparator at ss_cold and ff_hot; the
       comparator's note.
   * - L4
     - high
     - The extracted DAC and comparator add 2,600 wiring capacitors, and a whole-macro run takes
       about 1.45 times as long, which puts CI above 150 CPU-minutes.
     - The offset searches start near the expected offset and widen only when a sample lies
       beyond it, and the pnp fault is aimed at a row of the model's own at tt, so it reruns one
       model instead of three.
     - ``.ci/run`` prints the CPU time of every configuration; the ledger in ``doc/cpu.md``.

